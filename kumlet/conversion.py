"""Code errors and faults of a converter ramp."""

import math

from kumlet.linearity import LSB

CODES = 16


def ideal_code(vin):
    """Number of ideal transitions, (k - 8) x LSB for k = 1 to 15, below vin."""
    return sum(1 for k in range(1, CODES) if vin > (k - 8) * LSB)


def ramp_faults(inputs, codes):
    """Errors of a rising ramp against the ideal quantizer.

    Returns the largest code error, the missing codes, the reversals (a code
    below the one before it) and the first and last input of each code.
    """
    inputs = [float(value) for value in inputs]
    codes = [int(value) for value in codes]
    if not inputs or len(inputs) != len(codes):
        raise ValueError("inputs and codes must be non-empty and of equal length")
    if not all(math.isfinite(value) for value in inputs):
        raise ValueError("input is not a finite number")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ValueError("ramp inputs must rise")
    if any(code < 0 or code >= CODES for code in codes):
        raise ValueError("code out of range")

    errors = [abs(code - ideal_code(vin)) for vin, code in zip(inputs, codes)]
    seen = {}
    for vin, code in zip(inputs, codes):
        first, _ = seen.get(code, (vin, vin))
        seen[code] = (first, vin)
    missing = [code for code in range(CODES) if code not in seen]
    reversals = sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier)
    return {
        "code_error_max": max(errors),
        "missing": missing,
        "reversals": reversals,
        "code_faults": len(missing) + reversals,
        "span": seen,
    }


def read_columns(path, vectors):
    """Rows of (time, value of each vector) from a wrdata file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row") from None
            if len(values) != 2 * vectors:
                raise ValueError(f"{path}:{number}: expected {2 * vectors} columns")
            rows.append([values[0]] + values[1::2])
    if not rows:
        raise ValueError(f"{path}: no data")
    return rows


def value_at(rows, column, time):
    """Linear interpolation of one column at a time inside the waveform."""
    if time < rows[0][0] or time > rows[-1][0]:
        raise ValueError(f"time {time} outside the waveform")
    low, high = 0, len(rows) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if rows[middle][0] <= time:
            low = middle
        else:
            high = middle
    t0, t1 = rows[low][0], rows[high][0]
    v0, v1 = rows[low][column], rows[high][column]
    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def rising_edges(rows, column, level):
    """Times at which a column rises through a level."""
    edges = []
    for previous, row in zip(rows, rows[1:]):
        if previous[column] < level <= row[column]:
            t0, t1 = previous[0], row[0]
            v0, v1 = previous[column], row[column]
            edges.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return edges


# Waveform columns written by the conversion testbench
CLK, VIN, DOUT, VDDD = 1, 2, (3, 4, 5, 6), 7
SAMPLE_DELAY = 1e-9   # sampling instant after the clk edge, mid-integration
LATENCY = 2           # clk edges from the sampling edge to a readable dout
READ_DELAY = 1e-9


def converter_ramp(rows, first, count):
    """Input at each sampling instant and the code that the encoder gave for it."""
    edges = rising_edges(rows, CLK, value_at(rows, VDDD, rows[-1][0]) / 2)
    if len(edges) < first + count + LATENCY:
        raise ValueError(f"{len(edges)} clock edges, need {first + count + LATENCY}")
    inputs, codes = [], []
    for sample in range(first, first + count):
        inputs.append(value_at(rows, VIN, edges[sample] + SAMPLE_DELAY))
        read = edges[sample + LATENCY] + READ_DELAY
        half = value_at(rows, VDDD, read) / 2
        bits = [value_at(rows, column, read) > half for column in DOUT]
        codes.append(sum(1 << bit for bit, high in enumerate(bits) if high))
    return inputs, codes


def main(argv=None):
    import argparse
    import os

    parser = argparse.ArgumentParser(description="figures of the converter ramp")
    parser.add_argument("--first", type=int, required=True, help="clk edge of the first ramp sample")
    parser.add_argument("--count", type=int, required=True, help="ramp samples")
    parser.add_argument("--file", default="conversion.txt")
    parser.add_argument("--plot", help="PNG of output code against input")
    args = parser.parse_args(argv)
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    rows = read_columns(path, 7)
    inputs, codes = converter_ramp(rows, args.first, args.count)
    result = ramp_faults(inputs, codes)
    for code in range(CODES):
        if code in result["span"]:
            first, last = result["span"][code]
            print(f"code{code}_first_mv = {first * 1e3:.2f}")
            print(f"code{code}_last_mv = {last * 1e3:.2f}")
    print(f"missing_codes = {len(result['missing'])}")
    print(f"reversals = {result['reversals']}")
    print(f"code_error_max = {result['code_error_max']}")
    print(f"code_faults = {result['code_faults']}")
    if args.plot:
        plot_ramp(inputs, codes, args.plot)


def plot_ramp(inputs, codes, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=80)
    axes.step([vin * 1e3 for vin in inputs], codes, where="mid", label="transistors, tt")
    axes.step([vin * 1e3 for vin in inputs], [ideal_code(vin) for vin in inputs], where="mid",
              linestyle="--", label="ideal")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("output code")
    axes.grid(True)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    main()
