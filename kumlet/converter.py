"""The whole transistor converter, encoder in d_cosim, on fixed trim codes: its deck and a ramp run of it."""

import math
import subprocess

from kumlet.array import COMMON_MODE, COMPARATORS, MAX_STEP, OPTIONS, edge, standard_cells, trim_bits
from kumlet.conversion import converter_ramp, read_columns
from kumlet.spice import SpiceError, signoff_environment
from kumlet.testbench import PROJECT

RAMP_LATENCY = 2
RAMP_READ_DELAY = 1e-9       # dout read 1 ns after the clk edge, as the conversion testbench reads it


def bracket_control(bracket, code):
    """Control lines that read the two bracket codes and go on only if they straddle the transition.

    The stop at the bracket is the first breakpoint of the run, so `delete 1` removes it
    and leaves the saves. Outside, the run writes what it has and ends there.
    """
    low, high = bracket
    lines = []
    for name, sample in (("low", low), ("high", high)):
        read = edge(sample + RAMP_LATENCY) + RAMP_READ_DELAY
        for bit in range(4):
            lines.append(f"meas tran {name}{bit} find v(dout{bit}) at={read:.6e}")
        lines.append(f"meas tran {name}_vddd find v(vddd) at={read:.6e}")
        lines.append(f"let code_{name} = " + " + ".join(
            f"{1 << bit} * ({name}{bit} gt {name}_vddd / 2)" for bit in range(4)))
        lines.append(f'echo "bracket_{name}_code = $&code_{name}"')
    lines += [
        f"if (code_low lt {code}) and (code_high ge {code})",
        "delete 1",
        "resume",
        "else",
        'echo "bracket = outside"',
        "end",
    ]
    return lines


def converter_deck(header, netlist, codes, levels, vdd, stop, data, check=None, sine=None):
    """Whole converter, encoder in d_cosim, with fixed trim codes and one input level a cycle.

    With check = (bracket, code), the run stops after the bracket samples' codes are out
    and goes on to the end only if the code's transition lies between them. With
    sine = (amplitude, frequency, phase in degrees), the input is that differential sine
    from the start of the run instead of the levels.
    """
    points = {1: [(0.0, levels[0])], -1: [(0.0, levels[0])]}
    for cycle, (previous, level) in enumerate(zip(levels, levels[1:]), 1):
        start = edge(cycle) - 1.2e-9
        for sign in points:
            points[sign] += [(start, previous), (start + 100e-12, level)]

    def source(name, node, sign):
        pairs = " ".join(f"{time:.6e} {COMMON_MODE + sign * level / 2:.7f}" for time, level in points[sign])
        return f"{name} {node} 0 pwl({pairs})"

    trims = [f"trim{k}_{bit}" for k in range(1, COMPARATORS + 1) for bit in range(4)]
    lines = [
        "* kumlet converter on ramp windows",
        f".include {header}",
        f".include {netlist}",
        f".include {standard_cells()}",
        f".include {PROJECT / 'netlists' / 'flash.spice'}",
        f".include {PROJECT / 'netlists' / 'kumlet.spice'}",
        "Vdda vdda 0 {vdd}",
        "Vddd vddd 0 {vddd}",
        "Vclk clk_src 0 pulse(0 {vdd} 1.95n 100p 100p 1.9n 4n)",
        "Rclk clk_src clk 50",
        *(sine_sources(sine) if sine is not None else (source("Vinp", "inp_src", 1), source("Vinn", "inn_src", -1))),
        "Rinp inp_src vinp 100",
        "Rinn inn_src vinn 100",
        "Vrst rst_n 0 pwl(0 0 7n 0 7.1n {vddd})",
        "XADC vinp vinn clk rst_n " + " ".join(trims) + " dout0 dout1 dout2 dout3 vdda 0 vddd 0 kumlet",
    ]
    for k in range(1, COMPARATORS + 1):
        for bit, level in enumerate(trim_bits(codes[k - 1])):
            lines.append(f"Vtrim{k}_{bit} trim{k}_{bit} 0 {vdd * level:g}")
    lines += [f"Cd{bit} dout{bit} 0 5f" for bit in range(4)]
    lines += [OPTIONS, ".control", "set num_threads=1"]
    if check is not None:
        bracket, _ = check
        lines.append(f"stop when time > {edge(bracket[1] + RAMP_LATENCY) + RAMP_READ_DELAY + 0.5e-9:.6e}")
    lines += [
        "save clk inp_src inn_src dout0 dout1 dout2 dout3 vddd",
        f"cd {PROJECT}",
        f"tran {MAX_STEP:.4e} {stop:.6e} 0 {MAX_STEP:.4e}",
        "cd $inputdir",
    ]
    if check is not None:
        lines += bracket_control(*check)
    lines += [
        "let vin = v(inp_src) - v(inn_src)",
        f"wrdata {data} clk vin dout0 dout1 dout2 dout3 vddd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sine_sources(sine):
    """The two input sources of a differential sine about the common mode."""
    amplitude, frequency, phase = sine
    return tuple(f"{name} {node} 0 sin({COMMON_MODE} {sign * amplitude / 2:.7f} {frequency:.9e} 0 0 {phase:.9f})"
                 for name, node, sign in (("Vinp", "inp_src", 1), ("Vinn", "inn_src", -1)))


def sine_phase_degrees(frequency, time, phase):
    """Phase at time zero, in degrees from 0 to 360, of a sine whose phase at `time` is `phase` radians."""
    if not (math.isfinite(frequency) and frequency > 0):
        raise ValueError("frequency must be a positive number")
    return math.degrees((phase - 2 * math.pi * frequency * time) % (2 * math.pi))


class TransistorRamp:
    """One window's ramp on the whole transistor converter, run as its own ngspice process."""

    def __init__(self, codes, levels, bracket, code, vdd, name):
        header, netlist, self.folder = signoff_environment()
        self.levels, self.bracket, self.code, self.name = levels, bracket, code, name
        stop = edge(len(levels) + RAMP_LATENCY) + 2e-9
        deck = self.folder / f"{name}.sp"
        self.data = self.folder / f"{name}.txt"
        deck.write_text(converter_deck(header, netlist, codes, levels, vdd, stop, self.data.name,
                                       check=(bracket, code)))
        self.data.unlink(missing_ok=True)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                        stdout=self.log, stderr=subprocess.STDOUT)
        self.stopped = False

    def done(self):
        return self.process.poll() is not None

    def stop(self):
        """End a ramp that can no longer change the figure."""
        if not self.done():
            self.process.terminate()
            self.stopped = True
        self.process.wait()
        self.log.close()

    def outside(self):
        return "bracket = outside" in (self.folder / f"{self.name}.log").read_text()

    def result(self):
        """Codes of the whole ramp, or of the samples up to the bracket when the run ended there."""
        self.process.wait()
        self.log.close()
        if self.process.returncode != 0 or not self.data.is_file():
            raise SpiceError(f"converter ramp failed (exit {self.process.returncode}); see {self.name}.log")
        count = self.bracket[1] + 1 if self.outside() else len(self.levels)
        inputs, ramp_codes = converter_ramp(read_columns(self.data, 7), 0, count)
        worst = max(abs(value - level) for value, level in zip(inputs, self.levels))
        if worst > 1e-5:
            raise SpiceError(f"converter input off its level by {worst * 1e3:.3f} mV at a sampling instant")
        return ramp_codes
