import argparse
import concurrent.futures
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class TableError(Exception):
    pass


# CONDITIONS AND DEVICES

@dataclass(frozen=True)
class Condition:
    name: str
    process: str
    temperature: float
    vdd: float


CONDITIONS = (
    Condition("tt", "tt", 27.0, 1.8),
    Condition("ss_cold", "ss", -40.0, 1.62),
    Condition("ff_hot", "ff", 105.0, 1.98),
)

DEVICES = (
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
)

LENGTHS = (0.15, 0.18, 0.5, 1.0)  # um
SUMMARY_LENGTHS = (0.5, 0.18)
GM_ID_POINTS = (10.0, 15.0)
WIDTH = 5.0  # um
VGS_STEP = 0.005
LOADS_FF = (1, 2, 5, 10, 20, 50)
SUMMARY_LOAD_FF = 5
MAX_PARALLEL = 3
RUN_TIMEOUT = 300  # s

INSTANCE_QUANTITIES = ("id", "gm", "gds", "gmbs", "vgs", "vds", "cgg", "cgso", "cgdo")
TABLE_COLUMNS = ("vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "ft_hz", "gm_gds")
DELAY_COLUMNS = ("load_ff", "tphl_ps", "tplh_ps", "tpd_ps", "fall_ps", "rise_ps")


def short_name(device):
    return device.removeprefix("sky130_fd_pr__")


def is_pmos(device):
    return "pfet" in device


def length_tag(length):
    return f"L{length:.2f}"


def table_name(device, condition, length):
    return f"{short_name(device)}_{condition.name}_{length_tag(length)}"


# DECKS

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set; it must point at the folder that holds sky130A")
    libs = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not libs.is_dir():
        raise TableError(f"PDK_ROOT={root} has no sky130A/libs.tech/combined")
    return libs


def model_header(condition, libs):
    # Loading the continuous model files directly is far faster than the kit's .lib entry.
    continuous = libs / "continuous"
    return "\n".join([
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous}/parameters_fet_{condition.process}.spice",
        f".include {continuous}/parameters_res_nom.spice",
        f".include {continuous}/parameters_cap_nom.spice",
        f".include {continuous}/models_global.spice",
        f".include {continuous}/models_fet.spice",
        f".include {libs}/corners/{condition.process}.spice",
        f".temp {condition.temperature:g}",
    ])


