"""Results table and curves of the datasheet, from a finished sign-off run."""

import argparse
import csv
import json
import math
import pathlib
import re
import sys
import tomllib
from decimal import ROUND_HALF_UP, Decimal

import numpy

from kumlet.array import extracted
from kumlet.conversion import converter_ramp, ideal_code, ramp_faults, read_columns
from kumlet.crossings import figures
from kumlet.linearity import LSB, TRANSITIONS, terminal_linearity
from kumlet.spice import SpiceError

CONFIG = "kumlet"
LINEARITY_CORNERS = ("tt", "ss_cold", "ff_hot")
SINE_SAMPLES = 4096
SINE_BIN = 2015
CLOCK_MHZ = 250.0
CODES = 16
FULL_SCALE_CODES = CODES / 2   # amplitude of a full-scale sine, in codes
WIDTH_INCHES, DPI = 7.0, 100   # 700 px wide

# WHAT A FIGURE WAS SIMULATED ON
SCHEMATIC = "schematic"
ARRAY_EDGE = "schematic, comparator 15 extracted"
EDGE_ALONE = "extracted comparator_edge"
EDGE_IN_ARRAY = "extracted comparator 15 in the schematic array"
# Benches without transistors, named before they exist so that an open row still says what it will be
FIXED_SOURCES = {
    "model_sndr": "model",
    "model_check": "model against transistors",
    "encoder_bench": "model",
    "encoder_reset": "RTL",
    "encoder_flow": "routed layout",
}

OUTPUTS = ("datasheet_results.rst", "datasheet_linearity.png", "datasheet_spectrum.png",
           "datasheet_transfer.png")


class DatasheetError(RuntimeError):
    pass


# RUN FILES

def signoff_folder(build):
    """The sign-off folder of a build, given the build folder or that folder itself."""
    build = pathlib.Path(build)
    for folder in (build / "signoff", build):
        if (folder / CONFIG / "report.json").is_file():
            return folder
    raise DatasheetError(f"{build}: no finished sign-off run of {CONFIG} (no {CONFIG}/report.json)")


