"""What the command testbenches in benches/ share: search settings, corner conditions and figures.

Each testbench is run by the sign-off command once per corner and sample, with the
corner's header and the listed cells, and prints its figures as name = value.
"""

import os
import pathlib
import re
import resource
import sys
import time

from kumlet.linearity import LSB
from kumlet.model import ModelError
from kumlet.search import SearchError
from kumlet.spice import SpiceError, signoff_environment, simulator_init

PROJECT = pathlib.Path(__file__).resolve().parents[1]
MID_CODE = 8
EXPECTED_STEP = 0.19 * LSB
RESOLUTION = 0.025 * LSB
DECISION_RESOLUTION = 0.002 * LSB
# A window this far from its threshold must decide. Nearer ones may stay metastable: on an
# earlier sizing, a +7 LSB decision 2.6 mV from its threshold at ff_hot took over 2.5 ns.
FAR = 0.1 * LSB
TRIMMED_HALF_WIDTH = 0.2 * LSB     # a trimmed threshold lies within about half a step
UNTRIMMED_HALF_WIDTH = 0.75 * LSB
CORNER_HALF_WIDTH = 0.4 * LSB
WIDEN = 3
NOMINAL_TEMP = 27.0
NOMINAL_VDD = 1.8
OVERDRIVE = 2e-3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(text, file=sys.stderr, flush=True)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sizings(path=PROJECT / "netlists" / "flash.spice"):
    """Subcircuit, parameters and input swap of comparator 8 + N for N = -7 to 7, from the array netlist."""
    found = {}
    pattern = re.compile(r"^X(\d+)\s+(vinp\s+vinn|vinn\s+vinp)\s+(?:\S+\s+){11}(comparator\S*)\s*(.*)$")
    for line in path.read_text().splitlines():
        match = pattern.match(line.strip())
        if match and 1 <= int(match.group(1)) <= 15:
            swapped = match.group(2).startswith("vinn")
            found[int(match.group(1)) - 8] = (match.group(3), match.group(4).strip(), swapped)
    if sorted(found) != list(range(-7, 8)):
        raise SpiceError(f"{path}: comparators 1 to 15 not all found")
    return found


def header_at(header, folder, name, temp, vdd):
    """The corner's header at another temperature and supply, same process and seed."""
    text = pathlib.Path(header).read_text()
    text, count_temp = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
    text, count_vdd = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    text, count_vddd = re.subn(r"(?m)^\.param\s+vddd\s*=\s*\S+", f".param vddd={vdd:g}", text)
    if (count_temp, count_vdd, count_vddd) != (1, 1, 1):
        raise SpiceError(f"{header}: cannot set temperature and supply")
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def corner_conditions():
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SpiceError("SIGNOFF_TEMP and SIGNOFF_VDD must be set") from None


def threshold_index(lowest=0):
    """N of the comparator 8 + N under test, lowest to 7."""
    try:
        number = float(os.environ["SIGNOFF_THRESHOLD"])
    except (KeyError, ValueError):
        raise SpiceError(f"SIGNOFF_THRESHOLD must be set to {lowest} to 7") from None
    value = int(number)
    if value != number or not lowest <= value <= 7:
        raise SpiceError(f"threshold {number:g} out of range {lowest} to 7")
    return value


def select(probe, comparators, **options):
    """A probe over a few comparators of the array, indexed 0 to n-1 in that order."""
    def chosen(codes, pairs):
        return probe(codes, [(comparators[index], level) for index, level in pairs], **options)
    return chosen


def at_nominal(temp, vdd):
    return abs(temp - NOMINAL_TEMP) < 1e-9 and abs(vdd - NOMINAL_VDD) < 1e-9


def far_from(events, thresholds):
    """Windows without a decision whose input lay more than FAR from every threshold
    that thresholds(event) gives for that comparator and code; events it gives none for are left out."""
    far = []
    for event in events:
        known = thresholds(event)
        if known and all(abs(event.level - level) > FAR for level in known):
            far.append(event)
    return far


def session_figures(cores, far):
    """Cycles, windows and missed decisions of the sessions a bench ran.

    A window near its threshold may end metastable at the read and count as
    undecided; far ones mean a comparator too slow to decide.
    """
    cycles = sum(core.cycle for core in cores)
    undecided = [event for core in cores for event in core.undecided]
    for event in undecided:
        distance = " far from its threshold" if event in far else ""
        note(f"comparator {event.comparator} at code {event.code} took no decision in cycle "
             f"{event.cycle} at {event.level * 1e3:+.3f} mV{distance}, so its output held the cycle before")
    figure("warm_cycles", max(core.warm_cycles for core in cores))
    figure("windows", sum(core.windows for core in cores))
    figure("cycles", cycles)
    figure("undecided", len(undecided))
    figure("undecided_far", len(far))
    return cycles


def run(name, bench):
    """Run one testbench in the sign-off folder; the exit status is 1 when a simulation or search failed."""
    started = time.time()
    try:
        _, _, folder = signoff_environment()
        simulator_init(folder)
        bench()
    except (SpiceError, SearchError, ValueError, ModelError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        # the CPU of a failed run counts too
        figure("cpu_s", cpu_seconds())
        return 1
    print(f"# wall {time.time() - started:.1f} s", file=sys.stderr)
    return 0
