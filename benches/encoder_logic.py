"""Icarus runs of the encoder's reset testbench and of its self-checking testbench around the model.

The self-checking testbench runs once for each of the model's parameter sets in tests/cases,
each with the stimulus of its name, and its figures are the sums over the runs.
"""

import os
import pathlib
import re
import resource
import subprocess
import sys

from kumlet import model

PROJECT = pathlib.Path(__file__).resolve().parents[1]

# Testbench, its sources and the figures it must print
BENCHES = {
    "encoder_reset": (["benches/encoder_reset.sv", "rtl/encoder.sv"],
                      ["unknown_outputs"]),
    "encoder_bench": (["benches/encoder_bench.sv", "rtl/kumlet_model.sv", "rtl/encoder.sv"],
                      ["bubbles_checked", "mismatches", "samples_checked"]),
}
# The model's parameter sets of a testbench, tests/cases/encoder_NAME.params, and their stimuli
MODEL_SETS = {"encoder_bench": ("nominal", "metastable", "bubbles")}


class BenchError(Exception):
    pass


def figures(output, names):
    """Each named figure printed exactly once as a whole number."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            if not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"{match.group(1)} is not a count: {match.group(2)}")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    return found


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate(name, sources, names, folder, echo=True, include=None, plusargs=()):
    """Compile a testbench into the folder, run it, and return its figures; what it prints goes to
    its log in the folder, and with echo to stdout and stderr too."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    includes = ["-I", str(include)] if include is not None else []

    # COMPILE AND RUN
    # The testbenches open their files by paths from the project's root
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *includes, "-s", name,
                               "-o", str(image), *sources], cwd=PROJECT, capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")
    simulated = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=PROJECT, capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(simulated.stdout + simulated.stderr)
    if echo:
        sys.stdout.write(simulated.stdout)
        sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}; see {log}")
    return figures(simulated.stdout, names)


def run(name):
    sources, names = BENCHES[name]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "logic" / name).resolve()
    if name not in MODEL_SETS:
        simulate(name, sources, names, folder)
    else:
        # Each run's figures stay in its log, so that the sums alone are figures
        totals = dict.fromkeys(names, 0)
        for stimulus in MODEL_SETS[name]:
            run_folder = folder / stimulus
            run_folder.mkdir(parents=True, exist_ok=True)
            parameter_file = PROJECT / "tests" / "cases" / f"encoder_{stimulus}.params"
            try:
                model.write_parameters(run_folder / model.PARAMETERS, **model.read_parameters(parameter_file))
            except ValueError as error:
                raise BenchError(str(error)) from None
            found = simulate(name, sources, names, run_folder, echo=False, include=run_folder,
                             plusargs=[f"+stimulus={stimulus}"])
            print(f"# {stimulus}: " + ", ".join(f"{key} {value}" for key, value in found.items()), file=sys.stderr)
            for key in names:
                totals[key] += found[key]
        for key, value in totals.items():
            print(f"{key} = {value}", flush=True)
    print(f"cpu_s = {cpu_seconds():.3f}", flush=True)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m benches.encoder_logic {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        run(sys.argv[1])
    except (BenchError, OSError) as error:
        print(f"{sys.argv[1]} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
