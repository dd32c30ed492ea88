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
import sys
import time

from kumlet.array import Core, core_deck, edge
from kumlet.linearity import LSB, terminal_linearity
from kumlet.search import bisect, trim_search
from kumlet.spice import SpiceError, signoff_environment, simulator_init

PROJECT = pathlib.Path(__file__).resolve().parents[1]
MID_CODE = 8
EXPECTED_STEP = 0.19 * LSB
WARM_CYCLES = 100     # 400 ns: vbias within 0.5 mV of its clocked value at tt, 11 mV from idle
SEARCH_HALF_WIDTH = 0.75 * LSB
SEARCH_STEPS = 6
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.8
OUTER = 14              # comparator 15, the +7 LSB threshold


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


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


# LINEARITY AFTER TRIM

def settling(core):
    """Largest move of the bias line from the last warm-up cycle over the search."""
    start = core.bias_line(core.warm_cycles - 1)
    return max(abs(core.bias_line(cycle) - start) for cycle in range(core.warm_cycles, core.cycle))


def linearity():
    header, netlist, folder = signoff_environment()
    temp, vdd = corner_conditions()
    targets = [(k - 8) * LSB for k in range(1, 16)]
    signs = [-1] * 7 + [1] * 8

    nominal = header_at(header, folder, "nominal", NOMINAL_TEMP, NOMINAL_VDD)
    deck, outputs = core_deck(nominal, netlist, PROJECT)
    core = Core(deck, outputs, folder, "trim_search", NOMINAL_VDD, WARM_CYCLES)
    try:
        codes = trim_search(core.probe, targets, signs, [EXPECTED_STEP] * 15)
        trimmed = bisect(core.probe, codes, targets, SEARCH_HALF_WIDTH, SEARCH_STEPS)
        windows = core.windows
        drift = settling(core)
    finally:
        core.close()

    if at_nominal(temp, vdd):
        corner = trimmed
    else:
        deck, outputs = core_deck(header, netlist, PROJECT)
        core = Core(deck, outputs, folder, "corner", vdd, WARM_CYCLES)
        try:
            corner = bisect(core.probe, codes, trimmed, SEARCH_HALF_WIDTH, SEARCH_STEPS)
            windows += core.windows
            drift = max(drift, settling(core))
        finally:
            core.close()

    sessions = 1 if at_nominal(temp, vdd) else 2
    cycles = windows + sessions * WARM_CYCLES
    result = terminal_linearity(corner)
    for k in range(15):
        figure(f"trim_code_{k + 1}", codes[k])
        figure(f"residual_lsb_{k + 1}", (trimmed[k] - targets[k]) / LSB)
        figure(f"drift_lsb_{k + 1}", (corner[k] - trimmed[k]) / LSB)
    figure("threshold_scale", corner[14] / trimmed[14])
    figure("threshold_scale_low", corner[0] / trimmed[0])
    figure("windows", windows)
    figure("vbias_drift_mv", drift * 1e3)
    figure("array_cycles", cycles)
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
    deck, outputs = core_deck(nominal, netlist, PROJECT, single=(cell, parameters, False))
    core = Core(deck, outputs, folder, "trim", NOMINAL_VDD, WARM_CYCLES, step=20e-12)
    resolution = 0.002 * LSB
    try:
        def level(code, centre, half_width):
            steps = math.ceil(math.log2(2 * half_width / resolution))
            return bisect(core.probe, [code] * 15, [centre], half_width, steps, widen=3)[0]

        ends = {code: level(code, number * LSB, 2 * LSB) for code in (0, 15)}
        levels = []
        for code in range(16):
            if code in ends:
                levels.append(ends[code])
            else:
                guess = ends[0] + (ends[15] - ends[0]) * code / 15
                levels.append(level(code, guess, 0.3 * LSB))
    finally:
        core.close()

    steps = [(levels[code + 1] - levels[code]) / LSB for code in range(15)]
    for code, step in enumerate(steps, 1):
        figure(f"step_{code}_lsb", step)
    mean = (levels[15] - levels[0]) / LSB / 15
    figure("step_shape", max(steps) / mean)
    figure("code8_error_lsb", (levels[MID_CODE] - number * LSB) / LSB)
    figure("cpu_s", cpu_seconds())
    figure("span_lsb", (levels[15] - levels[0]) / LSB)
    figure("step_lsb", max(steps))


# UNTRIMMED OFFSET

