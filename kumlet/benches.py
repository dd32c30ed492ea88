"""Command testbenches: searches over the clocked transistor core.

Each is run by the sign-off command once per corner and sample, with the
corner's header and the listed cells, and prints its figures as name = value.
"""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

from kumlet import model as real_model
from kumlet.array import (COMMON_MODE, COMPARATORS, MAX_STEP, OPTIONS, OUTER, PERIOD, TIMING_OPTIONS, TIMING_STEP,
                          Core, core_deck, edge, standard_cells, trim_bits)
from kumlet.conversion import CLK, VDDD, VIN, converter_ramp, read_columns, rising_edges, value_at
from kumlet.linearity import LSB, largest_neighbour_step, terminal_drift, terminal_linearity
from kumlet.search import SearchError, bisect, code_levels, trim_search
from kumlet.spectrum import coherent_sine, sndr_db
from kumlet.spice import SpiceError, signoff_environment, simulator_init
from kumlet.transitions import transition_level

PROJECT = pathlib.Path(__file__).resolve().parents[1]
MID_CODE = 8
EXPECTED_STEP = 0.19 * LSB
RESOLUTION = 0.025 * LSB
TRIM_RESOLUTION = 0.002 * LSB
# The trim steps moved by up to 3% between the search decks' tolerances and 20 ps
# steps with the default ones, and by under 0.5% from 100 ps to 20 ps.
TRIM_STEP = 20e-12
DECISION_RESOLUTION = 0.002 * LSB
# A window this far from its threshold must decide. Nearer ones may stay metastable: on an
# earlier sizing, a +7 LSB decision 2.6 mV from its threshold at ff_hot took over 2.5 ns.
FAR = 0.1 * LSB
TRIMMED_HALF_WIDTH = 0.2 * LSB     # a trimmed threshold lies within about half a step
UNTRIMMED_HALF_WIDTH = 0.75 * LSB
CORNER_HALF_WIDTH = 0.4 * LSB
OFFSET_HALF_WIDTH = 0.8 * LSB      # over two sigma of the specified limit
END_HALF_WIDTH = 0.5 * LSB
WIDEN = 3
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.8
OVERDRIVE = 2e-3
TAIL_COPY = "@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat]"


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sizings(path=PROJECT / "netlists" / "flash.spice"):
    """Subcircuit and parameters of comparator 8 + N for N = 0 to 7, from the array netlist."""
    found = {}
    pattern = re.compile(r"^X(\d+)\s+vinp\s+vinn\s+(?:\S+\s+){11}(comparator\S*)\s*(.*)$")
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if match and 8 <= int(match.group(1)) <= 15:
            found[int(match.group(1)) - 8] = (match.group(2), match.group(3).strip())
    if sorted(found) != list(range(8)):
        raise SpiceError(f"{path}: comparators 8 to 15 not all found")
    return found


def header_at(header, folder, name, temp, vdd):
    """The corner's header at another temperature and supply, same process and seed."""
    text = pathlib.Path(header).read_text()
    text, count_temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, count_vdd = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    text, count_vddd = re.subn(r"(?m)^\.param\s+vddd\s*=\s*\S+", f".param vddd={vdd:g}", text)
    if (count_temp, count_vdd, count_vddd) != (1, 1, 1):
        raise SpiceError(f"{header}: cannot set temperature and supply")
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SpiceError("SIGNOFF_TEMP and SIGNOFF_VDD must be set") from None


def threshold_index():
    try:
        number = float(os.environ["SIGNOFF_THRESHOLD"])
    except (KeyError, ValueError):
        raise SpiceError("SIGNOFF_THRESHOLD must be set to 0 to 7") from None
    value = int(number)
    if value != number or not 0 <= value <= 7:
        raise SpiceError(f"threshold {value} out of range")
    return value


def select(probe, comparators, **options):
    """A probe over a few comparators of the array, indexed 0 to n-1 in that order."""
    def chosen(codes, pairs):
        return probe(codes, [(comparators[index], level) for index, level in pairs], **options)
    return chosen


def at_nominal(temp, vdd):
    return abs(temp - NOMINAL_TEMP) < 1e-9 and abs(vdd - NOMINAL_VDD) < 1e-9


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick from")
    return max(values, key=abs)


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