def junctions(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def instance_vectors(device):
    # The BSIM4 instance inside the kit subcircuit XM, as listed by ngspice's show
    instance = f"@m.xm.m{device}"
    return [f"{instance}[{name}]" for name in INSTANCE_QUANTITIES]


def device_deck(device, condition, length, libs, output):
    sign = -1 if is_pmos(device) else 1
    vectors = instance_vectors(device)
    stop = sign * condition.vdd
    return "\n".join([
        f"* {short_name(device)} {condition.name} L={length:g}",
        model_header(condition, libs),
        f"XM d g 0 0 {device} w={WIDTH:g} l={length:g} {junctions(WIDTH)}",
        f"vd d 0 {sign * condition.vdd / 2:g}",
        "vg g 0 0",
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vg 0 {stop:g} {sign * VGS_STEP:g}",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def inverter_deck(condition, libs, output):
    lines = [
        f"* inverter delay {condition.name}",
        model_header(condition, libs),
        ".subckt inverter in out vdd vss",
        f"XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 {junctions(0.5)}",
        f"XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 {junctions(1.0)}",
        ".ends",
        f"vdd vdd 0 {condition.vdd:g}",
        f"vin drive 0 pwl(0 0 1n 0 1.05n {condition.vdd:g} 4n {condition.vdd:g} 4.05n 0)",
    ]

    # Each load gets its own shaping inverter, so the measured stage sees a real gate edge.
    vectors = []
    for index, load in enumerate(LOADS_FF):
        lines += [
            f"XS{index} drive in{index} vdd 0 inverter",
            f"XD{index} in{index} out{index} vdd 0 inverter",
            f"C{index} out{index} 0 {load}f",
        ]
        vectors += [f"v(in{index})", f"v(out{index})"]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        "tran 1p 7n 0 2p",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUNNING NGSPICE

@dataclass
class Run:
    name: str
    deck: str
    vectors: list
    scale: str


def run_ngspice(run, run_root):
    folder = run_root / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(run.deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
            timeout=RUN_TIMEOUT,
        )
    except FileNotFoundError as error:
        raise TableError("ngspice is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise TableError(f"{run.name}: ngspice ran past {RUN_TIMEOUT} s") from error
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"{run.name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")

    # ngspice -b exits 0 after many errors, so the log is checked too.
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "aborted" in lowered or "no such vector" in lowered:
            raise TableError(f"{run.name}: ngspice reported '{line.strip()}'")
    return read_wrdata(folder / "out.txt", [run.scale] + run.vectors)


def run_all(runs, run_root):
    results = {}
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_PARALLEL) as pool:
        futures = {pool.submit(run_ngspice, run, run_root): run.name for run in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except TableError as error:
                failures.append(str(error))
    if failures:
        raise TableError("\n".join(sorted(failures)))
    return results


# PARSING AND TABLE MATH

def read_wrdata(path, names, min_rows=10):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing ngspice output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise TableError(f"{path}: empty ngspice output")
    header = lines[0].split()
    if header != list(names):
        raise TableError(f"{path}: columns {header} differ from the expected {list(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: unreadable number ({error})") from error
    if data.ndim != 2 or data.shape[0] < min_rows or data.shape[1] != len(names):
        raise TableError(f"{path}: expected at least {min_rows} rows of {len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise TableError(f"{path}: non-finite values")
    return {name: data[:, column] for column, name in enumerate(names)}


def device_table(vgs, drain_current, gm, gds, cgg, width):
    """Table columns from swept magnitudes of Vgs, ID, gm, gds and total gate capacitance."""
    vgs, drain_current, gm, gds, cgg = (np.asarray(array, dtype=float)
                                       for array in (vgs, drain_current, gm, gds, cgg))
    if not (vgs.shape == drain_current.shape == gm.shape == gds.shape == cgg.shape):
        raise TableError("swept arrays differ in length")
    if np.any(drain_current <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
        raise TableError("ID, gds and gate capacitance must be positive over the sweep")
    return {
        "vgs_v": vgs,
        "id_per_w_a_per_um": drain_current / width,
        "gm_id_per_v": gm / drain_current,
        "ft_hz": gm / (2 * np.pi * cgg),
        "gm_gds": gm / gds,
    }


def terminal_conductances(vgs, vds, drain_current, gm, gds, gmbs, vgs_inner, vds_inner):
    """gm and gds at the terminals of a device whose BSIM4 core sits behind source and drain resistors."""
    # The kit adds sheet resistance outside the core, and ngspice reports gm and gds of the core
    # alone (about 5 % high at full overdrive), so the resistors are found from the inner voltages
    # at the highest current and the conductances are degenerated by them.
    top = int(np.argmax(drain_current))
    source = (vgs[top] - vgs_inner[top]) / drain_current[top]
    drain = (vds[top] - vds_inner[top]) / drain_current[top] - source
    if not (0 <= source < 1e4 and 0 <= drain < 1e4):
        raise TableError(f"implausible series resistance (source {source:.3g}, drain {drain:.3g} ohm)")
    degeneration = 1 + (gm + gds + gmbs) * source + gds * drain
    return gm / degeneration, gds / degeneration


def check_gm(vgs, drain_current, gm, tolerance=0.02):
    """Raise if gm disagrees with dID/dVgs of the sweep where the device conducts."""
    slope = np.gradient(drain_current, vgs)
    inner = slice(2, -2)
    strong = drain_current[inner] > 1e-3 * drain_current.max()
    if strong.sum() < 5:
        raise TableError("too few conducting points to check gm")
    error = np.abs(slope[inner][strong] - gm[inner][strong]) / gm[inner][strong]
    if error.max() > tolerance:
        raise TableError(f"gm differs from dID/dVgs by {100 * error.max():.1f} %")


def threshold(table, length):
    """Constant-current threshold, the Vgs at which ID = 0.1 uA x W/L."""
    target = 1e-7 / length
    vgs = table["vgs_v"]
    current = table["id_per_w_a_per_um"]
    above = np.nonzero(current >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise TableError(f"ID/W never crosses {target:.3g} A/um inside the sweep")
    index = above[0]
    low, high = np.log(current[index - 1]), np.log(current[index])
    fraction = (np.log(target) - low) / (high - low)
    return vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])


def at_gm_id(table, target):
    """Vgs, ID/W and fT where gm/ID last falls through target, on the strong-inversion side."""
    # The pfet models have a shallow dip in moderate inversion, so the last crossing is taken
    # rather than the first one after the peak.
    gm_id = table["gm_id_per_v"]
    falls = np.nonzero((gm_id[:-1] >= target) & (gm_id[1:] < target))[0]
    if len(falls) == 0:
        raise TableError(f"gm/ID of {target:g} is not crossed (range {gm_id.min():.1f} to {gm_id.max():.1f})")
    index = falls[-1] + 1
    fraction = (gm_id[index - 1] - target) / (gm_id[index - 1] - gm_id[index])

    def between(column, logarithmic=False):
        low, high = table[column][index - 1], table[column][index]
        if logarithmic:
            return float(np.exp(np.log(low) + fraction * (np.log(high) - np.log(low))))
        return float(low + fraction * (high - low))

    return {
        "vgs_v": between("vgs_v"),
        "id_per_w_a_per_um": between("id_per_w_a_per_um", logarithmic=True),
        "ft_hz": between("ft_hz", logarithmic=True),
    }


def crossings(time, voltage, level):
    """Times of rising and falling crossings of level, linearly interpolated."""
    above = voltage >= level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for index in edges:
        fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        instant = time[index] + fraction * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(instant)
    return rising, falling


def single(edges, what):
    if len(edges) != 1:
        raise TableError(f"expected one {what}, found {len(edges)}")
    return edges[0]


def inverter_delays(time, vin, vout, vdd):
    """Propagation delays and 20-80 % output transitions of one inverting stage."""
    for instant, expected in ((0.9e-9, 0.0), (3.9e-9, vdd), (time[-1], 0.0)):
        settled = np.interp(instant, time, vout)
        if abs(settled - expected) > 0.02 * vdd:
            raise TableError(f"output at {instant * 1e9:.2f} ns is {settled:.3f} V, not settled at {expected:g} V")
    in_rise, in_fall = crossings(time, vin, vdd / 2)
    out_rise, out_fall = crossings(time, vout, vdd / 2)
    tphl = single(out_fall, "falling output") - single(in_rise, "rising input")
    tplh = single(out_rise, "rising output") - single(in_fall, "falling input")
    rise20, fall20 = crossings(time, vout, 0.2 * vdd)
    rise80, fall80 = crossings(time, vout, 0.8 * vdd)
    rise = single(rise80, "output rise") - single(rise20, "output rise")
    fall = single(fall20, "output fall") - single(fall80, "output fall")
    if min(tphl, tplh, rise, fall) <= 0:
        raise TableError("non-positive delay or transition time")
    return {"tphl": tphl, "tplh": tplh, "tpd": (tphl + tplh) / 2, "fall": fall, "rise": rise}


def write_csv(path, columns, names, formats):
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, delimiter=",", header=",".join(names), comments="", fmt=formats)


# BUILD

def device_runs(libs):
    runs = []
    for device in DEVICES:
        for condition in CONDITIONS:
            for length in LENGTHS:
                name = table_name(device, condition, length)
                runs.append(Run(name, device_deck(device, condition, length, libs, "out.txt"),
                                instance_vectors(device), "v-sweep"))
    return runs


def inverter_runs(libs):
    vectors = []
    for index in range(len(LOADS_FF)):
        vectors += [f"v(in{index})", f"v(out{index})"]
    return [Run(f"inverter_{condition.name}", inverter_deck(condition, libs, "out.txt"), vectors, "time")
            for condition in CONDITIONS]


def build_device_tables(results, output):
    tables = {}
    for device in DEVICES:
        for condition in CONDITIONS:
            for length in LENGTHS:
                name = table_name(device, condition, length)
                raw = results[name]
                quantity = dict(zip(INSTANCE_QUANTITIES, (raw[vector] for vector in instance_vectors(device))))

                # BSIM4 reports pfet quantities already mirrored, so only the sweep is flipped
                vgs = (-1 if is_pmos(device) else 1) * raw["v-sweep"]
                vds = np.full_like(vgs, condition.vdd / 2)
                current = quantity["id"]
                try:
                    gm, gds = terminal_conductances(vgs, vds, current, quantity["gm"], quantity["gds"],
                                                    quantity["gmbs"], quantity["vgs"], quantity["vds"])
                    check_gm(vgs, current, gm)
                    # ngspice's BSIM4 cgg leaves out the overlap capacitances, so they are added back.
                    gate = quantity["cgg"] + quantity["cgso"] + quantity["cgdo"]
                    table = device_table(vgs, current, gm, gds, gate, WIDTH)
                except TableError as error:
                    raise TableError(f"{name}: {error}") from error
                write_csv(output / f"{name}.csv", table, TABLE_COLUMNS,
                          ["%.4f", "%.5e", "%.4f", "%.5e", "%.5g"])
                tables[(device, condition.name, length)] = table
    return tables


def build_delay_tables(results, output):
    delays = {}
    for condition in CONDITIONS:
        raw = results[f"inverter_{condition.name}"]
        rows = {name: [] for name in DELAY_COLUMNS}
        for index, load in enumerate(LOADS_FF):
            try:
                figures = inverter_delays(raw["time"], raw[f"v(in{index})"], raw[f"v(out{index})"], condition.vdd)
            except TableError as error:
                raise TableError(f"inverter {condition.name} {load} fF: {error}") from error
            rows["load_ff"].append(load)
            for key in ("tphl", "tplh", "tpd", "fall", "rise"):
                rows[f"{key}_ps"].append(figures[key] * 1e12)
            delays[(condition.name, load)] = figures
        write_csv(output / f"inverter_delay_{condition.name}.csv", rows, DELAY_COLUMNS,
                  ["%d"] + ["%.2f"] * 5)
    return delays


def summary_text(tables, delays):
    lines = [
        f"Sizing summary, W = {WIDTH:g} um, Vds = vdd/2, source and bulk at 0 (pfet mirrored).",
        "Vth is the constant-current threshold at ID = 0.1 uA x W/L. fT includes the overlap capacitances.",
        "",
        f"{'device':<15}{'corner':<9}{'L um':>6}{'Vth V':>8}"
        + "".join(f"{f'ID/W@{point:g} uA/um':>18}{f'fT@{point:g} GHz':>12}" for point in GM_ID_POINTS),
    ]
    for device in DEVICES:
        for length in SUMMARY_LENGTHS:
            for condition in CONDITIONS:
                table = tables[(device, condition.name, length)]
                vth = threshold(table, length)
                line = f"{short_name(device):<15}{condition.name:<9}{length:>6.2f}{vth:>8.3f}"
                for point in GM_ID_POINTS:
                    figures = at_gm_id(table, point)
                    mark = "*" if figures["vgs_v"] < vth else " "
                    line += f"{figures['id_per_w_a_per_um'] * 1e6:>17.3f}{mark}{figures['ft_hz'] / 1e9:>12.2f}"
                lines.append(line)
    lines += [
        "* below Vth, so the point lies in weak inversion.",
        "",
        f"Inverter (nfet_01v8 w=0.5 l=0.15, pfet_01v8 w=1 l=0.15) driven by its twin, {SUMMARY_LOAD_FF} fF load:",
        f"{'corner':<9}{'tpd ps':>9}{'tphl ps':>9}{'tplh ps':>9}",
    ]
    for condition in CONDITIONS:
        figures = delays[(condition.name, SUMMARY_LOAD_FF)]
        lines.append(f"{condition.name:<9}"
                     + "".join(f"{figures[key] * 1e12:>9.1f}" for key in ("tpd", "tphl", "tplh")))
    return "\n".join(lines) + "\n"


def plot_lvt(tables, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    device = "sky130_fd_pr__nfet_01v8_lvt"
    figure, axes = plt.subplots(figsize=(8, 5.25), dpi=80)
    for length in LENGTHS:
        table = tables[(device, "tt", length)]
        axes.semilogx(table["id_per_w_a_per_um"], table["gm_id_per_v"], linewidth=1.2, label=f"tt, L = {length:g} um")
    for condition in ("ss_cold", "ff_hot"):
        table = tables[(device, condition, 0.5)]
        axes.semilogx(table["id_per_w_a_per_um"], table["gm_id_per_v"], "--", linewidth=1.2,
                      label=f"{condition}, L = 0.5 um")
    axes.set_xlim(1e-10, 1e-3)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("ID/W (A/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"nfet_01v8_lvt, W = {WIDTH:g} um, Vds = vdd/2")
    axes.grid(True, which="major", color="0.85")
    axes.legend(fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)


def build(output):
    output = Path(output)
    libs = pdk_root()
    output.mkdir(parents=True, exist_ok=True)
    run_root = output / "run"
    if run_root.exists():
        shutil.rmtree(run_root)

    # Tables of an earlier run must not survive a failed one
    for stale in [*output.glob("*.csv"), output / "summary.txt", output / "lvt_gm_id.png"]:
        stale.unlink(missing_ok=True)

    results = run_all(device_runs(libs) + inverter_runs(libs), run_root)
    tables = build_device_tables(results, output)
    delays = build_delay_tables(results, output)
    (output / "summary.txt").write_text(summary_text(tables, delays))
    plot_lvt(tables, output / "lvt_gm_id.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID and inverter delay tables with ngspice.")
    parser.add_argument("output", help="folder for the tables")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.output)
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
