"""Decisions of clocked comparators in one continuous transient.

The converter core (bias, clock_gen and comparators, loaded by the encoder's
input cells) is clocked from the start of the run. A probe appends one
evaluation window per (comparator, input) pair to the input waveform and
resumes the same transient, so every decision is taken from the settled,
continuously clocked state, bias line included.
"""

import os
import pathlib
import re
from dataclasses import dataclass, field

from kumlet.spice import Session, SpiceError

PERIOD = 4e-9
FIRST_EDGE = 2e-9       # clk crosses vdd/2 here and every period after
INPUT_LEAD = 1.2e-9     # input moves this long before the edge, in precharge
INPUT_EDGE = 100e-12
LARGE_STEP = 0.1          # 2 LSB
READ_DELAY = 2.5e-9     # SR latch outputs read in precharge, before the next input moves
STOP_MARGIN = 50e-12
COMMON_MODE = 0.9
COMPARATORS = 15
OUTER = 15
CORE_PORTS = ("x_p", "x_n", "lat_p", "lat_n")
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# SIMULATOR SETTINGS
# KLU, a 200 ps step limit, reltol 2e-3 and trtol 14 cut the CPU time of a cycle by
# more than half, and moved the bisected thresholds of comparators 8, 12 and 15 by at
# most 0.16 mV at tt and ss_cold. KLU, 200 ps and reltol 2e-3 already moved the 2 mV
# decision time by 0.09 ns, so the timing and kickback benches keep KLU alone.
OPTIONS = ".option klu reltol=2e-3 trtol=14"
MAX_STEP = 200e-12
TIMING_OPTIONS = ".option klu"
TIMING_STEP = 100e-12


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def trim_bits(code):
    if not 0 <= code <= 15:
        raise ValueError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in range(4)]


def standard_cells():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is unset")
    path = pathlib.Path(root) / STANDARD_CELLS
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    return path


