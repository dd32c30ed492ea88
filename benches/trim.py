"""Trim bank steps: the threshold at each of the 16 trim codes of one comparator alone, at 27 C and 1.8 V."""

import math
import sys

from kumlet.array import TIMING_OPTIONS, Core, core_deck
from kumlet.linearity import LSB
from kumlet.search import code_levels
from kumlet.spice import signoff_environment
from kumlet.testbench import (EXPECTED_STEP, MID_CODE, NOMINAL_TEMP, NOMINAL_VDD, PROJECT, cpu_seconds, far_from,
                              figure, header_at, run, session_figures, sizings, threshold_index)

TRIM_RESOLUTION = 0.002 * LSB
# The trim steps moved by up to 3% between the search decks' tolerances and 20 ps
# steps with the default ones, and by under 0.5% from 100 ps to 20 ps.
TRIM_STEP = 20e-12
END_HALF_WIDTH = 0.5 * LSB


def step_figures(levels):
    """Steps between the 16 code levels in LSB, their mean, and the largest over the mean (the bow)."""
    if len(levels) != 16 or not all(math.isfinite(level) for level in levels):
        raise ValueError(f"need 16 finite trim levels, got {levels!r}")
    steps = [(levels[code + 1] - levels[code]) / LSB for code in range(15)]
    mean = (levels[15] - levels[0]) / LSB / 15
    if not mean > 0:
        raise ValueError(f"trim levels do not rise: mean step {mean:.4g} LSB")
    return steps, mean, max(steps) / mean


def trim():
    header, netlist, folder = signoff_environment()
    number = threshold_index()
    cell, parameters, _ = sizings()[number]
    nominal = header_at(header, folder, "nominal", NOMINAL_TEMP, NOMINAL_VDD)
    deck = core_deck(nominal, netlist, PROJECT, single=(cell, parameters, False), options=TIMING_OPTIONS)
    core = Core(deck, folder, "trim", NOMINAL_VDD, max_step=TRIM_STEP)
    try:
        levels = code_levels(lambda codes, pairs: core.probe(codes * 15, pairs),
                             number * LSB, EXPECTED_STEP, TRIM_RESOLUTION, END_HALF_WIDTH)
    finally:
        core.close()

    steps, mean, bow = step_figures(levels)
    for code, step in enumerate(steps, 1):
        figure(f"step_{code}_lsb", step)
    figure("step_bow", bow)
    figure("mean_step_lsb", mean)
    figure("code8_error_lsb", (levels[MID_CODE] - number * LSB) / LSB)
    session_figures([core], far_from(core.undecided, lambda event: [levels[event.code]]))
    figure("cpu_s", cpu_seconds())
    figure("span_lsb", (levels[15] - levels[0]) / LSB)
    figure("step_lsb", max(steps))


if __name__ == "__main__":
    sys.exit(run("trim", trim))
