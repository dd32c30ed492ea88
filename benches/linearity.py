"""Linearity after trim: a trim search at 27 C and 1.8 V, then every array-loaded threshold bisected at the corner."""

import os
import sys

from kumlet.array import Core, core_deck, edge
from kumlet.linearity import LSB, largest_neighbour_step, terminal_drift, terminal_linearity
from kumlet.search import bisect, trim_search
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import (CORNER_HALF_WIDTH, EXPECTED_STEP, NOMINAL_TEMP, NOMINAL_VDD, PROJECT, RESOLUTION,
                              TRIMMED_HALF_WIDTH, UNTRIMMED_HALF_WIDTH, WIDEN, at_nominal, corner_conditions,
                              cpu_seconds, far_from, figure, header_at, note, run, session_figures)


def settling(core, node):
    """Largest move of a bias line, cycle averages, from the last warm-up cycle over the search.

    The transient stops inside the last window, so only the cycles that ran to
    their end count; an average over part of a cycle would follow the clock.
    """
    complete = [cycle for cycle in range(core.warm_cycles, core.cycle) if edge(cycle + 1) <= core.now]
    if not complete:
        raise SpiceError("no complete search cycle to judge the bias lines on")
    start = core.line_average(node, core.warm_cycles - 1)
    return max(abs(core.line_average(node, cycle) - start) for cycle in complete)


def drift_record():
    """Whether a run also bisects its trimmed thresholds at 27 C and 1.8 V, for the drift record.

    A run without mismatch and the first mismatch sample do. The other samples at a
    corner away from 27 C and 1.8 V bisect at the corner alone, around the targets,
    which saves about 90 array cycles a run.
    """
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    if not seed:
        return True
    try:
        return int(seed) <= 1
    except ValueError:
        raise SpiceError(f"SIGNOFF_SEED {seed!r} is not an integer") from None


def linearity():
    header, netlist, folder = signoff_environment()
    temp, vdd = corner_conditions()
    targets = [(k - 8) * LSB for k in range(1, 16)]
    signs = [-1] * 7 + [1] * 8
    nominal_corner = at_nominal(temp, vdd)
    record = nominal_corner or drift_record()

    nominal = header_at(header, folder, "nominal", NOMINAL_TEMP, NOMINAL_VDD)
    core = Core(core_deck(nominal, netlist, PROJECT), folder, "trim_search", NOMINAL_VDD)
    cores = [core]
    try:
        trim = trim_search(core.probe, targets, signs, [EXPECTED_STEP] * 15)
        if record:
            widths = [UNTRIMMED_HALF_WIDTH if side else TRIMMED_HALF_WIDTH for side in trim.beyond]
            trimmed = bisect(core.probe, trim.codes, targets, widths, RESOLUTION, WIDEN)
        drift = {node: settling(core, node) for node in ("vbias", "vcas")}
    finally:
        core.close()

    if nominal_corner:
        corner = trimmed
    else:
        core = Core(core_deck(header, netlist, PROJECT), folder, "corner", vdd)
        cores.append(core)
        try:
            if record:
                corner = bisect(core.probe, trim.codes, trimmed, CORNER_HALF_WIDTH, RESOLUTION, WIDEN)
            else:
                # the window of the recorded runs, so that the session is no longer and the
                # bias lines move no more; a threshold beyond it widens the window
                widths = [UNTRIMMED_HALF_WIDTH if side else CORNER_HALF_WIDTH for side in trim.beyond]
                corner = bisect(core.probe, trim.codes, targets, widths, RESOLUTION, WIDEN)
            drift = {node: max(drift[node], settling(core, node)) for node in drift}
        finally:
            core.close()

    # Without the record, a window of the trim search at its final code is judged against
    # the target, which the trimmed threshold lies within half a step of.
    half_step = EXPECTED_STEP / 2
    known = ((lambda index: [trimmed[index]]) if record else
             (lambda index: [targets[index] - half_step, targets[index], targets[index] + half_step]))
    far = far_from(cores[0].undecided, lambda event: known(event.comparator - 1)
                   if event.code == trim.codes[event.comparator - 1] else [])
    if len(cores) > 1:
        far += far_from(cores[1].undecided, lambda event: [corner[event.comparator - 1]])
    result = terminal_linearity(corner)
    if record:
        # drift from the terminal line: what the corner does to the DNL beyond a change of scale
        line_drift = terminal_drift(trimmed, corner)
        for k in range(15):
            figure(f"terminal_drift_lsb_{k + 1}", line_drift[k] / LSB)
        figure("terminal_drift_step_lsb", largest_neighbour_step(line_drift) / LSB)
    for k in range(15):
        figure(f"trim_code_{k + 1}", trim.codes[k])
        figure(f"threshold_mv_{k + 1}", corner[k] * 1e3)
        figure(f"error_lsb_{k + 1}", (corner[k] - targets[k]) / LSB)
        if record:
            figure(f"residual_lsb_{k + 1}", (trimmed[k] - targets[k]) / LSB)
            figure(f"drift_lsb_{k + 1}", (corner[k] - trimmed[k]) / LSB)
        figure(f"untrimmable_{k + 1}", int(bool(trim.beyond[k])))
        if trim.beyond[k]:
            side = "above" if trim.beyond[k] > 0 else "below"
            note(f"comparator {k + 1} cannot reach its target: at code {trim.codes[k]} the "
                 f"target still lies {side} its threshold by more than half a step")
    figure("untrimmable", len(trim.untrimmable))
    if record:
        figure("threshold_scale", corner[14] / trimmed[14])
        figure("threshold_scale_low", corner[0] / trimmed[0])
    figure("vbias_drift_mv", drift["vbias"] * 1e3)
    figure("vcas_drift_mv", drift["vcas"] * 1e3)
    cycles = session_figures(cores, far)
    figure("cpu_s_per_cycle", cpu_seconds() / cycles)
    figure("cpu_s", cpu_seconds())
    figure("dnl_lsb", result["dnl_max"])
    figure("inl_lsb", result["inl_max"])
    figure("missing_codes", result["missing_codes"])


if __name__ == "__main__":
    sys.exit(run("linearity", linearity))