def offset():
    header, netlist, folder = signoff_environment()
    number = threshold_index()
    cell, parameters = sizings()[number]
    deck, outputs = core_deck(header, netlist, PROJECT, single=(cell, parameters, False))
    _, vdd = corner_conditions()
    core = Core(deck, outputs, folder, "offset", vdd, WARM_CYCLES)
    try:
        level = bisect(core.probe, [MID_CODE] * 15, [number * LSB], 2 * LSB, 10, widen=3)[0]
    finally:
        core.close()
    figure("cpu_s", cpu_seconds())
    figure("error_lsb", (level - number * LSB) / LSB)


# KICKBACK OF THE OUTERMOST COMPARATOR

def kickback():
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    deck, outputs = core_deck(header, netlist, PROJECT, source_ohms=50)
    core = Core(deck, outputs, folder, "kickback", vdd, WARM_CYCLES)
    centre = 7 * LSB
    levels = {}
    try:
        for ohms in (50, 1000):
            core.alter(f"rinp {ohms}")
            core.alter(f"rinn {ohms}")
            for side, offset_lsb in (("below", -2), ("above", 2)):
                previous = centre + offset_lsb * LSB
                probe = select(core.probe, [OUTER], before=lambda index, v, level=previous: level)
                levels[ohms, side] = bisect(probe, [MID_CODE] * 15, [centre], LSB, 8, widen=3)[0]
    finally:
        core.close()
    shifts = [abs(levels[1000, side] - levels[50, side]) / LSB for side in ("below", "above")]
    figure("memory_50_lsb", abs(levels[50, "above"] - levels[50, "below"]) / LSB)
    figure("memory_1k_lsb", abs(levels[1000, "above"] - levels[1000, "below"]) / LSB)
    figure("threshold_50_mv", levels[50, "below"] * 1e3)
    figure("cpu_s", cpu_seconds())
    figure("shift_lsb", max(shifts))


# DECISION TIME AT 2 MV

def decision():
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    tail = "@m.xflash.x15.xcore.xt.msky130_fd_pr__nfet_01v8"
    deck, outputs = core_deck(header, netlist, PROJECT)
    core = Core(deck, outputs, folder, "decision", vdd, WARM_CYCLES,
                save=(f"{tail}[vds]", f"{tail}[vdsat]"))
    overdrive = 2e-3
    try:
        times = []
        headroom = []
        levels = []
        # The threshold is taken with the same history as the timed decision:
        # the cycle before lies 1 LSB on the other side.
        for sign in (1, -1):
            previous = -sign * LSB
            probe = select(core.probe, [OUTER], before=lambda index, v, step=previous: v + step)
            level = bisect(probe, [MID_CODE] * 15, [7 * LSB], LSB, 12, widen=3)[0]
            levels.append(level)
            decided = core.probe([MID_CODE] * 15, [(OUTER, level + sign * overdrive)],
                                 before=lambda index, v, step=previous: v + step)[0]
            if decided != (sign > 0):
                raise SpiceError(f"comparator 15 missed a {sign * overdrive * 1e3:+.0f} mV overdrive")
            clock = edge(core.last_cycles[-1])
            edge_time = core.measure(f"when v(clk)={vdd / 2} rise=1 td={clock - 1e-9:.6e}")
            out_time = core.measure(f"when v(t15)={vdd / 2} cross=1 td={edge_time:.6e}")
            times.append(out_time - edge_time)
            # Vds - Vdsat of the tail, sampled every 100 ps of the integration
            instant = edge_time + 0.3e-9
            while instant < out_time:
                vds = core.measure(f"find {tail}[vds] at={instant:.6e}")
                vdsat = core.measure(f"find {tail}[vdsat] at={instant:.6e}")
                headroom.append(vds - vdsat)
                instant += 0.1e-9
    finally:
        core.close()
    level = sum(levels) / 2
    figure("threshold_mv", level * 1e3)
    figure("time_rise_ns", times[0] * 1e9)
    figure("time_fall_ns", times[1] * 1e9)
    figure("tail_headroom_mv", min(headroom) * 1e3)
    figure("cpu_s", cpu_seconds())
    figure("time_ns", max(times) * 1e9)


BENCHES = {
    "linearity": linearity,
    "trim": trim,
    "offset": offset,
    "kickback": kickback,
    "decision": decision,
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
    except (SpiceError, ValueError) as error:
        print(f"{args.bench} failed: {error}", file=sys.stderr)
        return 1
    print(f"# wall {time.time() - started:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
