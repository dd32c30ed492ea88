"""Tables of the crossed-corner runs, from the run folders that `signoff sim` leaves."""

import argparse
import pathlib
import re
import sys

LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
LOGS = ("command.log", "run.log", "post.log")

# FIGURES SHOWN FOR EACH TESTBENCH
FIGURES = {
    "startup": ("settle_us", "tail_final_ua", "vcas_final_mv"),
    "clock_phases": ("pre_rise_ns", "gap_fall_ps", "capture_gap_ps", "pre_slope_ps"),
    "decision": ("time_ns", "tail_headroom_mv", "threshold_mv"),
    "offset": ("error_lsb",),
    "trim": ("span_lsb", "step_lsb", "step_bow"),
}


def figures(folder):
    """Every `name = number` line of a run's logs; a later value of a name wins."""
    found = {}
    for name in LOGS:
        path = pathlib.Path(folder) / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def table(bench, runs):
    """An RST list-table of one testbench, a row for each run folder."""
    names = FIGURES[bench]
    lines = [f".. list-table:: {bench}", "   :header-rows: 1", "", "   * - run"]
    lines += [f"     - {name}" for name in names]
    for run in runs:
        values = figures(run)
        lines.append(f"   * - {run.name}")
        lines += [f"     - {values[name]:.4g}" if name in values else "     - no value" for name in names]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the crossed-corner runs")
    parser.add_argument("build", type=pathlib.Path, help="build/signoff folder of the runs")
    args = parser.parse_args(argv)
    out = []
    for bench in FIGURES:
        root = args.build / f"kumlet-crossings.sim.{bench}" / "spec" / bench
        runs = sorted(path for path in root.glob("*") if path.is_dir()) if root.is_dir() else []
        if not runs:
            print(f"crossings: no runs of {bench} under {root}", file=sys.stderr)
            return 1
        out.append(table(bench, runs))
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
