"""The real-number model of the converter: its parameters, checked and written as SystemVerilog, and its runs in Icarus."""

import math
import numbers
import pathlib
import subprocess
import sys

from kumlet.spectrum import CYCLES, FULL_SCALE, SAMPLES, coherent_sine, sndr_db
from kumlet.transitions import CODES, transition_level

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("benches/model_run.sv", "rtl/kumlet_model.sv", "rtl/encoder.sv")
PARAMETERS = "kumlet_model_parameters.svh"   # included by the model from its include path
INPUTS = "inputs.txt"
OUTPUT = "codes.txt"
EXECUTABLE = "model_run.vvp"
COMPARATORS = 15
LSB = 0.05
SCALARS = ("window", "full_scale")
LISTS = ("threshold", "memory_low", "memory_high")


class ModelError(RuntimeError):
    pass


def ideal_thresholds():
    return [(k - 8) * LSB for k in range(1, COMPARATORS + 1)]


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not a finite number")
    return number


# PARAMETER FILE
def per_comparator(values, name):
    """Fifteen finite numbers; one number stands for every comparator."""
    if isinstance(values, (int, float)) and not isinstance(values, bool):
        values = [values] * COMPARATORS
    try:
        numbers = [_finite(value, name) for value in values]
    except TypeError:
        raise ValueError(f"{name} is not a number or a list of numbers") from None
    if len(numbers) != COMPARATORS:
        raise ValueError(f"need {COMPARATORS} values of {name}, got {len(numbers)}")
    return numbers


