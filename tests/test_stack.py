import pytest

from benches.stack import edge_devices, read_columns, trip_room, worst_margin
from kumlet.spice import SpiceError

EDGE = """.subckt comparator_edge inp inn pre_n vbias vcas trim0 trim1 trim2 trim3 out outb vdda vssa
X0 xcore_drain_p inp xcore_source vssa sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
X1 xcore_source inn xcore_drain_n vssa sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
X2 xcore_source inn xcore_drain_n vssa sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
X3 x_p vcas xcore_drain_p vssa sky130_fd_pr__nfet_01v8 w=1.3 l=1
X4 xcore_drain_n vcas x_n vssa sky130_fd_pr__nfet_01v8 w=1.3 l=1
X5 vssa vssa vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1
.ends
"""


def test_worst_margin_known_answer_after_the_start():
    times = [0.0, 1.0, 2.0, 3.0]
    found = worst_margin([0.05, 0.30, 0.20, 0.25], [0.10, 0.10, 0.12, 0.10], times, 1.0)
    assert found[0] == pytest.approx(0.08)
    assert found[1] == 2.0


def test_worst_margin_picks_the_worst_in_either_order():
    times = [0.0, 1.0]
    assert worst_margin([0.3, 0.1], [0.05, 0.05], times, 0.0)[0] == pytest.approx(0.05)
    assert worst_margin([0.1, 0.3], [0.05, 0.05], times, 0.0)[0] == pytest.approx(0.05)


def test_worst_margin_takes_reversed_diffusions_by_magnitude():
    assert worst_margin([-0.3], [0.1], [0.0], 0.0)[0] == pytest.approx(0.2)


def test_worst_margin_without_samples_fails():
    with pytest.raises(SpiceError):
        worst_margin([0.3], [0.1], [0.0], 1.0)


def test_edge_devices_by_their_nets(tmp_path):
    netlist = tmp_path / "edge.spice"
    netlist.write_text(EDGE)
    found = edge_devices(netlist)
    assert found == {"input_p": ["x0"], "input_n": ["x1", "x2"], "cascode_p": ["x3"], "cascode_n": ["x4"]}


def test_edge_devices_missing_a_device_fails(tmp_path):
    netlist = tmp_path / "edge.spice"
    netlist.write_text(EDGE.replace("X3 x_p vcas", "X3 x_p vbias"))
    with pytest.raises(SpiceError, match="cascode_p"):
        edge_devices(netlist)


def test_read_columns_and_a_garbled_file(tmp_path):
    data = tmp_path / "stack.txt"
    data.write_text("0 1.0 0 2.0\n1e-9 1.5 1e-9 2.5\n")
    times, columns = read_columns(data, 2)
    assert times == [0.0, 1e-9]
    assert columns == [[1.0, 1.5], [2.0, 2.5]]
    data.write_text("0 1.0 0\n")
    with pytest.raises(SpiceError):
        read_columns(data, 2)
    data.write_text("")
    with pytest.raises(SpiceError):
        read_columns(data, 2)


def test_trip_room_known_answer():
    period = 4e-9
    times = [period * 2 + 2.5e-9, period * 2 + 3e-9]
    room = trip_room([0.6, 0.6], [1.0, 0.9], [1.1, 0.95], times, 1.8, [2])
    assert room == pytest.approx(1.8 - 0.6 - 0.9)
    with pytest.raises(SpiceError):
        trip_room([0.6], [1.0], [1.0], [0.0], 1.8, [2])
