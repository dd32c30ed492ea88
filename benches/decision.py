"""Decision time of the outermost comparator at 2 mV of overdrive, either sign, in the array."""

import sys

from kumlet.array import OUTER, TIMING_OPTIONS, TIMING_STEP, Core, core_deck, edge
from kumlet.linearity import LSB
from kumlet.search import bisect
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import (DECISION_RESOLUTION, MID_CODE, OVERDRIVE, PROJECT, WIDEN, corner_conditions,
                              cpu_seconds, far_from, figure, run, select, session_figures)

TAIL_COPY = "@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]"


def decision():
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    deck = core_deck(header, netlist, PROJECT, options=TIMING_OPTIONS)
    source = deck.node(OUTER, "source")
    core = Core(deck, folder, "decision", vdd, save=(source, TAIL_COPY), max_step=TIMING_STEP)
    index = OUTER - 1
    try:
        times = []
        headroom = []
        levels = []
        # The threshold is taken with the same history as the timed decision:
        # the cycle before lies 1 LSB on the other side.
        for sign in (1, -1):
            previous = -sign * LSB
            probe = select(core.probe, [index], before=lambda number, v, step=previous: v + step)
            level = bisect(probe, [MID_CODE] * 15, [7 * LSB], 0.5 * LSB, DECISION_RESOLUTION, WIDEN)[0]
            levels.append(level)
            decided = core.probe([MID_CODE] * 15, [(index, level + sign * OVERDRIVE)],
                                 before=lambda number, v, step=previous: v + step)[0]
            if decided != (sign > 0):
                raise SpiceError(f"comparator {OUTER} missed a {sign * OVERDRIVE * 1e3:+.0f} mV overdrive")
            clock = edge(core.last_cycles[-1])
            edge_time = core.measure(f"when v(clk)={vdd / 2} rise=1 td={clock - 1e-9:.6e}")
            out_time = core.measure(f"when v(t{OUTER})={vdd / 2} cross=1 td={edge_time:.6e}")
            times.append(out_time - edge_time)
            # Vds - Vdsat of the tail through the integration, Vdsat from the
            # bias's copy of the tail, which has its gate voltage and size
            instant = core.measure(f"when v(pre_n)={vdd / 2} rise=1 td={clock - 0.5e-9:.6e}")
            while instant < out_time:
                vds = core.measure(f"find v({source}) at={instant:.6e}")
                vdsat = core.measure(f"find {TAIL_COPY} at={instant:.6e}")
                headroom.append(vds - vdsat)
                instant += 50e-12
    finally:
        core.close()
    if not headroom:
        raise SpiceError("no tail sample between pre_n rising and the decision")
    level = sum(levels) / 2
    figure("threshold_mv", level * 1e3)
    figure("time_rise_ns", times[0] * 1e9)
    figure("time_fall_ns", times[1] * 1e9)
    figure("tail_headroom_mv", min(headroom) * 1e3)
    session_figures([core], far_from(core.undecided, lambda event: levels))
    figure("cpu_s", cpu_seconds())
    figure("time_ns", max(times) * 1e9)


if __name__ == "__main__":
    sys.exit(run("decision", decision))