def far_from(events, thresholds):
    """Windows without a decision whose input lay more than FAR from every threshold
    that thresholds(event) gives for that comparator and code; events it gives none for are left out."""
    far = []
    for event in events:
        known = thresholds(event)
        if known and all(abs(event.level - level) > FAR for level in known):
            far.append(event)
    return far


def session_figures(cores, far):
    """Cycles, windows and missed decisions of the sessions a bench ran.

    A window near its threshold may end metastable at the read and count as
    undecided; far ones mean a comparator too slow to decide.
    """
    cycles = sum(core.cycle for core in cores)
    undecided = [event for core in cores for event in core.undecided]
    for event in undecided:
        distance = " far from its threshold" if event in far else ""
        note(f"comparator {event.comparator} at code {event.code} took no decision in cycle "
             f"{event.cycle} at {event.level * 1e3:+.3f} mV{distance}, so its output held the cycle before")
    figure("warm_cycles", max(core.warm_cycles for core in cores))
    figure("windows", sum(core.windows for core in cores))
    figure("cycles", cycles)
    figure("undecided", len(undecided))
    figure("undecided_far", len(far))
    return cycles


# LINEARITY AFTER TRIM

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


# TRIM BANK STEPS

def trim():
    header, netlist, folder = signoff_environment()
    number = threshold_index()
    cell, parameters = sizings()[number]
    nominal = header_at(header, folder, "nominal", NOMINAL_TEMP, NOMINAL_VDD)
    deck = core_deck(nominal, netlist, PROJECT, single=(cell, parameters, False), options=TIMING_OPTIONS)
    core = Core(deck, folder, "trim", NOMINAL_VDD, max_step=TRIM_STEP)
    try:
        levels = code_levels(lambda codes, pairs: core.probe(codes * 15, pairs),
                             number * LSB, EXPECTED_STEP, TRIM_RESOLUTION, END_HALF_WIDTH)
    finally:
        core.close()

    steps = [(levels[code + 1] - levels[code]) / LSB for code in range(15)]
    for code, step in enumerate(steps, 1):
        figure(f"step_{code}_lsb", step)
    mean = (levels[15] - levels[0]) / LSB / 15
    figure("step_shape", max(steps) / mean)
    figure("code8_error_lsb", (levels[MID_CODE] - number * LSB) / LSB)
    session_figures([core], far_from(core.undecided, lambda event: [levels[event.code]]))
    figure("cpu_s", cpu_seconds())
    figure("span_lsb", (levels[15] - levels[0]) / LSB)
    figure("step_lsb", max(steps))


# UNTRIMMED OFFSET

def offset_level(probe, number):
    """Threshold at mid-code of the comparator whose built-in threshold is +number LSB."""
    return bisect(probe, [MID_CODE] * 15, [number * LSB], OFFSET_HALF_WIDTH, RESOLUTION, WIDEN)[0]


def offset():
    header, netlist, folder = signoff_environment()
    number = threshold_index()
    cell, parameters = sizings()[number]
    _, vdd = corner_conditions()
    deck = core_deck(header, netlist, PROJECT, single=(cell, parameters, False))
    core = Core(deck, folder, "offset", vdd)
    try:
        level = offset_level(core.probe, number)
    finally:
        core.close()
    session_figures([core], far_from(core.undecided, lambda event: [level]))
    figure("cpu_s", cpu_seconds())
    figure("error_lsb", (level - number * LSB) / LSB)


# KICKBACK OF THE OUTERMOST COMPARATOR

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


# DECISION TIME AT 2 MV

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


# MODEL PARAMETERS FROM BLOCK RUNS

FULL_SCALE = 0.4
TARGETS = [(k - 8) * LSB for k in range(1, COMPARATORS + 1)]
SIGNS = [-1] * 7 + [1] * 8
CORNER_FROM_TARGET = 0.5 * LSB     # trim residual and the corner's drift together
WINDOW_HALF_WIDTH = 0.05 * LSB
# Overdrives 16 to 1 apart, so that the regeneration adds 0.15 to 0.5 ns between them,
# well above the timing error of the search decks' 200 ps steps. The smaller is 2 mV,
# because the search decks' tolerances leave the threshold uncertain by a few tenths of
# a millivolt: at 0.5 mV a decision went the wrong way at ss_cold and ff_hot.
OVERDRIVES = (32e-3, 2e-3)
WINDOW_STEPS = 4
MODEL_SEED = 1
MEMORY_MEASURED = (11, 14)     # comparators 12 and 15, four and seven LSB from mid-scale
MID_SCALE = (7, 8, 9)
RAMP_STEP = 0.02 * LSB
RAMP_HALF_WIDTH = 0.3 * LSB
RAMP_WARM_CYCLES = 8         # 2 mV of vbias moves the +7 LSB threshold by 0.027 LSB, a +1 LSB one by a seventh of it
RAMP_LATENCY = 2
RAMP_READ_DELAY = 1e-9       # dout read 1 ns after the clk edge, as the conversion testbench reads it
RAMP_POLL_S = 2              # how often the side-by-side ramps are looked at; no run is limited in time