def extracted(netlist, cell="comparator_edge"):
    """True where the netlist holds the cell flat, as its extracted layout, not built on comparator_core."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b", text)
    if not match:
        raise SpiceError(f"{netlist}: no subcircuit {cell}")
    return not re.search(r"(?im)^x\S*\s.*\scomparator_core(\s|$)", match.group(0))


def core_node(instance, net, flat):
    """A net of the comparator at an instance, as ngspice names it.

    The integrating and latch nodes are ports of comparator_core, so they
    belong to the comparator itself (x15.lat_p). Other nets lie inside the
    core (x15.xcore.source), or carry its name as a prefix once the
    comparator is flat (x15.xcore_source).
    """
    if net in CORE_PORTS:
        return f"{instance}.{net}"
    return f"{instance}.xcore_{net}" if flat else f"{instance}.xcore.{net}"


@dataclass
class Deck:
    text: str
    outputs: list
    set_inputs: dict = field(default_factory=dict)   # output number to its SR latch's two inputs
    instances: dict = field(default_factory=dict)  # output number to (instance, flat)

    def node(self, output, net):
        instance, flat = self.instances[output]
        return core_node(instance, net, flat)


def core_deck(header, netlist, project, single=None, source_ohms=100, options=OPTIONS):
    """Deck of the clocked core: the whole array, or one comparator of it.

    single = (subcircuit, parameters, swapped) puts one comparator on the
    bias and clock_gen instead of the fifteen.
    """
    edge_flat = extracted(netlist)
    trims = [f"trim{k}_{bit}" for k in range(1, COMPARATORS + 1) for bit in range(4)]
    lines = [
        "* kumlet core under test",
        f".include {header}",
        f".include {netlist}",
        f".include {standard_cells()}",
        f".include {pathlib.Path(project) / 'netlists' / 'flash.spice'}",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)",
        "Rclk clk_src clk 50",
        f"Vinp inp_src 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})",
        f"Vinn inn_src 0 pwl(0 {COMMON_MODE} 1n {COMMON_MODE})",
        f"Rinp inp_src vinp {source_ohms}",
        f"Rinn inn_src vinn {source_ohms}",
        "XBIAS vdda 0 vbias vcas bias",
        "XCLK clk pre_n reg_clk vdda 0 clock_gen",
        "XREG reg_clk 0 0 vddd vddd reg_clk_buf sky130_fd_sc_hd__buf_1",
    ]
    if options:
        lines.append(options)
    lines += [f"V{name} {name} 0 dc 0" for name in trims]
    if single is None:
        lines.append("XFLASH vinp vinn pre_n vbias vcas " + " ".join(trims) + " "
                     + " ".join(f"t{k}" for k in range(1, COMPARATORS + 1)) + " vdda 0 flash")
        outputs = list(range(1, COMPARATORS + 1))
        instances = {k: (f"xflash.x{k}", edge_flat and k == OUTER) for k in outputs}
    else:
        cell, parameters, swapped = single
        inputs = "vinn vinp" if swapped else "vinp vinn"
        outputs_pins = "t1_b t1" if swapped else "t1 t1_b"
        lines.append(f"XCMP {inputs} pre_n vbias vcas trim1_0 trim1_1 trim1_2 trim1_3 "
                     f"{outputs_pins} vdda 0 {cell} {parameters}".rstrip())
        outputs = [1]
        instances = {1: ("xcmp", edge_flat and cell == "comparator_edge")}
    lines += [f"XLOAD{k} t{k} 0 0 vddd vddd t{k}_buf sky130_fd_sc_hd__buf_1" for k in outputs]
    lines.append(".end")
    deck = Deck("\n".join(lines) + "\n", outputs, instances=instances)
    deck.set_inputs = {k: (deck.node(k, "sp"), deck.node(k, "sn")) for k in outputs}
    return deck


@dataclass
class WarmUp:
    minimum: int = 8
    maximum: int = 100
    block: int = 4
    # Largest move over a block, per line. A millivolt of vcas moves the outer
    # threshold by a quarter of what a millivolt of vbias does, so its bound is wider.
    tolerances: tuple = (("vbias", 0.1e-3), ("vcas", 0.3e-3))


@dataclass
class Undecided:
    comparator: int
    cycle: int
    level: float
    code: int


class Core:
    """A clocked core held in one ngspice session."""

    def __init__(self, deck, folder, name, vdd, warm=None, save=(), max_step=MAX_STEP):
        self.folder = pathlib.Path(folder)
        self.vdd = vdd
        self.deck = deck
        self.outputs = deck.outputs
        # The saves go in the deck, so they hold from the first analysis on.
        set_inputs = [node for pair in deck.set_inputs.values() for node in pair]
        names = " ".join([f"t{k}" for k in self.outputs] + ["clk", "pre_n", "vbias", "vcas"]
                         + set_inputs + list(save))
        text = deck.text.rstrip()
        if not text.endswith(".end"):
            raise SpiceError("deck does not end with .end")
        path = self.folder / f"{name}.sp"
        path.write_text(text[:-len(".end")] + f".save {names}\n.end\n")
        self.session = Session(path, self.folder, f"{name}.log")
        self.codes = [None] * (COMPARATORS + 1)
        self.points = [(0.0, 0.0)]
        self.windows = 0
        self.undecided = []
        self.falling = False
        self.last_cycles = []
        self.max_step = max_step
        self.now = 0.0
        self.warm = warm or WarmUp()
        try:
            self.warm_cycles = self._warm_up()
        except SpiceError:
            self.session.close()
            raise
        self.cycle = self.warm_cycles

    def _warm_up(self):
        """Clock the core until the bias lines settle, and return the cycles taken.

        A line counts as settled once its cycle average moved less than its
        tolerance over the last block of cycles.
        """
        warm = self.warm
        cycles = warm.minimum
        self._run_to(edge(cycles) - PERIOD / 2, start=True)
        while True:
            last = cycles - 2    # the last cycle that has run to its end
            settled = all(abs(self.line_average(node, last) - self.line_average(node, last - warm.block)) < bound
                          for node, bound in warm.tolerances)
            if settled or cycles + warm.block > warm.maximum:
                return cycles
            cycles += warm.block
            self._run_to(edge(cycles) - PERIOD / 2)

    def _run_to(self, time, start=False):
        # `delete all` would drop the deck's .save lines too, so only the
        # earlier stop conditions are deleted.
        for line in self.session.command("status"):
            match = re.match(r"^\s*(\d+)\s+stop\b", line)
            if match:
                self.session.command(f"delete {match.group(1)}")
        self.session.command(f"stop when time > {time:.6e}")
        if start:
            self.session.command(f"tran {self.max_step:.4e} 1 0 {self.max_step:.4e}")
        else:
            self.session.command("resume")
        self.now = self.session.values("time[length(time)-1]")[0]
        if self.now < time:
            raise SpiceError(f"transient stopped at {self.now:.4e} s before {time:.4e} s")

    def _set_codes(self, codes):
        if len(codes) != COMPARATORS:
            raise ValueError(f"need {COMPARATORS} trim codes")
        for index, code in enumerate(codes, 1):
            if self.codes[index] == code:
                continue
            for bit, level in enumerate(trim_bits(code)):
                self.session.command(f"alter vtrim{index}_{bit} dc={self.vdd * level}")
            self.codes[index] = code

    def _set_input(self):
        # Only the points from the present on are sent, because ngspice
        # refuses a long vector and the past cannot change anyway.
        past = [point for point in self.points if point[0] <= self.now]
        self.points = past[-1:] + [point for point in self.points if point[0] > self.now]
        for name, sign in (("vinp", 1), ("vinn", -1)):
            values = " ".join(f"{time:.6e} {COMMON_MODE + sign * level / 2:.6f}"
                              for time, level in self.points)
            self.session.command(f"alter @{name}[pwl] = [ {values} ]")

    def _append(self, level):
        start = edge(self.cycle) - INPUT_LEAD
        if start <= self.now:
            raise SpiceError(f"input edge at {start:.4e} s lies before the transient's {self.now:.4e} s")
        previous = self.points[-1][1]
        self.points += [(start, previous), (start + INPUT_EDGE, float(level))]
        self.cycle += 1
        return self.cycle - 1

    def probe(self, codes, pairs, before=None):
        """Decision of comparator index + 1 at differential input v, for each (index, v).

        With before, every window follows one cycle at the input before(index, v).
        Without it, the windows run in order of level, rising and falling on
        alternate calls, so the input never jumps across the range between them.
        An input more than LARGE_STEP from the last one is held for one cycle
        first: the outer comparators remember a step of a few hundred millivolts
        (2.7 mV after 273 mV at the +7 LSB one), which a static threshold must not see.
        """
        self._set_codes(codes)
        order = list(range(len(pairs)))
        if before is None:
            order.sort(key=lambda number: pairs[number][1], reverse=self.falling)
            self.falling = not self.falling
            first = pairs[order[0]][1]
            if abs(first - self.points[-1][1]) > LARGE_STEP:
                self._append(first)
        reads = {}
        self.last_cycles = []
        for number in order:
            index, level = pairs[number]
            comparator = index + 1
            if comparator not in self.outputs:
                raise ValueError(f"comparator {comparator} is not in this core")
            if before is not None:
                self._append(before(index, level))
            cycle = self._append(level)
            self.last_cycles.append(cycle)
            reads[number] = (comparator, cycle, level)
        self._set_input()
        self._run_to(edge(max(cycle for _, cycle, _ in reads.values())) + READ_DELAY + STOP_MARGIN)
        self.windows += len(pairs)
        decisions = []
        for number in range(len(pairs)):
            comparator, cycle, level = reads[number]
            value = self.measure(f"find v(t{comparator}) at={edge(cycle) + READ_DELAY:.6e}")
            decisions.append(value > self.vdd / 2)
            if not self.decided(comparator, cycle):
                self.undecided.append(Undecided(comparator, cycle, level, self.codes[comparator]))
        return decisions

    def decided(self, comparator, cycle):
        """Whether an input of the comparator's SR latch rose past vdd/2 before the read.

        The latch nodes only fall to the clamp level, near vdd/2 at ff_hot, so
        the decision is taken where it sets the SR latch, at its inverters.
        """
        highs = [self.measure(f"max v({node}) from={edge(cycle):.6e} to={edge(cycle) + READ_DELAY:.6e}")
                 for node in self.deck.set_inputs[comparator]]
        return max(highs) > self.vdd / 2

    def measure(self, text):
        """One `meas tran` of the running transient; a failed measure raises."""
        value = None
        for line in self.session.command(f"meas tran result {text}"):
            fields = line.replace("=", " = ").split()
            if len(fields) >= 3 and fields[0] == "result" and fields[1] == "=":
                value = float(fields[2])
        if value is None:
            raise SpiceError(f"measure failed: {text}")
        return value

    def line_average(self, node, cycle):
        """Average of a node over one clock cycle."""
        return self.measure(f"avg v({node}) from={edge(cycle):.6e} to={edge(cycle + 1):.6e}")

    def alter(self, text):
        self.session.command(f"alter {text}")

    def close(self):
        self.session.close()