def write_parameters(path, thresholds, window, memory_low, memory_high, seed, full_scale=FULL_SCALE):
    """The model's include file: its parameters as SystemVerilog, in volts except the seed.

    memory_low[k] and memory_high[k] are the shifts of threshold k + 1 after a cycle
    at the low and at the high end of the range. Every value is checked here, because
    the model takes the file as it stands.
    """
    levels = [_finite(value, "threshold") for value in thresholds]
    if len(levels) != COMPARATORS:
        raise ValueError(f"need {COMPARATORS} thresholds, got {len(levels)}")
    low = per_comparator(memory_low, "memory_low")
    high = per_comparator(memory_high, "memory_high")
    window = _finite(window, "window")
    full_scale = _finite(full_scale, "full_scale")
    if window < 0:
        raise ValueError("window is negative")
    if not all(-full_scale < level < full_scale for level in levels):
        raise ValueError("a threshold is not inside the full scale")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed {seed!r} is not an integer")
    if not -2**31 <= seed < 2**31:
        raise ValueError(f"seed {seed} does not fit in 32 bits")

    # repr gives the shortest text that reads back as the same double
    def array(name, values, about):
        items = [f"    {value!r}{',' if k < COMPARATORS else ''}  // {k}" for k, value in enumerate(values, 1)]
        return [f"real {name} [1:{COMPARATORS}] = '{{  // {about}", *items, "};"]

    lines = [
        "// Parameters of the converter model, written by kumlet/model.py; volts except the seed",
        f"localparam real FULL_SCALE = {full_scale!r};",
        f"localparam real WINDOW = {window!r};",
        f"localparam int SEED = {int(seed)};",
        *array("threshold", levels, "after trim"),
        *array("memory_low", low, "shift after a cycle at -FULL_SCALE"),
        *array("memory_high", high, "shift after a cycle at +FULL_SCALE"),
    ]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters of a hand-written parameter file, one "name value" line each, as keyword
    arguments of write_parameters."""
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected a name and a number")
        name, text = fields
        if name in found:
            raise ValueError(f"{path}:{number}: {name} given twice")
        found[name] = text

    names = [f"{name}_{k}" for name in LISTS for k in range(1, COMPARATORS + 1)] + list(SCALARS) + ["seed"]
    for name in names:
        if name not in found:
            raise ValueError(f"{path}: {name} is missing")
    unknown = sorted(set(found) - set(names))
    if unknown:
        raise ValueError(f"{path}: unknown name {unknown[0]}")

    result = {}
    for name in LISTS:
        key = "thresholds" if name == "threshold" else name
        result[key] = [_finite(found[f"{name}_{k}"], f"{name}_{k}") for k in range(1, COMPARATORS + 1)]
    for name in SCALARS:
        result[name] = _finite(found[name], name)
    try:
        result["seed"] = int(found["seed"])
    except ValueError:
        raise ValueError(f"{path}: seed {found['seed']} is not an integer") from None
    return result


# SIMULATION
def run(folder, inputs):
    """Code of each input sample, from the model compiled with Icarus into `folder`.

    The folder must hold the model's include file, kumlet_model_parameters.svh.
    """
    folder = pathlib.Path(folder)
    levels = [_finite(value, "input sample") for value in inputs]
    if not levels:
        raise ValueError("no input samples")
    if not (folder / PARAMETERS).is_file():
        raise ModelError(f"{folder / PARAMETERS}: no parameters")

    (folder / INPUTS).write_text("".join(f"{level!r}\n" for level in levels))
    output = folder / OUTPUT
    output.unlink(missing_ok=True)
    sources = [str(ROOT / source) for source in SOURCES]
    _call(["iverilog", "-g2012", "-I", str(folder.resolve()), "-o", EXECUTABLE] + sources, folder)
    _call(["vvp", "-n", EXECUTABLE, f"+inputs={INPUTS}", f"+codes={OUTPUT}"], folder)

    if not output.is_file():
        raise ModelError(f"{output}: the model wrote no codes")
    codes = []
    for number, line in enumerate(output.read_text().splitlines(), 1):
        try:
            code = int(line)
        except ValueError:
            raise ModelError(f"{output}:{number}: not a code: {line!r}") from None
        if not 0 <= code < CODES:
            raise ModelError(f"{output}:{number}: code {code} out of range")
        codes.append(code)
    if len(codes) != len(levels):
        raise ModelError(f"{output}: {len(codes)} codes for {len(levels)} samples")
    return codes


def _call(command, folder):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"{command[0]}: {error}") from None
    if result.returncode != 0:
        raise ModelError(f"{command[0]} exited with {result.returncode}: "
                         f"{(result.stdout + result.stderr).strip()}")


# MEASUREMENTS
def sine_sndr(folder, samples=SAMPLES, cycles=CYCLES, amplitude=FULL_SCALE, phase=None):
    """SNDR in dB of the model on a coherent sine, and the codes."""
    codes = run(folder, coherent_sine(samples, cycles, amplitude, phase))
    return sndr_db(codes, cycles), codes


def ramp_transitions(folder, windows):
    """Transition level of the model in each ramp window, given as (code, inputs).

    All windows go through one run. Each is led in by the sample one step below
    its first, as on a whole ramp, so that the kickback memory of its first sample
    comes from a neighbour and not from the window before.
    """
    windows = [(code, [_finite(value, "ramp input") for value in inputs]) for code, inputs in windows]
    if not windows:
        raise ValueError("no ramp windows")
    sequence = []
    for code, inputs in windows:
        if len(inputs) < 2:
            raise ValueError(f"ramp window of code {code} has fewer than two samples")
        sequence += [2 * inputs[0] - inputs[1]] + inputs
    codes = run(folder, sequence)

    levels = []
    start = 0
    for code, inputs in windows:
        start += 1
        levels.append(transition_level(inputs, codes[start:start + len(inputs)], code))
        start += len(inputs)
    return levels


# INCLUDE FILE FROM A PARAMETER FILE
def main(argv=None):
    """python3 -m kumlet.model PARAMETER_FILE FOLDER writes the model's include file into the folder."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m kumlet.model PARAMETER_FILE FOLDER", file=sys.stderr)
        return 2
    source, folder = pathlib.Path(argv[0]), pathlib.Path(argv[1])
    try:
        parameters = read_parameters(source)
        folder.mkdir(parents=True, exist_ok=True)
        write_parameters(folder / PARAMETERS, **parameters)
    except (OSError, ValueError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
