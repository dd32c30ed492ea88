"""Saturation of the pair's stack: the worst Vds - Vdsat of each pair device and cascode of comparators 1, 8 and 15."""

import pathlib
import re
import subprocess
import sys

from kumlet.array import COMMON_MODE, COMPARATORS, OPTIONS, extracted, standard_cells
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import PROJECT, corner_conditions, cpu_seconds, figure, run

PERIOD = 4e-9
INPUT_MOVE = 0.3e-9        # after the clk fall, in precharge
INPUT_EDGE = 0.2e-9
WARM_CYCLES = 10
SOURCE_OHMS = 100

# INPUT SEQUENCE
# Differential input a cycle. Each comparator meets its own trip point (+-0.35 V, 0 V) after
# a cycle at either end of the range (+-0.45 V, one LSB beyond full scale) and between them.
SEQUENCE = ([0.35] * WARM_CYCLES
            + [0.35, -0.40, 0.35, 0.35, 0.45, 0.35, 0.35, -0.45, 0.45, 0.35,
               0.0, -0.45, 0.0, 0.45, 0.0, 0.0,
               -0.35, 0.40, -0.35, -0.35, -0.45, -0.35, -0.35, 0.45, -0.45, -0.35])
PROBED = (1, 8, 15)
TRIPS = {1: -0.35, 8: 0.0, 15: 0.35}
DEVICES = {"input_p": ("drain_p", "inp"), "input_n": ("drain_n", "inn"),
           "cascode_p": ("x_p", "drain_p"), "cascode_n": ("x_n", "drain_n")}
SCHEMATIC_NAMES = {"input_p": "xip", "input_n": "xin", "cascode_p": "xcp", "cascode_n": "xcn"}
MODELS = {"input_p": "sky130_fd_pr__nfet_01v8_lvt", "input_n": "sky130_fd_pr__nfet_01v8_lvt",
          "cascode_p": "sky130_fd_pr__nfet_01v8", "cascode_n": "sky130_fd_pr__nfet_01v8"}


def input_sources():
    points_p, points_n = [], []
    for cycle, level in enumerate(SEQUENCE):
        start = cycle * PERIOD + INPUT_MOVE
        if cycle == 0:
            points_p.append((0.0, COMMON_MODE + level / 2))
            points_n.append((0.0, COMMON_MODE - level / 2))
            continue
        previous = SEQUENCE[cycle - 1]
        points_p += [(start, COMMON_MODE + previous / 2), (start + INPUT_EDGE, COMMON_MODE + level / 2)]
        points_n += [(start, COMMON_MODE - previous / 2), (start + INPUT_EDGE, COMMON_MODE - level / 2)]
    pwl = lambda points: " ".join(f"{time:.4e} {value:.4f}" for time, value in points)
    return f"Vinp inp_src 0 pwl({pwl(points_p)})", f"Vinn inn_src 0 pwl({pwl(points_n)})"


def edge_devices(netlist):
    """Instance names of the extracted comparator_edge's pair devices and cascodes, by their nets.

    The extraction renumbers devices, so each is found by its gate and its two diffusions;
    dummies (gates on a supply) match none. Every finger is kept.
    """
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"(?ims)^\.subckt\s+comparator_edge\s.*?^\.ends\b", text)
    if not match:
        raise SpiceError(f"{netlist}: no subcircuit comparator_edge")
    lines = re.sub(r"\n\+", " ", match.group(0)).splitlines()
    found = {name: [] for name in DEVICES}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, source = (re.sub(r"^xcore_", "", net) for net in fields[1:4])
        for name, (upper, lower) in DEVICES.items():
            if fields[5] != MODELS[name]:
                continue
            wanted_gate = "vcas" if name.startswith("cascode") else lower
            wanted = {upper, lower if name.startswith("cascode") else "source"}
            if gate == wanted_gate and {drain, source} == wanted:
                found[name].append(fields[0].lower())
    missing = [name for name, instances in found.items() if not instances]
    if missing:
        raise SpiceError(f"{netlist}: comparator_edge has no {', '.join(missing)}")
    return found


def probes(netlist):
    """ngspice device names a probed comparator and device."""
    flat = extracted(netlist)
    edge = edge_devices(netlist) if flat else {}
    names = {}
    for number in PROBED:
        for device, schematic in SCHEMATIC_NAMES.items():
            if number == 15 and flat:
                names[number, device] = [f"m.xflash.x15.{instance}.m{MODELS[device]}" for instance in edge[device]]
            else:
                names[number, device] = [f"m.xflash.x{number}.xcore.{schematic}.m{MODELS[device]}"]
    return names


def trigger_probes():
    """Latch nfet on x_p and the integrating nodes of the schematic comparators."""
    return {number: (f"m.xflash.x{number}.xcore.xlp.m{MODELS['input_p']}", f"xflash.x{number}.x_p",
                     f"xflash.x{number}.x_n") for number in PROBED if number != 15}


