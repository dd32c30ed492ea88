"""Icarus runs of the encoder's reset testbench and of its self-checking testbench around the model."""

import os
import pathlib
import re
import resource
import subprocess
import sys

PROJECT = pathlib.Path(__file__).resolve().parents[1]

# Testbench, its sources and the figures it must print
BENCHES = {
    "encoder_reset": (["benches/encoder_reset.sv", "rtl/encoder.sv"],
                      ["unknown_outputs"]),
    "encoder_bench": (["benches/encoder_bench.sv", "rtl/kumlet_model.sv", "rtl/encoder.sv"],
                      ["mismatches", "samples_checked"]),
}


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


def run(name):
    sources, names = BENCHES[name]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or PROJECT / "build" / "logic" / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)

    # COMPILE AND RUN
    # The testbenches open their parameter files by paths from the project's root
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", name, "-o", str(image), *sources],
                              cwd=PROJECT, capture_output=True, text=True)
    sys.stderr.write(compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed with exit code {compiled.returncode}")
    simulated = subprocess.run(["vvp", "-n", str(image)], cwd=PROJECT, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(simulated.stdout + simulated.stderr)
    sys.stdout.write(simulated.stdout)
    sys.stderr.write(simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp failed with exit code {simulated.returncode}")
    figures(simulated.stdout, names)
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