def read_limits(path):
    """Corners and rows of a limits file."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = data.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    typical = next((corner["name"] for corner in data["corner"] if corner.get("process") == "tt"), corners[0])
    for row in rows:
        if "name" not in row or "figure" not in row or ("min" not in row and "max" not in row):
            raise DatasheetError(f"{path}: a row without a name, a figure or a bound")
        # a row with samples holds at typical alone unless it names its corners
        row.setdefault("corners", [typical] if row.get("samples") else corners)
    return corners, rows


def read_values(path):
    """Figures of a run's values.csv, as row name to a list of (where, value, unit)."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: not a values table (row, where, value, unit)")
            for line_number, line in enumerate(reader, 2):
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{line_number}: value is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{line_number}: value is not finite")
                values.setdefault(line["row"], []).append((line["where"], value, line["unit"]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return values


def read_report(path):
    try:
        report = json.loads(pathlib.Path(path).read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        return report["verdict"], report.get("figures", {}), items
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None


def read_pending(path):
    """Keys of the open items, with - read as _ so that own keys can name a row."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    keys = set()
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            keys.add(line.split()[0].replace("-", "_"))
    return keys


# WORST FIGURE AND MARGIN

def margin(value, low=None, high=None):
    """Distance from a figure to its nearest bound, positive inside the limits."""
    if low is None and high is None:
        raise ValueError("a row needs a min or a max")
    distances = []
    if low is not None:
        distances.append(value - low)
    if high is not None:
        distances.append(high - value)
    return min(distances)


def worst(values, low=None, high=None):
    """The (where, value) pair with the least margin; the first one on a tie."""
    if not values:
        raise ValueError("no values")
    return min(values, key=lambda pair: margin(pair[1], low, high))


def number(value, digits=4):
    """A figure to a few significant digits, rounded as its decimal text reads."""
    if value == 0:
        return "0"
    if float(value).is_integer() and abs(value) >= 10 ** digits:
        return str(int(value))       # counts stay whole
    exact = Decimal(repr(float(value)))
    step = Decimal(1).scaleb(exact.adjusted() - digits + 1)
    return format(exact.quantize(step, rounding=ROUND_HALF_UP).normalize(), "f")


def signed(value, digits=4):
    text = number(value, digits)
    return text if text.startswith("-") or text == "0" else "+" + text


# WHAT EACH RUN SIMULATED

def instantiated(text):
    """Subcircuit names of the X lines of a deck, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    names = set()
    for line in joined.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            positional = [field for field in fields[1:] if "=" not in field]
            if positional:
                names.add(positional[-1].lower())
    return names


def netlist_source(folder):
    """Schematic, schematic with the drawn comparator in position 15, or the drawn one alone."""
    folder = pathlib.Path(folder)
    cells = folder / "cells.spice"
    decks = sorted(folder.glob("*.sp"))
    if not cells.is_file() or not decks:
        raise DatasheetError(f"{folder}: no deck or cells.spice to tell schematic from layout")
    try:
        edge_drawn = extracted(cells)
    except SpiceError:
        edge_drawn = False
    used = set()
    for deck in decks:
        used |= instantiated(deck.read_text(errors="replace"))
    if not edge_drawn:
        return SCHEMATIC
    if "flash" in used:
        return ARRAY_EDGE
    if "comparator_edge" in used:
        return EDGE_ALONE
    return SCHEMATIC


def run_folders(bench_folder, where):
    """Run folders of one value: 'tt sample 3' is tt_sample_3, a statistic spans its samples."""
    key = where.split(",")[0].strip().replace("=", "_").replace(" ", "_")
    exact = bench_folder / key
    if exact.is_dir():
        return [exact]
    return sorted(path for path in bench_folder.glob(f"{key}_sample_*") if path.is_dir())


def location(where):
    """The part of a where that is not the corner: 'threshold=7' of 'tt threshold=7, sigma of 30'."""
    head = where.split(",")[0].split()
    return " ".join(head[1:]) or head[0]


def row_source(spec_folder, bench, values, worst_where):
    """Source of a row's figures; other sources are named with the values they hold for."""
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    sources = {}
    for where, _, _ in values:
        folders = run_folders(spec_folder / bench, where)
        if not folders:
            raise DatasheetError(f"{bench}: no run folder for '{where}' under {spec_folder / bench}")
        found = {netlist_source(folder) for folder in folders}
        if len(found) > 1:
            raise DatasheetError(f"{bench}: the samples of '{where}' ran on different netlists")
        sources[where] = found.pop()
    primary = sources[worst_where]
    others = {}
    for where, source in sources.items():
        if source != primary:
            others.setdefault(source, []).append(location(where))
    text = primary
    for source, places in others.items():
        text += f" ({source} at {', '.join(dict.fromkeys(places))})"
    return text


# RESULTS OF THE SPECIFICATION'S ROWS

def results(signoff, limits, pending_keys, config=CONFIG):
    """One entry for each row of the limits file, from the run's values and report."""
    corners, rows = read_limits(limits)
    run = pathlib.Path(signoff) / config
    values = read_values(run / "spec" / "values.csv")
    verdict, reported, items = read_report(run / "report.json")
    entries = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        low, high = row.get("min"), row.get("max")
        stretch = bool(row.get("stretch"))
        listed = (f"{config}:spec:{name}" in pending_keys or name in pending_keys
                  or "pending" in items.get(name, {}))
        entry = {
            "name": name, "low": low, "high": high, "unit": row.get("unit", ""),
            "stretch": stretch, "corners": row["corners"], "about": row.get("about", ""),
            "figure": None, "margin": None, "where": "", "source": FIXED_SOURCES.get(bench, ""),
        }
        found = values.get(name, [])
        if not found:
            if name not in items and not stretch:
                raise DatasheetError(f"row {name} is missing from the run")
            if not listed:
                raise DatasheetError(f"row {name} has no figure in the run and is not listed as pending")
            entry["status"] = "open"
            entries.append(entry)
            continue

        units = {unit for _, _, unit in found}
        if units != {entry["unit"]}:
            raise DatasheetError(f"row {name}: the run gives {sorted(units)}, the limits {entry['unit']}")
        statistic = row.get("statistic")
        if statistic and not all(statistic in where for where, _, _ in found):
            raise DatasheetError(f"row {name}: the run's values are not all its {statistic}")
        where, value = worst([(where, value) for where, value, _ in found], low, high)
        if f"spec.{name}" in reported and not math.isclose(value, reported[f"spec.{name}"],
                                                          rel_tol=1e-6, abs_tol=1e-12):
            raise DatasheetError(f"row {name}: worst {value} differs from the report's "
                                 f"{reported[f'spec.{name}']}")
        met = margin(value, low, high) >= 0
        if name in items and items[name].get("status") in ("pass", "fail") \
                and met != (items[name]["status"] == "pass"):
            raise DatasheetError(f"row {name}: {value} judged {'met' if met else 'missed'}, "
                                 f"the report says {items[name]['status']}")
        source = row_source(run / "spec", bench, found, where)
        if row.get("cell") == "comparator_edge" and source == ARRAY_EDGE:
            source = EDGE_IN_ARRAY
        judged = {where.split()[0] for where, _, _ in found}
        entry.update(figure=value, margin=margin(value, low, high), where=where, source=source,
                     corners=[corner for corner in corners if corner in judged] or sorted(judged),
                     status="met" if met else ("open" if listed else "missed"))
        entries.append(entry)
    return verdict, entries


def escape(text):
    """Inline RST that reads as plain text."""
    text = re.sub(r"([\\|*`])", r"\\\1", str(text))
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def limit_text(entry):
    parts = []
    if entry["low"] is not None:
        parts.append(f"min {number(entry['low'])}")
    if entry["high"] is not None:
        parts.append(f"max {number(entry['high'])}")
    return " ".join(parts) + f" {entry['unit']}"


def results_rst(verdict, entries, run):
    """The generated include: run and figure substitutions, the table, the rows' conditions."""
    if not run.strip() or "\n" in run:
        raise DatasheetError("the run's name must be one non-empty line")
    lines = [f".. Generated by `make datasheet` from the sign-off run \"{run}\". Do not edit.",
             "", f".. |run| replace:: {escape(run)}"]
    for entry in entries:
        figure = "not measured" if entry["figure"] is None else f"{number(entry['figure'])} {entry['unit']}"
        lines.append(f".. |{entry['name']}| replace:: {figure}")
    lines += ["", ".. list-table::", "   :header-rows: 1", "   :widths: 14 11 10 9 16 12 16 6 10", ""]
    header = ("Row", "Limit", "Figure, worst", "Margin", "Worst at", "Corners", "From", "Status", "Run")
    lines.append("   * - " + header[0])
    lines += [f"     - {title}" for title in header[1:]]
    for entry in entries:
        stretch = " (stretch)" if entry["stretch"] else ""
        if entry["figure"] is None:
            figure, spare = "not measured", ""
        else:
            figure = f"{number(entry['figure'])} {entry['unit']}"
            spare = f"{signed(entry['margin'])} {entry['unit']}"
        cells = (escape(entry["name"]), limit_text(entry), figure, spare, escape(entry["where"]),
                 ", ".join(entry["corners"]), entry["source"], entry["status"] + stretch, escape(run))
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    lines += ["", f"The verdict of the run is SIGNOFF {verdict}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 20 80", "",
              "   * - Row", "     - Measured as"]
    for entry in entries:
        lines += [f"   * - {escape(entry['name'])}", f"     - {escape(entry['about'])}"]
    return "\n".join(lines) + "\n"


# LINEARITY AFTER TRIM

def sample_thresholds(folder):
    """Fifteen thresholds at the corner, in volts: (K - 8) LSB plus the printed error."""
    found = figures(folder)
    levels = []
    for k in range(1, TRANSITIONS + 1):
        try:
            levels.append((k - 8 + found[f"error_lsb_{k}"]) * LSB)
        except KeyError as missing:
            raise DatasheetError(f"{folder}: no {missing.args[0]}") from None
    return levels


def linearity_samples(spec_folder, corner):
    """DNL and INL of every sample at a corner, checked against the figures the run printed."""
    folders = sorted(pathlib.Path(spec_folder, "linearity").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise DatasheetError(f"no linearity runs at {corner} under {spec_folder}")
    samples = []
    for folder in folders:
        result = terminal_linearity(sample_thresholds(folder))
        printed = figures(folder)
        for name, key in (("dnl_lsb", "dnl_max"), ("inl_lsb", "inl_max")):
            if name not in printed or not math.isclose(result[key], printed[name], abs_tol=1e-4):
                raise DatasheetError(f"{folder}: {key} {result[key]:.5f} does not match the printed {name}")
        samples.append((int(folder.name.rsplit("_", 1)[1]), result))
    return samples


# MODEL SPECTRUM

def read_codes(path):
    codes = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            code = int(line)
        except ValueError:
            raise DatasheetError(f"{path}:{line_number}: not a code") from None
        if not 0 <= code < CODES:
            raise DatasheetError(f"{path}:{line_number}: code {code} out of range")
        codes.append(code)
    if len(codes) != SINE_SAMPLES:
        raise DatasheetError(f"{path}: {len(codes)} codes, need {SINE_SAMPLES}")
    return codes


def spectrum_dbfs(codes):
    """Bin frequencies in MHz and amplitudes in dBFS, DC left out; 0 dBFS is a full-scale sine."""
    samples = numpy.asarray(codes, dtype=float)
    count = len(samples)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(samples - samples.mean())) / count
    amplitude[-1] /= 2   # the Nyquist bin has no mirror
    bins = numpy.arange(1, len(amplitude))
    dbfs = 20 * numpy.log10(numpy.maximum(amplitude[1:], 1e-9) / FULL_SCALE_CODES)
    return bins * CLOCK_MHZ / count, dbfs


def model_spectrum(spec_folder, corner="tt"):
    folder = pathlib.Path(spec_folder, "model_sndr", corner)
    codes = read_codes(folder / "sine_codes.txt")
    printed = figures(folder)
    if "sndr_db" not in printed:
        raise DatasheetError(f"{folder}: no sndr_db printed")
    frequency, dbfs = spectrum_dbfs(codes)
    if int(dbfs.argmax()) + 1 != SINE_BIN:
        raise DatasheetError(f"{folder}: the largest tone is not in bin {SINE_BIN}")
    return frequency, dbfs, printed["sndr_db"]


# CONVERTER RAMP

def ramp_window(config_file):
    """First clk edge and sample count of the conversion ramp, from its post command."""
    try:
        config = tomllib.loads(pathlib.Path(config_file).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config_file}: {error}") from None
    for bench in config.get("bench", []):
        if bench.get("name") == "conversion":
            first = re.search(r"--first\s+(\d+)", bench.get("post", ""))
            count = re.search(r"--count\s+(\d+)", bench.get("post", ""))
            if first and count:
                return int(first.group(1)), int(count.group(1))
    raise DatasheetError(f"{config_file}: no conversion testbench with --first and --count")


def converter_transfer(spec_folder, first, count, expected_error):
    rows = read_columns(pathlib.Path(spec_folder, "conversion", "tt", "conversion.txt"), 7)
    inputs, codes = converter_ramp(rows, first, count)
    error = ramp_faults(inputs, codes)["code_error_max"]
    if error != expected_error:
        raise DatasheetError(f"conversion at tt: code error {error} here, {expected_error} in the run")
    return inputs, codes


# PLOTS

def new_figure(height, columns=1, rows=1, **options):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, columns, figsize=(WIDTH_INCHES, height), dpi=DPI, **options)


def save(figure, run, path):
    import matplotlib.pyplot as plt

    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=7, color="grey")
    # no Software stamp, so that the same run gives the same file
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def plot_linearity(by_corner, bounds, run, path):
    figure, axes = new_figure(4.8, columns=len(by_corner), rows=2, sharex="row", sharey="row")
    for column, (corner, samples) in enumerate(by_corner.items()):
        top, bottom = axes[0][column], axes[1][column]
        for sample, result in samples:
            top.plot(range(1, TRANSITIONS), result["dnl"], marker="o", markersize=3, label=f"sample {sample}")
            bottom.plot(range(1, TRANSITIONS + 1), result["inl"], marker="o", markersize=3)
        for axis, bound in ((top, bounds["dnl"]), (bottom, bounds["inl"])):
            axis.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
            axis.axhline(-bound, color="grey", linestyle="--", linewidth=0.8)
            axis.grid(True, linewidth=0.3)
        top.set_title(corner)
        top.set_xlabel("code")
        bottom.set_xlabel("transition")
    axes[0][0].set_ylabel("DNL (LSB)")
    axes[1][0].set_ylabel("INL (LSB)")
    axes[0][0].legend(fontsize=7)
    save(figure, run, path)


def plot_spectrum(frequency, dbfs, sndr_db, run, path):
    figure, axis = new_figure(3.8)
    axis.plot(frequency, dbfs, linewidth=0.6, label=f"model at tt, SNDR {number(sndr_db)} dB")
    axis.set_xlim(0, CLOCK_MHZ / 2)
    axis.set_ylim(min(-100, float(dbfs.min()) - 5), 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("amplitude (dBFS)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower left")
    save(figure, run, path)


def plot_transfer(inputs, codes, source, run, path):
    figure, axis = new_figure(4.2)
    millivolts = [vin * 1e3 for vin in inputs]
    axis.step(millivolts, codes, where="mid", label=f"{source}, tt, every trim code at 8")
    axis.step(millivolts, [ideal_code(vin) for vin in inputs], where="mid", linestyle="--", label="ideal")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("output code")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left")
    save(figure, run, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet table and curves from a sign-off run")
    parser.add_argument("build", type=pathlib.Path, help="build folder of the run, or its signoff folder")
    parser.add_argument("--run", required=True, help="name of the run, written into the table and onto every curve")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    parser.add_argument("--project", type=pathlib.Path, default=pathlib.Path("."))
    args = parser.parse_args(argv)
    try:
        signoff = signoff_folder(args.build)
        spec_folder = signoff / CONFIG / "spec"
        verdict, entries = results(signoff, args.project / "signoff" / f"{CONFIG}.limits.toml",
                                   read_pending(args.project / "signoff" / "pending"))
        table = results_rst(verdict, entries, args.run)
        values = read_values(spec_folder / "values.csv")
        typical = {row: [value for where, value, _ in values.get(row, []) if where == "tt"]
                   for row in ("sndr", "function_typical")}

        by_corner = {corner: linearity_samples(spec_folder, corner) for corner in LINEARITY_CORNERS}
        bounds = {entry["name"]: entry["high"] for entry in entries}

        frequency, dbfs, sndr_db = model_spectrum(spec_folder)
        if typical["sndr"] and not math.isclose(typical["sndr"][0], sndr_db, abs_tol=0.01):
            raise DatasheetError(f"model_sndr at tt printed {sndr_db} dB, the run's sndr is {typical['sndr'][0]} dB")

        if not typical["function_typical"]:
            raise DatasheetError("function_typical has no figure at tt")
        first, count = ramp_window(args.project / "signoff" / f"{CONFIG}.toml")
        inputs, codes = converter_transfer(spec_folder, first, count, typical["function_typical"][0])
        source = netlist_source(spec_folder / "conversion" / "tt")
    except (DatasheetError, ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Every input is read before anything is written, so a failed run leaves the old set whole
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / OUTPUTS[0]).write_text(table)
    plot_linearity(by_corner, bounds, args.run, args.out / OUTPUTS[1])
    plot_spectrum(frequency, dbfs, sndr_db, args.run, args.out / OUTPUTS[2])
    plot_transfer(inputs, codes, source, args.run, args.out / OUTPUTS[3])
    for name in OUTPUTS:
        print(args.out / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