def deck_text(header, netlist, vectors):
    trims = " ".join(f"trim{k}_{bit}" for k in range(1, COMPARATORS + 1) for bit in range(4))
    outputs = " ".join(f"t{k}" for k in range(1, COMPARATORS + 1))
    positive, negative = input_sources()
    stop = len(SEQUENCE) * PERIOD
    lines = [
        "* stack saturation",
        f".include {header}",
        f".include {netlist}",
        f".include {standard_cells()}",
        f".include {PROJECT / 'netlists' / 'flash.spice'}",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)",
        "Rclk clk_src clk 50",
        positive, negative,
        f"Rinp inp_src vinp {SOURCE_OHMS}",
        f"Rinn inn_src vinn {SOURCE_OHMS}",
        "XBIAS vdda 0 vbias vcas bias",
        "XCLK clk pre_n reg_clk vdda 0 clock_gen",
        "XREG reg_clk 0 0 vddd vddd reg_clk_buf sky130_fd_sc_hd__buf_1",
    ]
    lines += [f"Vtrim{k}_{bit} trim{k}_{bit} 0 {'{vdd}' if bit == 3 else 0}"
              for k in range(1, COMPARATORS + 1) for bit in range(4)]
    lines.append(f"XFLASH vinp vinn pre_n vbias vcas {trims} {outputs} vdda 0 flash")
    lines += [f"XLOAD{k} t{k} 0 0 vddd vddd t{k}_buf sky130_fd_sc_hd__buf_1" for k in range(1, COMPARATORS + 1)]
    lines += [OPTIONS, ".control", "set num_threads=1", f"save {' '.join(vectors)}",
              f"tran 20p {stop:.4e} 0 50p", f"wrdata stack.txt {' '.join(vectors)}",
              "rusage totalcputime", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_columns(path, count):
    """wrdata writes a time column before every vector."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        values = [float(field) for field in line.split()]
        if len(values) != 2 * count:
            raise SpiceError(f"{path}: {len(values)} columns where {2 * count} were expected")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path}: no samples")
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def worst_margin(vds, vdsat, times, start):
    """Smallest Vds - Vdsat from start on, and when.

    An extracted device may name its diffusions the other way round, so |Vds| is taken.
    """
    margins = [(abs(drain) - saturation, time) for drain, saturation, time in zip(vds, vdsat, times) if time >= start]
    if not margins:
        raise SpiceError("no sample after the warm-up")
    return min(margins)


def trip_room(trigger_vth, node_p, node_n, times, vdd, trip_cycles):
    """Latch trigger (one latch nfet threshold below vdd) above the lowest integrating node, in trip cycles."""
    rooms = []
    for cycle in trip_cycles:
        window = [index for index, time in enumerate(times) if cycle * PERIOD + 2e-9 <= time < (cycle + 1) * PERIOD]
        if not window:
            raise SpiceError(f"no samples in cycle {cycle}")
        lowest = min(min(node_p[index], node_n[index]) for index in window)
        trigger = min(vdd - abs(trigger_vth[index]) for index in window)
        rooms.append(trigger - lowest)
    return min(rooms)


def stack():
    header, netlist, folder = signoff_environment()
    _, vdd = corner_conditions()
    names = probes(netlist)
    triggers = trigger_probes()
    vectors = []
    for instances in names.values():
        for instance in instances:
            vectors += [f"@{instance}[vds]", f"@{instance}[vdsat]"]
    for device, node_p, node_n in triggers.values():
        vectors += [f"@{device}[vth]", f"v({node_p})", f"v({node_n})"]
    deck = pathlib.Path(folder) / "stack.sp"
    deck.write_text(deck_text(header, netlist, vectors))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (pathlib.Path(folder) / "stack.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error|no such vector", result.stdout + result.stderr):
        raise SpiceError(f"ngspice failed on {deck}; see stack.log")
    times, columns = read_columns(pathlib.Path(folder) / "stack.txt", len(vectors))
    column = dict(zip(vectors, columns))

    start = WARM_CYCLES * PERIOD
    overall = None
    for (number, device), instances in names.items():
        worst = min(worst_margin(column[f"@{instance}[vds]"], column[f"@{instance}[vdsat]"], times, start)
                    for instance in instances)
        figure(f"margin_{number}_{device}_mv", worst[0] * 1e3)
        overall = worst if overall is None else min(overall, worst)
    figure("margin_mv", overall[0] * 1e3)
    figure("margin_at_ns", overall[1] * 1e9)

    for number, (device, node_p, node_n) in triggers.items():
        trip_cycles = [cycle for cycle, level in enumerate(SEQUENCE)
                       if cycle >= WARM_CYCLES and level == TRIPS[number]]
        room = trip_room(column[f"@{device}[vth]"], column[f"v({node_p})"], column[f"v({node_n})"],
                         times, vdd, trip_cycles)
        figure(f"trigger_room_{number}_mv", room * 1e3)
    figure("cpu_s", cpu_seconds())


if __name__ == "__main__":
    sys.exit(run("stack", stack))
