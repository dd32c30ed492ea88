import math
import re

import pytest

from benches import model as model_bench
from benches.kickback import swings, worst
from benches.linearity import drift_record, settling
from benches.offset import offset_level
from kumlet import array, converter
from kumlet.array import Core, Deck, Undecided, WarmUp, core_deck, core_node, edge, extracted, trim_bits
from kumlet.linearity import LSB
from kumlet.search import SearchError
from kumlet.spice import ERROR, SpiceError
from kumlet.testbench import RESOLUTION, far_from, header_at, select, sizings, threshold_index

HEADER = """* tt
.option seed=3
.temp -40
.param vdd=1.62
.param vddd=1.62
"""

SCHEMATIC_EDGE = """.subckt comparator_edge inp inn pre_n vbias vcas trim0 trim1 trim2 trim3 out outb vdda vssa
XCORE inp inn pre_n vbias vcas trim0 trim1 trim2 trim3 out outb x_p x_n lat_p lat_n vdda vssa comparator_core
+ w_inp=1.2 w_inn=32
.ends comparator_edge
"""

FLAT_EDGE = """.subckt comparator_edge inp inn pre_n vbias vcas trim0 trim1 trim2 trim3 out outb vdda vssa
X0 xcore_drain_p inp xcore_source vssa sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1
X1 xcore_source vbias vssa vssa sky130_fd_pr__nfet_01v8 w=48 l=0.5
C0 xcore_source vssa 2.1f
.ends
"""


def test_sizings_cover_every_comparator():
    found = sizings()
    assert sorted(found) == list(range(-7, 8))
    assert found[7][0] == "comparator_edge"
    assert all(cell == "comparator" for cell, _, _ in (found[n] for n in range(-7, 7)))
    assert "w_inp=" in found[0][1] and "w_inn=" in found[0][1]
    assert [found[n][2] for n in (-7, -1, 0, 7)] == [True, True, False, False]


def test_comparator_one_is_the_edge_sizing_swapped():
    found = sizings()
    assert "w_inp=3.300 w_inn=66.000 nf_p=2 nf_n=40 w_tail=96" in found[-7][1]
    assert found[-7][2] and not found[7][2]


def test_sizings_fail_on_a_short_netlist(tmp_path):
    path = tmp_path / "flash.spice"
    path.write_text("X8 vinp vinn pre_n vbias vcas a b c d t8 t8_b vdda vssa comparator\n")
    with pytest.raises(SpiceError):
        sizings(path)


def test_threshold_index_ranges(monkeypatch):
    monkeypatch.setenv("SIGNOFF_THRESHOLD", "-7")
    assert threshold_index(lowest=-7) == -7
    with pytest.raises(SpiceError):
        threshold_index()
    for garbled in ("8", "2.5", "seven"):
        monkeypatch.setenv("SIGNOFF_THRESHOLD", garbled)
        with pytest.raises(SpiceError):
            threshold_index(lowest=-7)
    monkeypatch.delenv("SIGNOFF_THRESHOLD")
    with pytest.raises(SpiceError):
        threshold_index()


def test_header_moves_to_nominal_conditions(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER)
    text = header_at(source, tmp_path, "nominal", 27, 1.8).read_text()
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".param vddd=1.8\n" in text
    assert ".option seed=3" in text