def partial(probe, comparators):
    """A probe over a few comparators that takes their trim codes alone; the rest sit at mid-code."""
    def chosen(codes, pairs):
        full = [MID_CODE] * COMPARATORS
        for index, code in zip(comparators, codes):
            full[index] = code
        return probe(full, [(comparators[number], level) for number, level in pairs])
    return chosen


def timed_decision(core, codes, level, sign, before, vdd):
    """Whether comparator 15 set its SR latch the right way before reg_clk rose, and both delays from clk."""
    decided = core.probe(codes, [(OUTER - 1, level)], before=before)[0]
    clock = core.measure(f"when v(clk)={vdd / 2} rise=1 td={edge(core.last_cycles[-1]) - 1e-9:.6e}")
    register = core.measure(f"when v(reg_clk)={vdd / 2} rise=1 td={clock:.6e}") - clock
    try:
        output = core.measure(f"when v(t{OUTER})={vdd / 2} cross=1 td={clock:.6e}") - clock
    except SpiceError:
        output = None
    in_time = decided == (sign > 0) and output is not None and output < register
    return in_time, output, register


def regeneration_window(large, small, delay_large, delay_small, register):
    """Overdrive whose decision lands on the register edge, and the regeneration time constant.

    A latch takes tau x ln(1/overdrive) plus a fixed time to decide, so two overdrives
    give tau, and the delay of the smaller one is carried out to the register edge.
    """
    if not large > small > 0:
        raise ValueError("overdrives must be positive, the first the larger")
    tau = (delay_small - delay_large) / math.log(large / small)
    if not tau > 0:
        raise ValueError(f"no regeneration time resolved between {large * 1e3:g} and {small * 1e3:g} mV")
    return small * math.exp(-(register - delay_small) / tau), tau


def metastable_window(core, codes, level, vdd):
    """Overdrive below which comparator 15 misses the rising edge of reg_clk, and the figures behind it.

    The threshold of each sign is taken with the history of the timed decision (the cycle
    before lies 1 LSB on the other side). Where both overdrives decide in time, the window
    follows from the regeneration time constant between them; where the smaller misses,
    it is bisected on a log scale between the two.
    """
    large, small = OVERDRIVES
    windows, figures, thresholds = [], {}, []
    for sign in (1, -1):
        before = lambda number, v, step=-sign * LSB: v + step
        probe = select(core.probe, [OUTER - 1], before=before)
        threshold = bisect(probe, codes, [level], WINDOW_HALF_WIDTH, DECISION_RESOLUTION, WIDEN)[0]
        thresholds.append(threshold)
        results = {overdrive: timed_decision(core, codes, threshold + sign * overdrive, sign, before, vdd)
                   for overdrive in OVERDRIVES}
        name = "rise" if sign > 0 else "fall"
        for overdrive, (in_time, output, register) in results.items():
            if output is not None:
                figures[f"delay_{name}_{overdrive * 1e3:g}mv_ns"] = output * 1e9
            figures["reg_clk_ns"] = register * 1e9
        if not results[large][0]:
            raise SpiceError(f"comparator {OUTER} missed reg_clk at {large * 1e3:g} mV of overdrive")
        if results[small][0]:
            (_, fast, _), (_, slow, register) = results[large], results[small]
            window, tau = regeneration_window(large, small, fast, slow, register)
            figures[f"regeneration_{name}_ps"] = tau * 1e12
            windows.append(window)
            continue
        low, high = small, large
        for _ in range(WINDOW_STEPS):
            middle = math.sqrt(low * high)
            if timed_decision(core, codes, threshold + sign * middle, sign, before, vdd)[0]:
                high = middle
            else:
                low = middle
        windows.append(high)
    return max(windows), figures, thresholds


