"""Untrimmed offset: the threshold at mid-code of the comparator whose built-in threshold is N LSB, alone."""

import sys

from kumlet.array import Core, core_deck
from kumlet.linearity import LSB
from kumlet.search import bisect
from kumlet.spice import signoff_environment
from kumlet.testbench import (MID_CODE, PROJECT, RESOLUTION, WIDEN, corner_conditions, cpu_seconds, far_from, figure,
                              run, session_figures, sizings, threshold_index)

OFFSET_HALF_WIDTH = 0.8 * LSB      # over two sigma of the specified limit


def offset_level(probe, number):
    """Threshold at mid-code of the comparator whose built-in threshold is number LSB."""
    return bisect(probe, [MID_CODE] * 15, [number * LSB], OFFSET_HALF_WIDTH, RESOLUTION, WIDEN)[0]


def offset():
    header, netlist, folder = signoff_environment()
    # -7 is comparator 1, the edge sizing as the array instances it, on the schematic
    number = threshold_index(lowest=-7)
    cell, parameters, swapped = sizings()[number]
    _, vdd = corner_conditions()
    deck = core_deck(header, netlist, PROJECT, single=(cell, parameters, swapped))
    core = Core(deck, folder, "offset", vdd)
    try:
        level = offset_level(core.probe, number)
    finally:
        core.close()
    session_figures([core], far_from(core.undecided, lambda event: [level]))
    figure("cpu_s", cpu_seconds())
    figure("error_lsb", (level - number * LSB) / LSB)


if __name__ == "__main__":
    sys.exit(run("offset", offset))
