"""Untrimmed threshold of comparator_edge alone at mid-code, on the bias and clock_gen schematics."""

import sys

from kumlet.array import Core, core_deck
from kumlet.linearity import LSB
from kumlet.search import SearchError, bisect
from kumlet.spice import SpiceError, signoff_environment, simulator_init
from kumlet.testbench import MID_CODE, PROJECT, corner_conditions, cpu_seconds, far_from, figure, session_figures

RESOLUTION = 0.5e-3
DECIDED_BEYOND = 10e-3   # a window this far from the threshold that took no decision voids the search
FIXTURES = ("bias", "clock_gen")


def edge_deck(header, netlist):
    """The one-comparator core, with the fixtures' schematics after the cells that signoff hands over."""
    deck = core_deck(header, netlist, PROJECT, single=("comparator_edge", "", False))
    lines = deck.text.splitlines()
    at = lines.index(f".include {netlist}") + 1
    lines[at:at] = [f".include {PROJECT / 'cells' / f'{name}.spice'}" for name in FIXTURES]
    deck.text = "\n".join(lines) + "\n"
    return deck


def main():
    header, netlist, folder = signoff_environment()
    simulator_init(folder)
    _, vdd = corner_conditions()
    core = Core(edge_deck(header, netlist), folder, "edge_threshold", vdd)
    try:
        level = bisect(core.probe, [MID_CODE] * 15, [7 * LSB], LSB, RESOLUTION)[0]
    finally:
        core.close()
    session_figures([core], far_from(core.undecided, lambda event: [level]))
    missed = [event.level for event in core.undecided if abs(event.level - level) > DECIDED_BEYOND]
    if missed:
        raise SpiceError(f"no decision within the window at {', '.join(f'{value * 1e3:+.1f}' for value in missed)} mV, "
                         f"so the threshold of {level * 1e3:.1f} mV is not a decision level")
    figure("error_lsb", (level - 7 * LSB) / LSB)
    figure("cpu_s", cpu_seconds())
    figure("threshold_mv", level * 1e3)


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, SearchError, ValueError) as error:
        print(f"edge_threshold failed: {error}", file=sys.stderr)
        sys.exit(1)