def test_header_without_temperature_fails(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(SpiceError):
        header_at(source, tmp_path, "nominal", 27, 1.8)


def test_select_maps_indices_to_comparators():
    seen = []

    def probe(codes, pairs):
        seen.extend(pairs)
        return [True] * len(pairs)

    select(probe, [14, 3])([8] * 15, [(0, 0.35), (1, -0.2)])
    assert seen == [(14, 0.35), (3, -0.2)]


def test_trim_bits_are_offset_binary_lsb_first():
    assert trim_bits(8) == [0, 0, 0, 1]
    assert trim_bits(1) == [1, 0, 0, 0]
    with pytest.raises(ValueError):
        trim_bits(16)


# NETLISTS AND NODE NAMES

def test_extracted_edge_is_told_from_the_schematic(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt comparator_core a b\n.ends\n" + SCHEMATIC_EDGE)
    flat = tmp_path / "flat.spice"
    flat.write_text(FLAT_EDGE + ".subckt comparator a b\nXCORE a b comparator_core\n.ends\n")
    assert extracted(schematic) is False
    assert extracted(flat) is True


def test_schematic_edge_with_parameters_on_the_instance_line(tmp_path):
    # the sign-off command joins continuation lines, so the parameters follow the subcircuit name
    joined = tmp_path / "joined.spice"
    joined.write_text(".subckt comparator_edge inp inn vdda vssa\n"
                      "XCORE inp inn vdda vssa comparator_core w_inp=3.3 w_inn=66\n.ends comparator_edge\n")
    assert extracted(joined) is False


def test_netlist_without_the_edge_comparator_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt comparator a b\n.ends\n")
    with pytest.raises(SpiceError):
        extracted(path)
    with pytest.raises(FileNotFoundError):
        extracted(tmp_path / "missing.spice")


def test_core_nodes_follow_the_netlist():
    assert core_node("xflash.x15", "source", False) == "xflash.x15.xcore.source"
    assert core_node("xflash.x15", "source", True) == "xflash.x15.xcore_source"
    assert core_node("xflash.x15", "lat_p", True) == "xflash.x15.lat_p"
    assert core_node("xflash.x3", "x_n", False) == "xflash.x3.x_n"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    cells = tmp_path / array.STANDARD_CELLS
    cells.parent.mkdir(parents=True)
    cells.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("flat", [False, True])
def test_array_deck_names_position_15_for_either_netlist(kit, flat):
    netlist = kit / "cells.spice"
    netlist.write_text(FLAT_EDGE if flat else SCHEMATIC_EDGE)
    deck = core_deck(kit / "header.spice", netlist, kit)
    assert deck.outputs == list(range(1, 16))
    source = "xflash.x15.xcore_source" if flat else "xflash.x15.xcore.source"
    assert deck.node(15, "source") == source
    assert deck.node(14, "source") == "xflash.x14.xcore.source"
    sp = "xflash.x15.xcore_sp" if flat else "xflash.x15.xcore.sp"
    assert deck.set_inputs[15] == (sp, sp[:-1] + "n")
    assert "XCLK clk pre_n reg_clk vdda 0 clock_gen" in deck.text


def test_single_deck_flattens_only_the_edge_cell(kit):
    netlist = kit / "cells.spice"
    netlist.write_text(FLAT_EDGE)
    edge_deck = core_deck(kit / "h.spice", netlist, kit, single=("comparator_edge", "", False))
    inner_deck = core_deck(kit / "h.spice", netlist, kit, single=("comparator", "w_inp=4", True))
    assert edge_deck.node(1, "drain_n") == "xcmp.xcore_drain_n"
    assert inner_deck.node(1, "drain_n") == "xcmp.xcore.drain_n"
    assert "XCMP vinn vinp pre_n" in inner_deck.text


# INPUT WAVEFORM OF A PAUSED TRANSIENT

class Commands:
    def __init__(self):
        self.lines = []

    def command(self, line):
        self.lines.append(line)
        return []


def paused_core(now, points):
    core = Core.__new__(Core)
    core.session = Commands()
    core.now = now
    core.points = list(points)
    core.cycle = 10
    return core


def test_input_keeps_only_the_point_before_now_and_later():
    core = paused_core(2.5e-8, [(0.0, 0.0), (1.0e-8, 0.0), (1.01e-8, 0.1), (2.0e-8, 0.1),
                                (2.01e-8, -0.2), (3.0e-8, -0.2), (3.01e-8, 0.05)])
    core._set_input()
    assert core.points == [(2.01e-8, -0.2), (3.0e-8, -0.2), (3.01e-8, 0.05)]
    vinp, vinn = core.session.lines
    assert vinp == "alter @vinp[pwl] = [ 2.010000e-08 0.800000 3.000000e-08 0.800000 3.010000e-08 0.925000 ]"
    assert vinn.startswith("alter @vinn[pwl] = [ 2.010000e-08 1.000000 ")


def test_input_list_stays_short_over_a_long_session():
    core = paused_core(0.0, [(0.0, 0.0)])
    for _ in range(400):
        core._append(0.01)
        core.now = edge(core.cycle - 1) + array.READ_DELAY + array.STOP_MARGIN
        core._set_input()
    assert len(core.points) <= 3
    assert len(core.session.lines[-1].split()) < 20


def test_input_edge_in_the_past_fails():
    core = paused_core(edge(10) - array.INPUT_LEAD + 1e-12, [(0.0, 0.0)])
    with pytest.raises(SpiceError):
        core._append(0.02)


def test_read_comes_before_the_next_input_edge():
    assert array.READ_DELAY + array.STOP_MARGIN + array.MAX_STEP < array.PERIOD - array.INPUT_LEAD


def test_refused_alter_is_an_error():
    assert ERROR.search("alter: too many args.")
    assert ERROR.search("Error: no such vector xflash.x2.trim0")
    assert not ERROR.search("option SCALE: Scale is set to 1e-06 for instance and model parameters")


def test_decision_needs_an_sr_input_above_half_the_supply():
    core = Core.__new__(Core)
    core.vdd = 1.8
    core.deck = Deck("", [1], set_inputs={1: ("a", "b")})
    maxima = {}
    core.measure = lambda text: maxima[re.search(r"v\((\w+)\)", text).group(1)]
    maxima.update(a=1.79, b=0.02)
    assert core.decided(1, 12)
    maxima.update(a=0.05, b=1.78)
    assert core.decided(1, 12)
    maxima.update(a=0.85, b=0.6)
    assert not core.decided(1, 12)


# FIGURES

def test_worst_keeps_the_sign_of_the_largest():
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    assert worst([1.5, -0.5]) == 1.5
    assert worst([-0.5, 1.5]) == 1.5
    with pytest.raises(ValueError):
        worst([])


class Lines:
    """A paused core whose last cycle stopped after its read."""

    def __init__(self, warm_cycles, cycle, averages):
        self.warm_cycles = warm_cycles
        self.cycle = cycle
        self.averages = averages
        self.now = edge(cycle - 1) + array.READ_DELAY + array.STOP_MARGIN

    def line_average(self, node, cycle):
        return self.averages[node][cycle]


def test_settling_is_the_largest_move_from_the_last_warm_cycle():
    # cycles 0 and 1 are warm-up, and cycle 6 stopped inside its window, so none counts
    for line in ([0.70, 0.74, 0.7400, 0.7421, 0.7391, 0.7405, 0.7300],
                 [0.70, 0.74, 0.7400, 0.7391, 0.7421, 0.7405, 0.7300],
                 [0.70, 0.74, 0.7400, 0.7410, 0.7379, 0.7405, 0.7300]):
        assert settling(Lines(3, 7, {"vbias": line}), "vbias") == pytest.approx(0.0021)


def test_settling_without_search_cycles_fails():
    with pytest.raises(SpiceError):
        settling(Lines(3, 3, {"vbias": [0.7] * 4}), "vbias")
    with pytest.raises(SpiceError):
        settling(Lines(3, 4, {"vbias": [0.7] * 5}), "vbias")


class Waves:
    """Measures on straight-line waveforms; one SR latch input rises at `decided`."""

    def __init__(self, pre_rise, decided, waves, rising="sn", pre_fall=None):
        self.pre_rise = pre_rise
        self.pre_fall = pre_rise + 2.0e-9 if pre_fall is None else pre_fall
        self.decided = decided
        self.waves = waves
        self.rising = rising

    def measure(self, text):
        if text.startswith("when v(pre_n)"):
            return self.pre_fall if "fall=1" in text else self.pre_rise
        if text.startswith("when v("):
            if self.decided is None or not text.startswith(f"when v(xflash.x15.xcore{'.' if '.xcore.' in text else '_'}{self.rising})"):
                raise SpiceError(f"measure failed: {text}")
            return self.decided
        match = re.match(r"find v\((\S+)\) at=(\S+)", text)
        start, slope = self.waves[match.group(1)]
        return start + slope * (float(match.group(2)) - self.pre_rise)


def outer_deck(flat):
    deck = Deck("", list(range(1, 16)), instances={15: ("xflash.x15", flat)})
    deck.set_inputs = {15: (deck.node(15, "sp"), deck.node(15, "sn"))}
    return deck


@pytest.mark.parametrize("flat", [False, True])
def test_swings_from_pre_n_rising_to_the_decision(flat):
    deck = outer_deck(flat)
    prefix = "xflash.x15.xcore_" if flat else "xflash.x15.xcore."
    cycle = 20
    pre_rise = edge(cycle) + 0.1e-9
    waves = {
        prefix + "source": (0.20, 30e-3 / 1e-9),      # +30 mV over the 1 ns to the decision
        prefix + "drain_p": (1.00, -100e-3 / 1e-9),
        prefix + "drain_n": (1.00, 20e-3 / 1e-9),
        "vinp": (1.1012, 0.0), "inp_src": (1.1000, 0.0),
        "vinn": (0.6994, 0.0), "inn_src": (0.7000, 0.0),
    }
    found = swings(Waves(pre_rise, pre_rise + 1e-9, waves), deck, cycle, 1.8)
    assert found == swings(Waves(pre_rise, pre_rise + 1e-9, waves, rising="sp"), deck, cycle, 1.8)
    assert found["source_swing_mv"] == pytest.approx(30.0)
    assert found["drain_p_swing_mv"] == pytest.approx(-100.0)
    assert found["drain_n_swing_mv"] == pytest.approx(20.0)
    assert found["kick_diff_mv"] == pytest.approx(1.8)
    assert found["kick_cm_mv"] == pytest.approx(0.3)


def test_swings_without_a_crossing_fail():
    waves = {name: (0.0, 0.0) for name in ("vinp", "inp_src", "vinn", "inn_src")}
    with pytest.raises(SpiceError):
        swings(Waves(edge(20), None, waves), outer_deck(False), 20, 1.8)
    late = Waves(edge(20), edge(20) + 2.6e-9, waves)
    with pytest.raises(SpiceError):
        swings(late, outer_deck(False), 20, 1.8)
    # a decision after precharge has started is none, one just before it stands
    with pytest.raises(SpiceError):
        swings(Waves(edge(20), edge(20) + 2.05e-9, waves, pre_fall=edge(20) + 2.0e-9), outer_deck(False), 20, 1.8)
    waves |= {f"xflash.x15.xcore.{net}": (0.0, 0.0) for net in ("source", "drain_p", "drain_n")}
    swings(Waves(edge(20), edge(20) + 1.95e-9, waves, pre_fall=edge(20) + 2.0e-9), outer_deck(False), 20, 1.8)


def test_far_undecided_windows_are_told_from_metastable_ones():
    events = [Undecided(2, 40, -0.300, 11), Undecided(2, 41, -0.3349, 11),
              Undecided(8, 42, 0.0061, 8), Undecided(8, 43, 0.0009, 7)]
    thresholds = {2: -0.335, 8: 0.0}
    far = far_from(events, lambda event: [thresholds[event.comparator]] if event.code != 7 else [])
    assert far == [events[0], events[2]]
    # near any one of several thresholds is near
    assert far_from(events[:1], lambda event: [-0.2, -0.301]) == []
    assert far_from(events[:1], lambda event: [-0.301, -0.2]) == []
    # within 0.1 LSB of the threshold a window may stay metastable
    assert far_from([Undecided(15, 24, 0.3606, 9)], lambda event: [0.3580]) == []
    assert far_from([Undecided(15, 24, 0.3606, 9)], lambda event: [0.3550]) != []


# SEARCH PLANS OF THE BENCHES

class Single:
    """One comparator with a fixed threshold; counts its decisions."""

    def __init__(self, threshold):
        self.threshold = threshold
        self.decisions = 0

    def __call__(self, codes, pairs):
        assert codes == [8] * 15
        self.decisions += len(pairs)
        return [level > self.threshold for _, level in pairs]


@pytest.mark.parametrize("error_lsb", [0.31, -0.27])
def test_offset_plan_finds_a_threshold_to_the_resolution(error_lsb):
    comparator = Single((3 + error_lsb) * LSB)
    found = offset_level(comparator, 3)
    assert found == pytest.approx((3 + error_lsb) * LSB, abs=RESOLUTION / 2)
    # the old plan took 12 decisions
    assert comparator.decisions == 6


@pytest.mark.parametrize("error_lsb", [0.38, -0.21])
def test_offset_plan_centres_a_negative_threshold(error_lsb):
    found = offset_level(Single((-7 + error_lsb) * LSB), -7)
    assert found == pytest.approx((-7 + error_lsb) * LSB, abs=RESOLUTION / 2)


@pytest.mark.parametrize("error_lsb", [1.9, -4.4])
def test_offset_plan_widens_for_a_large_error(error_lsb):
    found = offset_level(Single((5 + error_lsb) * LSB), 5)
    assert found == pytest.approx((5 + error_lsb) * LSB, abs=RESOLUTION / 2)


def test_offset_plan_fails_beyond_every_widening():
    with pytest.raises(SearchError):
        offset_level(Single(-13 * LSB), 0)


# WARM-UP

def settling_core(warm, offset, tau):
    core = Core.__new__(Core)
    core.warm = warm
    core.stops = []
    core._run_to = lambda time, start=False: core.stops.append(time)
    core.line_average = lambda node, cycle: (0.745 if node == "vbias" else 1.3 + offset * math.exp(-cycle / tau))
    return core


def test_warm_up_lasts_until_the_lines_settle():
    # 20 mV decaying over 13.5 cycles: the first 4-cycle block that moves under 0.3 mV ends at 48
    core = settling_core(WarmUp(), 20e-3, 13.5)
    assert core._warm_up() == 48
    assert core.stops[-1] == pytest.approx(edge(48) - array.PERIOD / 2)
    assert settling_core(WarmUp(), -20e-3, 13.5)._warm_up() == 48
    # and under 0.1 mV at 60
    assert settling_core(WarmUp(tolerances=(("vcas", 0.1e-3),)), 20e-3, 13.5)._warm_up() == 60


def test_warm_up_keeps_its_bounds():
    assert settling_core(WarmUp(), 0.0, 13.5)._warm_up() == 8
    assert settling_core(WarmUp(maximum=40), 20e-3, 13.5)._warm_up() == 40


# MODEL PARAMETERS

def test_window_from_two_decision_delays():
    tau, fixed, register = 60e-12, 1.0e-9, 2.2e-9

    def delay(overdrive):
        return fixed + tau * math.log(1 / overdrive)

    window, found = model_bench.regeneration_window(8e-3, 0.5e-3, delay(8e-3), delay(0.5e-3), register)
    assert found == pytest.approx(tau, rel=1e-9)
    assert delay(window) == pytest.approx(register, abs=1e-15)
    assert window == pytest.approx(math.exp(-(register - fixed) / tau), rel=1e-9)


def test_window_needs_a_slower_small_overdrive():
    with pytest.raises(ValueError):
        model_bench.regeneration_window(8e-3, 0.5e-3, 1.2e-9, 1.1e-9, 2.2e-9)
    with pytest.raises(ValueError):
        model_bench.regeneration_window(0.5e-3, 8e-3, 1.2e-9, 1.1e-9, 2.2e-9)


def test_memory_of_every_comparator_from_two_measured():
    thresholds = [(k - 8) * 0.05 for k in range(1, 16)]
    # comparator 12: 0.6 LSB after the low end (0.6 V away), 0.1 LSB after the high end (0.2 V away)
    # comparator 15: 1.5 LSB after the low end (0.75 V away), 0.2 LSB after the high end (0.05 V away)
    measured = {11: (0.030, 0.005), 14: (0.075, 0.010)}
    low, high = model_bench.memory_of_every_comparator(measured, thresholds)
    assert low[14] == pytest.approx(0.075) and high[14] == pytest.approx(0.010)
    assert low[11] == pytest.approx(0.030) and high[11] == pytest.approx(0.005)
    assert low[7] == 0 and high[7] == 0
    # comparator 10, halfway to comparator 12 in slope: 0.025 V/V x 0.5 V
    assert low[9] == pytest.approx(0.025 * 0.5)
    # comparator 13, a third of the way from 12 to 15: slopes 0.05 and 0.1 V/V, then 0.2 and 0.05 V/V
    assert low[12] == pytest.approx((0.05 + (0.1 - 0.05) / 3) * 0.65)
    assert high[12] == pytest.approx((0.025 + (0.2 - 0.025) / 3) * 0.15)
    # swapped copies: the low end of comparator 1 is the high end of comparator 15, sign reversed
    assert low[0] == pytest.approx(-0.010) and high[0] == pytest.approx(-0.075)
    assert low[3] == pytest.approx(-0.005) and high[3] == pytest.approx(-0.030)


def test_memory_of_comparators_13_and_14_from_their_own_measurements():
    thresholds = [(k - 8) * 0.05 for k in range(1, 16)]
    measured = {11: (0.030, 0.005), 12: (0.050, 0.004), 13: (0.060, 0.003), 14: (0.075, 0.010)}
    low, high = model_bench.memory_of_every_comparator(measured, thresholds)
    for index, (shift_low, shift_high) in measured.items():
        assert (low[index], high[index]) == pytest.approx((shift_low, shift_high))
    # comparators 9 to 11 lie between comparator 8, which has none, and comparator 12
    assert low[9] == pytest.approx(0.025 * 0.5) and high[9] == pytest.approx(0.025 / 2 * 0.3)
    assert low[7] == 0 and high[7] == 0
    # comparators 2 and 3 are the swapped copies of 14 and 13
    assert low[1] == pytest.approx(-0.003) and high[1] == pytest.approx(-0.060)
    assert low[2] == pytest.approx(-0.004) and high[2] == pytest.approx(-0.050)


def test_memory_worst_is_the_largest_shift_of_either_sign():
    measured = {11: (0.0144, 0.0006), 12: (0.0300, -0.0020), 13: (0.0570, 0.0027), 14: (0.0831, 0.0019)}
    assert model_bench.memory_worst(measured) == pytest.approx(0.0831)


@pytest.mark.parametrize("measured", [
    {11: (0.01, -0.09), 12: (0.0, 0.0), 13: (0.0, 0.0), 14: (0.05, 0.02)},
    {11: (-0.09, 0.01), 12: (0.0, 0.0), 13: (0.0, 0.0), 14: (0.05, 0.02)},
    {14: (0.05, 0.02), 13: (0.0, 0.0), 12: (0.0, 0.0), 11: (0.01, -0.09)},
    {11: (0.05, 0.02), 12: (0.0, 0.0), 13: (0.0, 0.0), 14: (0.01, -0.09)},
    {11: (0.02, 0.05), 12: (0.0, 0.0), 13: (0.0, 0.0), 14: (-0.09, 0.01)},
])
def test_memory_worst_is_found_in_any_order(measured):
    assert model_bench.memory_worst(measured) == pytest.approx(0.09)


@pytest.mark.parametrize("measured", [
    {11: (0.01, 0.02), 12: (0.01, 0.02), 14: (0.05, 0.02)},
    {},
    {11: (0.01, 0.02), 12: (0.01, 0.02), 13: (float("nan"), 0.0), 14: (0.05, 0.02)},
    {11: (0.01, 0.02), 12: (0.01, 0.02), 13: ("x", 0.0), 14: (0.05, 0.02)},
    {11: (0.01, 0.02), 12: (0.01, 0.02), 13: (0.01,), 14: (0.05, 0.02)},
    {11: (0.01, 0.02), 12: (0.01, 0.02), 13: 0.01, 14: (0.05, 0.02)},
    {11: (0.01, 0.02), 12: (0.01, 0.02), 13: (None, 0.0), 14: (0.05, 0.02)},
])
def test_memory_worst_refuses_a_missing_or_garbled_shift(measured):
    with pytest.raises(ValueError):
        model_bench.memory_worst(measured)


def test_memory_worst_needs_comparators():
    with pytest.raises(ValueError):
        model_bench.memory_worst({11: (0.01, 0.02)}, comparators=())


def test_ramp_window_after_its_two_ends():
    levels, bracket, (start, end) = model_bench.ramp_levels(-0.05)
    step = model_bench.RAMP_STEP
    assert end - start == 31 and end == len(levels)
    window = levels[start:end]
    assert window[0] == pytest.approx(-0.05 - 0.015) and window[-1] == pytest.approx(-0.05 + 0.015)
    assert all(b - a == pytest.approx(step) for a, b in zip(window, window[1:]))
    assert [levels[index] for index in bracket] == [window[0], window[-1]]
    assert bracket[0] == model_bench.RAMP_WARM_CYCLES and bracket[1] == bracket[0] + 1
    assert levels[start - 1] == pytest.approx(window[0] - step)
    assert levels[:model_bench.RAMP_WARM_CYCLES] == [window[0] - step] * model_bench.RAMP_WARM_CYCLES


def test_bracket_control_reads_both_ends_and_goes_on_only_across_the_transition():
    lines = converter.bracket_control((8, 9), 7)
    reads = [line for line in lines if line.startswith("meas tran low0") or line.startswith("meas tran high0")]
    assert reads[0].endswith(f"at={edge(10) + 1e-9:.6e}")     # sample 8 read two edges later
    assert reads[1].endswith(f"at={edge(11) + 1e-9:.6e}")
    assert "if (code_low lt 7) and (code_high ge 7)" in lines
    weights = [line for line in lines if line.startswith("let code_low")][0]
    assert "8 * (low3 gt low_vddd / 2)" in weights and "1 * (low0 gt low_vddd / 2)" in weights
    assert lines.index("resume") < lines.index("else") < lines.index('echo "bracket = outside"')


def test_drift_record_on_the_first_sample_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert drift_record() is True
    for seed, expected in (("1", True), ("0", True), ("2", False), ("3", False)):
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        assert drift_record() is expected
    monkeypatch.setenv("SIGNOFF_SEED", "one")
    with pytest.raises(SpiceError):
        drift_record()


def test_transition_error_in_the_window_and_beyond_it():
    window = [0.001 * index for index in range(11)]
    model = [7] * 5 + [8] * 6              # model's transition at 4.5 mV
    inside = [7] * 7 + [8] * 4             # transistors' at 6.5 mV
    modelled, measured, error = model_bench.transition_error(window, model, inside, 8)
    assert (modelled, measured, error) == pytest.approx((0.0045, 0.0065, 0.002))
    # swapped roles give the same difference
    assert model_bench.transition_error(window, inside, model, 8)[2] == pytest.approx(0.002)
    # all below: the transistors' transition lies above the window, at least 5.5 mV away
    modelled, measured, error = model_bench.transition_error(window, model, [7] * 11, 8)
    assert measured is None and error == pytest.approx(0.010 - 0.0045)
    modelled, measured, error = model_bench.transition_error(window, model, [8] * 11, 8)
    assert measured is None and error == pytest.approx(0.0045)
    with pytest.raises(ValueError):
        model_bench.transition_error(window, [7] * 11, inside, 8)


def test_transition_error_from_the_window_ends_alone():
    window = [0.001 * index for index in range(11)]
    model = [7] * 5 + [8] * 6              # model's transition at 4.5 mV
    modelled, measured, error = model_bench.transition_error(window, model, [7, 7], 8)
    assert measured is None and error == pytest.approx(0.0055)
    modelled, measured, error = model_bench.transition_error(window, model, [8, 9], 8)
    assert measured is None and error == pytest.approx(0.0045)
    with pytest.raises(ValueError):       # ends across the transition need the whole ramp
        model_bench.transition_error(window, model, [7, 8], 8)


def test_sine_phase_puts_the_wanted_phase_at_the_time():
    frequency, time = 125 / (256 * 4e-9), edge(40)
    degrees = converter.sine_phase_degrees(frequency, time, math.pi / 256)
    assert 0 <= degrees < 360
    phase_at_time = math.radians(degrees) + 2 * math.pi * frequency * time
    assert math.sin(phase_at_time) == pytest.approx(math.sin(math.pi / 256), abs=1e-9)
    assert math.cos(phase_at_time) == pytest.approx(math.cos(math.pi / 256), abs=1e-9)
    # a time half a period later flips the sign of the phase it needs
    later = converter.sine_phase_degrees(frequency, time + 0.5 / frequency, math.pi / 256)
    assert (later - degrees) % 360 == pytest.approx(180)
    with pytest.raises(ValueError):
        converter.sine_phase_degrees(0.0, time, 0.0)


def test_sine_sources_are_differential_about_the_common_mode():
    plus, minus = converter.sine_sources((0.4, 1.2e8, 30.0))
    assert plus.startswith("Vinp inp_src 0 sin(0.9 0.2000000 ")
    assert minus.startswith("Vinn inn_src 0 sin(0.9 -0.2000000 ")
    assert plus.split()[-1] == minus.split()[-1] == "30.000000000)"
