"""Kickback of the outermost comparator: its threshold on 50 ohm and on 1 kohm sources, in the array."""

import sys

from kumlet.array import OUTER, TIMING_OPTIONS, TIMING_STEP, Core, core_deck, edge
from kumlet.linearity import LSB
from kumlet.search import bisect
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import (MID_CODE, OVERDRIVE, PROJECT, RESOLUTION, TRIMMED_HALF_WIDTH, WIDEN, corner_conditions,
                              cpu_seconds, far_from, figure, run, select, session_figures)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


def swings(core, deck, cycle, vdd):
    """Moves of the outer pair's nodes over the integration, and the input kick at the decision."""
    pre_rise = core.measure(f"when v(pre_n)={vdd / 2} rise=1 td={edge(cycle) - 0.5e-9:.6e}")
    # The decision instant is where one SR latch input rises, which happens in
    # every cycle, whether or not the output changes.
    crossings = []
    for node in deck.set_inputs[OUTER]:
        try:
            crossings.append(core.measure(f"when v({node})={vdd / 2} rise=1 td={pre_rise:.6e}"))
        except SpiceError:
            pass
    decided = min(crossings, default=None)
    # a decision must stand before precharge starts, when reg_clk samples the SR latches
    pre_fall = core.measure(f"when v(pre_n)={vdd / 2} fall=1 td={pre_rise:.6e}")
    if decided is None or decided > pre_fall:
        raise SpiceError(f"comparator {OUTER} took no decision in cycle {cycle}")

    def move(node):
        return (core.measure(f"find v({node}) at={decided:.6e}")
                - core.measure(f"find v({node}) at={pre_rise:.6e}"))

    kicks = [core.measure(f"find v({pin}) at={decided:.6e}") - core.measure(f"find v({source}) at={decided:.6e}")
             for pin, source in (("vinp", "inp_src"), ("vinn", "inn_src"))]
    return {
        "source_swing_mv": move(deck.node(OUTER, "source")) * 1e3,
        "drain_p_swing_mv": move(deck.node(OUTER, "drain_p")) * 1e3,
        "drain_n_swing_mv": move(deck.node(OUTER, "drain_n")) * 1e3,
        "kick_diff_mv": (kicks[0] - kicks[1]) * 1e3,
        "kick_cm_mv": (kicks[0] + kicks[1]) / 2 * 1e3,
    }


def kickback():
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    deck = core_deck(header, netlist, PROJECT, source_ohms=50, options=TIMING_OPTIONS)
    nodes = [deck.node(OUTER, net) for net in ("source", "drain_p", "drain_n")]
    core = Core(deck, folder, "kickback", vdd, save=nodes + ["vinp", "vinn", "inp_src", "inn_src"],
                max_step=TIMING_STEP)
    index = OUTER - 1

    # Every level is held for two cycles and the second decision is read, so the
    # threshold is the static one. At 1 kohm the input pins settle with a time
    # constant near 1 ns, and a level read 1.2 ns after its step would measure that.
    def held(codes, pairs):
        return core.probe(codes, [pair for pair in pairs for _ in range(2)])[1::2]

    levels = {}
    moves = []
    try:
        for ohms in (50, 1000):
            core.alter(f"rinp {ohms}")
            core.alter(f"rinn {ohms}")
            centre = levels[50] if ohms == 1000 else 7 * LSB
            half_width = TRIMMED_HALF_WIDTH if ohms == 1000 else 0.5 * LSB
            levels[ohms] = bisect(select(held, [index]), [MID_CODE] * 15, [centre], half_width,
                                  RESOLUTION, WIDEN)[0]
        # one settled decision each way at 1 kohm, 2 mV from the threshold
        for sign in (1, -1):
            level = levels[1000] + sign * OVERDRIVE
            core.probe([MID_CODE] * 15, [(index, level)] * 2)
            moves.append(swings(core, deck, core.last_cycles[-1], vdd))
    finally:
        core.close()
    figure("threshold_50_mv", levels[50] * 1e3)
    figure("threshold_1k_mv", levels[1000] * 1e3)
    for name in moves[0]:
        figure(name, worst(move[name] for move in moves))
    session_figures([core], far_from(core.undecided, lambda event: list(levels.values())))
    figure("cpu_s", cpu_seconds())
    figure("shift_lsb", abs(levels[1000] - levels[50]) / LSB)


if __name__ == "__main__":
    sys.exit(run("kickback", kickback))