def memory_shifts(core, codes, thresholds):
    """Shift of each measured comparator's threshold after a cycle at the low and at the high end of the range.

    The input steps from the end of the range 1.2 ns before the edge. Moved instead
    along the path of a sine at half the clock rate, it left comparator 15 at tt
    0.71 LSB high where the step leaves 1.66 LSB, but the model then overstated the
    whole converter's SNDR on a sine near Nyquist by 1.2 to 2.2 dB (make sine), because
    the sine's path between samples also moves the inner thresholds and the model holds
    no term for that. With the step the model's SNDR lies within 0.66 dB above and
    0.92 dB below the converter's at tt, ss_cold and ff_hot (make sine).
    """
    levels = [thresholds[index] for index in MEMORY_MEASURED]
    shifts = {}
    for end in (-FULL_SCALE, FULL_SCALE):
        probe = select(core.probe, MEMORY_MEASURED, before=lambda number, v, previous=end: previous)
        shifted = bisect(probe, codes, levels, CORNER_HALF_WIDTH, RESOLUTION, WIDEN)
        shifts[end] = [after - level for after, level in zip(shifted, levels)]
    return {index: (shifts[-FULL_SCALE][number], shifts[FULL_SCALE][number])
            for number, index in enumerate(MEMORY_MEASURED)}


def memory_of_every_comparator(measured, thresholds):
    """Shifts after a cycle at each end of the range for all fifteen, from the measured upper comparators.

    The shift per volt of the previous input is interpolated over the distance of the
    threshold from mid-scale, down to none at comparator 8, whose pair is symmetric.
    Comparators 1 to 7 are swapped copies, so their low end is the high end of their twin.
    """
    slopes = {0: (0.0, 0.0)}
    for index, (low, high) in measured.items():
        level = thresholds[index]
        slopes[index + 1 - 8] = (low / (level + FULL_SCALE), high / (FULL_SCALE - level))
    known = sorted(slopes)

    def slope(distance):
        upper = min(number for number in known if number >= distance)
        lower = max(number for number in known if number <= distance)
        if upper == lower:
            return slopes[upper]
        weight = (distance - lower) / (upper - lower)
        return tuple(a + weight * (b - a) for a, b in zip(slopes[lower], slopes[upper]))

    memory_low, memory_high = [], []
    for k in range(1, COMPARATORS + 1):
        level = thresholds[k - 1]
        low_slope, high_slope = slope(abs(k - 8))
        if k >= 8:
            memory_low.append(low_slope * (level + FULL_SCALE))
            memory_high.append(high_slope * (FULL_SCALE - level))
        else:
            memory_low.append(-high_slope * (level + FULL_SCALE))
            memory_high.append(-low_slope * (FULL_SCALE - level))
    return memory_low, memory_high


def model_blocks(chosen, extras):
    """Trim codes at 27 C and 1.8 V and thresholds at the corner of the chosen comparators.

    With extras, also the metastability window and the kickback memory of comparator 15.
    The comparators left out keep mid-code and their targets.
    """
    header, netlist, folder = signoff_environment()
    temp, vdd = corner_conditions()
    targets = [TARGETS[index] for index in chosen]
    nominal = header_at(header, folder, "nominal", NOMINAL_TEMP, NOMINAL_VDD)
    core = Core(core_deck(nominal, netlist, PROJECT), folder, "trim_search", NOMINAL_VDD, save=("reg_clk",))
    cores = [core]
    blocks = {}
    try:
        trim = trim_search(partial(core.probe, chosen), targets, [SIGNS[index] for index in chosen],
                           [EXPECTED_STEP] * len(chosen))
        codes = [MID_CODE] * COMPARATORS
        for index, code in zip(chosen, trim.codes):
            codes[index] = code
        if not at_nominal(temp, vdd):
            core.close()
            core = Core(core_deck(header, netlist, PROJECT), folder, "corner", vdd, save=("reg_clk",))
            cores.append(core)
        # at 27 C and 1.8 V a trimmed threshold lies within half a step of its target
        width = TRIMMED_HALF_WIDTH if at_nominal(temp, vdd) else CORNER_FROM_TARGET
        widths = [UNTRIMMED_HALF_WIDTH if side else width for side in trim.beyond]
        found = bisect(select(core.probe, chosen), codes, targets, widths, RESOLUTION, WIDEN)
        thresholds = list(TARGETS)
        for index, level in zip(chosen, found):
            thresholds[index] = level
        blocks.update(codes=codes, thresholds=thresholds, beyond=trim.beyond, window=0.0,
                      known={index + 1: [level] for index, level in zip(chosen, found)})
        if extras:
            window, figures, timed = metastable_window(core, codes, thresholds[OUTER - 1], vdd)
            memory = memory_shifts(core, codes, thresholds)
            blocks.update(window=window, memory=memory, timing=figures)
            blocks["known"][OUTER] += timed
            for index, shifts in memory.items():
                blocks["known"][index + 1] += [thresholds[index] + shift for shift in shifts]
    finally:
        core.close()
    blocks["cores"] = cores
    return blocks


