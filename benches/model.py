"""Model testbenches: the real-number model's parameters from block runs, its SNDR, and the model against
the whole transistor converter. model_sndr, model_check and converter_sine share the block runs.
"""

import argparse
import math
import numbers
import subprocess
import sys
import time

from kumlet import model as real_model
from kumlet.array import COMPARATORS, OUTER, PERIOD, Core, core_deck, edge
from kumlet.conversion import CLK, VDDD, VIN, converter_ramp, read_columns, rising_edges, value_at
from kumlet.converter import RAMP_LATENCY, TransistorRamp, converter_deck, sine_phase_degrees
from kumlet.linearity import LSB
from kumlet.search import bisect, trim_search
from kumlet.spectrum import coherent_sine, sndr_db
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import (CORNER_HALF_WIDTH, DECISION_RESOLUTION, EXPECTED_STEP, MID_CODE, NOMINAL_TEMP,
                              NOMINAL_VDD, PROJECT, RESOLUTION, TRIMMED_HALF_WIDTH, UNTRIMMED_HALF_WIDTH, WIDEN,
                              at_nominal, corner_conditions, cpu_seconds, far_from, figure, header_at, note, run,
                              select, session_figures)
from kumlet.transitions import transition_level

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
MEMORY_MEASURED = (11, 12, 13, 14)     # comparators 12 to 15, four to seven LSB from mid-scale
MID_SCALE = (7, 8, 9)
RAMP_STEP = 0.02 * LSB
RAMP_HALF_WIDTH = 0.3 * LSB
RAMP_WARM_CYCLES = 8         # 2 mV of vbias moves the +7 LSB threshold by 0.027 LSB, a +1 LSB one by a seventh of it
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


def memory_worst(measured, comparators=MEMORY_MEASURED):
    """Largest magnitude of the measured shifts, over the comparators and both ends of the range.

    measured maps a comparator's index to its shifts after a cycle at the low and at the
    high end; each of the comparators must be there with two finite shifts.
    """
    if not comparators:
        raise ValueError("no comparators to judge the memory of")
    magnitudes = []
    for index in comparators:
        if index not in measured:
            raise ValueError(f"no memory measured for comparator {index + 1}")
        try:
            low, high = measured[index]
        except (TypeError, ValueError):
            raise ValueError(f"comparator {index + 1}: need a shift at each end of the range") from None
        for value in (low, high):
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"comparator {index + 1}: shift {value!r} is not a finite number")
            magnitudes.append(abs(value))
    return max(magnitudes)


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

    With extras, also the metastability window of comparator 15 and the kickback memory
    of comparators 12 to 15. The comparators left out keep mid-code and their targets.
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
    figure("memory_worst_lsb", memory_worst(blocks["memory"]) / LSB)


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
    "model_sndr": model_sndr,
    "model_check": model_check,
    "converter_sine": converter_sine,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kumlet model testbenches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    return run(args.bench, BENCHES[args.bench])


if __name__ == "__main__":
    sys.exit(main())
