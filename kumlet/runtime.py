"""CPU seconds of a deck's ngspice run, from the line that `rusage totalcputime` prints."""

import os
import pathlib
import re
import sys

LINE = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)\s*$")


def cpu_seconds(log):
    """Last total CPU time that ngspice printed in a run log."""
    found = None
    for line in pathlib.Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found = float(match.group(1))
    if found is None:
        raise ValueError(f"{log}: no CPU time line")
    return found


def main():
    try:
        seconds = cpu_seconds(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log")
    except (OSError, ValueError) as error:
        print(f"runtime: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