def block_figures(blocks, chosen):
    known = blocks["known"]
    far = far_from([event for core in blocks["cores"] for event in core.undecided],
                   lambda event: known.get(event.comparator, []) if event.code == blocks["codes"][event.comparator - 1]
                   else [])
    for index in chosen:
        figure(f"trim_code_{index + 1}", blocks["codes"][index])
        figure(f"threshold_mv_{index + 1}", blocks["thresholds"][index] * 1e3)
        if blocks["beyond"][chosen.index(index)]:
            note(f"comparator {index + 1} cannot reach its target at 27 C and 1.8 V")
    return session_figures(blocks["cores"], far)


# MODEL SNDR

def corner_model(folder):
    """Block runs at the corner, and the model's parameter file written from them in the folder."""
    blocks = model_blocks(list(range(COMPARATORS)), extras=True)
    low, high = memory_of_every_comparator(blocks["memory"], blocks["thresholds"])
    real_model.write_parameters(folder / real_model.PARAMETERS, blocks["thresholds"], blocks["window"],
                                low, high, MODEL_SEED)
    return blocks


def model_figures(blocks):
    """The block runs' figures and the model parameters that they gave."""
    block_figures(blocks, list(range(COMPARATORS)))
    for name, value in blocks["timing"].items():
        figure(name, value)
    figure("window_uv", blocks["window"] * 1e6)
    for index, (shift_low, shift_high) in blocks["memory"].items():
        figure(f"memory_low_lsb_{index + 1}", shift_low / LSB)
        figure(f"memory_high_lsb_{index + 1}", shift_high / LSB)


def model_sndr():
    _, _, folder = signoff_environment()
    blocks = corner_model(folder)
    sndr, codes = real_model.sine_sndr(folder)
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in codes))
    model_figures(blocks)
    figure("cpu_s", cpu_seconds())
    figure("sndr_db", sndr)


# MODEL AGAINST TRANSISTORS

def ramp_levels(centre):
    """Input of every cycle of one window's ramp, its two bracket samples and the window.

    After the warm-up the window's two ends are converted once each, so that a
    transition outside the window shows before the ramp runs; a lead-in sample then
    puts the input one step below the window, which rises in RAMP_STEP steps.
    """
    count = round(2 * RAMP_HALF_WIDTH / RAMP_STEP) + 1
    window = [centre - RAMP_HALF_WIDTH + step * RAMP_STEP for step in range(count)]
    lead = window[0] - RAMP_STEP
    levels = [lead] * RAMP_WARM_CYCLES + [window[0], window[-1], lead]
    bracket = (RAMP_WARM_CYCLES, RAMP_WARM_CYCLES + 1)
    start = len(levels)
    levels += window
    return levels, bracket, (start, start + count)


def bracket_control(bracket, code):
    """Control lines that read the two bracket codes and go on only if they straddle the transition.

    The stop at the bracket is the first breakpoint of the run, so `delete 1` removes it
    and leaves the saves. Outside, the run writes what it has and ends there.
    """
    low, high = bracket
    lines = []
    for name, sample in (("low", low), ("high", high)):
        read = edge(sample + RAMP_LATENCY) + RAMP_READ_DELAY
        for bit in range(4):
            lines.append(f"meas tran {name}{bit} find v(dout{bit}) at={read:.6e}")
        lines.append(f"meas tran {name}_vddd find v(vddd) at={read:.6e}")
        lines.append(f"let code_{name} = " + " + ".join(
            f"{1 << bit} * ({name}{bit} gt {name}_vddd / 2)" for bit in range(4)))
        lines.append(f'echo "bracket_{name}_code = $&code_{name}"')
    lines += [
        f"if (code_low lt {code}) and (code_high ge {code})",
        "delete 1",
        "resume",
        "else",
        'echo "bracket = outside"',
        "end",
    ]
    return lines


def converter_deck(header, netlist, codes, levels, vdd, stop, data, check=None, sine=None):
    """Whole converter, encoder in d_cosim, with fixed trim codes and one input level a cycle.

    With check = (bracket, code), the run stops after the bracket samples' codes are out
    and goes on to the end only if the code's transition lies between them. With
    sine = (amplitude, frequency, phase in degrees), the input is that differential sine
    from the start of the run instead of the levels.
    """
    points = {1: [(0.0, levels[0])], -1: [(0.0, levels[0])]}
    for cycle, (previous, level) in enumerate(zip(levels, levels[1:]), 1):
        start = edge(cycle) - 1.2e-9
        for sign in points:
            points[sign] += [(start, previous), (start + 100e-12, level)]

    def source(name, node, sign):
        pairs = " ".join(f"{time:.6e} {COMMON_MODE + sign * level / 2:.7f}" for time, level in points[sign])
        return f"{name} {node} 0 pwl({pairs})"

    trims = [f"trim{k}_{bit}" for k in range(1, COMPARATORS + 1) for bit in range(4)]
    lines = [
        "* kumlet converter on ramp windows",
        f".include {header}",
        f".include {netlist}",
        f".include {standard_cells()}",
        f".include {PROJECT / 'netlists' / 'flash.spice'}",
        f".include {PROJECT / 'netlists' / 'kumlet.spice'}",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)",
        "Rclk clk_src clk 50",
        *(sine_sources(sine) if sine is not None else (source("Vinp", "inp_src", 1), source("Vinn", "inn_src", -1))),
        "Rinp inp_src vinp 100",
        "Rinn inn_src vinn 100",
        "Vrst rst_n 0 pwl(0 0 7n 0 7.1n {vddd})",
        "XADC vinp vinn clk rst_n " + " ".join(trims) + " dout0 dout1 dout2 dout3 vdda 0 vddd 0 kumlet",
    ]
    for k in range(1, COMPARATORS + 1):
        for bit, level in enumerate(trim_bits(codes[k - 1])):
            lines.append(f"Vtrim{k}_{bit} trim{k}_{bit} 0 {vdd * level:g}")
    lines += [f"Cd{bit} dout{bit} 0 5f" for bit in range(4)]
    lines += [OPTIONS, ".control", "set num_threads=1"]
    if check is not None:
        bracket, _ = check
        lines.append(f"stop when time > {edge(bracket[1] + RAMP_LATENCY) + RAMP_READ_DELAY + 0.5e-9:.6e}")
    lines += [
        "save clk inp_src inn_src dout0 dout1 dout2 dout3 vddd",
        f"cd {PROJECT}",
        f"tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        "cd $inputdir",
    ]
    if check is not None:
        lines += bracket_control(*check)
    lines += [
        "let vin = v(inp_src) - v(inn_src)",
        f"wrdata {data} clk vin dout0 dout1 dout2 dout3 vddd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sine_sources(sine):
    """The two input sources of a differential sine about the common mode."""
    amplitude, frequency, phase = sine
    return tuple(f"{name} {node} 0 sin({COMMON_MODE} {sign * amplitude / 2:.7f} {frequency:.9e} 0 0 {phase:.9f})"
                 for name, node, sign in (("Vinp", "inp_src", 1), ("Vinn", "inn_src", -1)))


def sine_phase_degrees(frequency, time, phase):
    """Phase at time zero, in degrees from 0 to 360, of a sine whose phase at `time` is `phase` radians."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be a positive number")
    return math.degrees((phase - 2 * math.pi * frequency * time) % (2 * math.pi))


class TransistorRamp:
    """One window's ramp on the whole transistor converter, run as its own ngspice process."""

    def __init__(self, codes, levels, bracket, code, vdd, name):
        header, netlist, self.folder = signoff_environment()
        self.levels, self.bracket, self.code, self.name = levels, bracket, code, name
        stop = edge(len(levels) + RAMP_LATENCY) + 2e-9
        deck = self.folder / f"{name}.sp"
        self.data = self.folder / f"{name}.txt"
        deck.write_text(converter_deck(header, netlist, codes, levels, vdd, stop, self.data.name,
                                       check=(bracket, code)))
        self.data.unlink(missing_ok=True)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.stopped = False

    def done(self):
        return self.process.poll() is not None

    def stop(self):
        """End a ramp that can no longer change the figure."""
        if not self.done():
            self.process.terminate()
            self.stopped = True
        self.process.wait()
        self.log.close()

    def outside(self):
        return "bracket = outside" in (self.folder / f"{self.name}.log").read_text()

    def result(self):
        """Codes of the whole ramp, or of the samples up to the bracket when the run ended there."""
        self.process.wait()
        self.log.close()
        if self.process.returncode != 0 or not self.data.is_file():
            raise SpiceError(f"converter ramp failed (exit {self.process.returncode}); see {self.name}.log")
        count = self.bracket[1] + 1 if self.outside() else len(self.levels)
        inputs, ramp_codes = converter_ramp(read_columns(self.data, 7), 0, count)
        worst = max(abs(value - level) for value, level in zip(inputs, self.levels))
        if worst > 1e-5:
            raise SpiceError(f"converter input off its level by {worst * 1e3:.3f} mV at a sampling instant")
        return ramp_codes


def transition_error(window, model_codes, transistor_codes, code):
    """Model and transistor transition of a code in one ramp window, and their difference.

    A transistor transition outside the window leaves the transistor level unknown, and the
    difference is then a lower bound: the distance from the model's level to the window's
    far end. The transistor codes may be those of the window's two ends alone.
    """
    modelled = transition_level(window, model_codes, code)
    below = sum(1 for value in transistor_codes if value < code)
    if below == len(transistor_codes):
        return modelled, None, window[-1] - modelled
    if below == 0:
        return modelled, None, modelled - window[0]
    if len(transistor_codes) != len(window):
        raise ValueError("the two ends of the window straddle the transition, so the whole ramp is needed")
    measured = transition_level(window, transistor_codes, code)
    return modelled, measured, abs(modelled - measured)


def model_check():
    _, _, folder = signoff_environment()
    _, vdd = corner_conditions()
    chosen = [k - 1 for k in MID_SCALE]
    blocks = model_blocks(chosen, extras=False)
    cycles = block_figures(blocks, chosen)

    # On a ramp that rises 0.02 LSB a cycle the kickback memory moves a threshold by a
    # few microvolts, and the metastability window is narrower still, so the model
    # here holds the three thresholds alone.
    real_model.write_parameters(folder / real_model.PARAMETERS, blocks["thresholds"], 0.0, 0.0, 0.0, MODEL_SEED)

    # The three windows run side by side, each as its own ngspice process. Each first
    # converts its two ends; a transition outside its window ends that run there, and
    # the other runs are stopped, because the figure already fails.
    ramps, windows = [], []
    for code in MID_SCALE:
        levels, bracket, (start, end) = ramp_levels(blocks["thresholds"][code - 1])
        ramps.append(TransistorRamp(blocks["codes"], levels, bracket, code, vdd, f"ramp_{code}"))
        windows.append((levels, bracket, start, end, real_model.run(folder, levels)))
    try:
        while not all(ramp.done() for ramp in ramps):
            if any(ramp.done() and ramp.outside() for ramp in ramps):
                break
            time.sleep(RAMP_POLL_S)
    finally:
        failed = any(ramp.done() and ramp.outside() for ramp in ramps)
        for ramp in ramps:
            if failed or not ramp.done():
                ramp.stop()
    errors = []
    ramp_cycles = 0
    for code, ramp, (levels, bracket, start, end, model_codes) in zip(MID_SCALE, ramps, windows):
        if ramp.stopped:
            note(f"the ramp of code {code} was stopped once another transition fell outside its window")
            continue
        transistor_codes = ramp.result()
        if ramp.outside():
            ramp_cycles += bracket[1] + 1 + RAMP_LATENCY
            codes = [transistor_codes[index] for index in bracket]
        else:
            ramp_cycles += len(levels) + RAMP_LATENCY
            codes = transistor_codes[start:end]
        modelled, measured, error = transition_error(levels[start:end], model_codes[start:end], codes, code)
        figure(f"transition_model_mv_{code}", modelled * 1e3)
        if measured is None:
            note(f"the transistor transition of code {code} lies outside its window, so its "
                 f"difference from the model is at least {error / LSB:.3f} LSB")
        else:
            figure(f"transition_transistor_mv_{code}", measured * 1e3)
        errors.append(error)
    if not errors:
        raise SpiceError("no ramp finished")
    figure("ramp_cycles", ramp_cycles)
    if not any(ramp.stopped for ramp in ramps):
        # a stopped run's cycles are not known, though its CPU is counted
        figure("cpu_s_per_cycle", cpu_seconds() / (cycles + ramp_cycles))
    figure("cpu_s", cpu_seconds())
    figure("transition_error_lsb", max(errors) / LSB)


# THE WHOLE CONVERTER ON A SINE (outside CI: make sine)

SINE_SAMPLES = 256
SINE_CYCLES = 125            # coherent, and near Nyquist like the 2015/4096 sine of model_sndr
SINE_WARM_CYCLES = 40        # the bias lines settle in about 130 ns after the clock starts
SINE_ALIGNMENT = 0.02        # a sample one cycle off lies about 0.4 V away


def converter_sine():
    """The whole transistor converter and the model, each on the same coherent sine near Nyquist.

    The block runs are those of model_sndr (trim at 27 C and 1.8 V, thresholds,
    metastability window and memory at the corner), so the model here is the one that
    model_sndr judges. The converter, encoder included and trimmed with the same codes,
    converts a full-scale sine of 125 periods in 256 samples after a warm-up.
    """
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    blocks = corner_model(folder)
    samples = [float(value) for value in coherent_sine(SINE_SAMPLES, SINE_CYCLES, FULL_SCALE)]
    model_codes = real_model.run(folder, samples)

    frequency = SINE_CYCLES / (SINE_SAMPLES * PERIOD)
    phase = sine_phase_degrees(frequency, edge(SINE_WARM_CYCLES), math.pi / SINE_SAMPLES)
    stop = edge(SINE_WARM_CYCLES + SINE_SAMPLES + RAMP_LATENCY) + 2e-9
    deck, data = folder / "sine.sp", folder / "sine.txt"
    deck.write_text(converter_deck(header, netlist, blocks["codes"], [0.0], vdd, stop, data.name,
                                   sine=(FULL_SCALE, frequency, phase)))
    data.unlink(missing_ok=True)
    with open(folder / "sine.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not data.is_file():
        raise SpiceError(f"converter sine failed (exit {result.returncode}); see sine.log")
    rows = read_columns(data, 7)
    edges = rising_edges(rows, CLK, value_at(rows, VDDD, rows[-1][0]) / 2)
    _, codes = converter_ramp(rows, SINE_WARM_CYCLES, SINE_SAMPLES)
    offset = max(abs(value_at(rows, VIN, edges[SINE_WARM_CYCLES + number]) - level)
                 for number, level in enumerate(samples))
    if offset > SINE_ALIGNMENT:
        raise SpiceError(f"the source lies {offset * 1e3:.1f} mV off the model's sample at a clk edge")
    (folder / "sine_codes.txt").write_text("".join(f"{level!r} {model} {transistor}\n"
                                                   for level, model, transistor in zip(samples, model_codes, codes)))
    model_figures(blocks)
    figure("source_offset_mv", offset * 1e3)
    figure("codes_differ", sum(1 for model, transistor in zip(model_codes, codes) if model != transistor))
    figure("model_sndr_db", sndr_db(model_codes, SINE_CYCLES))
    figure("cpu_s", cpu_seconds())
    figure("transistor_sndr_db", sndr_db(codes, SINE_CYCLES))


BENCHES = {
    "linearity": linearity,
    "trim": trim,
    "offset": offset,
    "kickback": kickback,
    "decision": decision,
    "model_sndr": model_sndr,
    "model_check": model_check,
    "converter_sine": converter_sine,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kumlet command testbenches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        _, _, folder = signoff_environment()
        simulator_init(folder)
        BENCHES[args.bench]()
    except (SpiceError, SearchError, ValueError, real_model.ModelError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        # the CPU of a failed run counts too
        figure("cpu_s", cpu_seconds())
        return 1
    print(f"# wall {time.time() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
