import numpy as np
import pytest

from kumlet import tables
from kumlet.tables import TableError


# SQUARE-LAW DEVICE

def square_law(vgs, k=2e-4, vth=0.5):
    overdrive = vgs - vth
    return overdrive, 0.5 * k * overdrive**2, k * overdrive


def test_device_table_square_law():
    vgs = np.linspace(0.6, 1.8, 121)
    overdrive, current, gm = square_law(vgs)
    gds = 0.02 * current
    cgg = np.full_like(vgs, 10e-15)
    table = tables.device_table(vgs, current, gm, gds, cgg, width=5.0)

    np.testing.assert_allclose(table["gm_id_per_v"], 2 / overdrive, rtol=1e-12)
    np.testing.assert_allclose(table["id_per_w_a_per_um"], current / 5.0, rtol=1e-12)
    np.testing.assert_allclose(table["ft_hz"], gm / (2 * np.pi * 10e-15), rtol=1e-12)
    np.testing.assert_allclose(table["gm_gds"], 100 / overdrive, rtol=1e-12)


def test_device_table_rejects_nonpositive_current():
    vgs = np.linspace(0.0, 1.0, 11)
    current = vgs - 0.5
    with pytest.raises(TableError):
        tables.device_table(vgs, current, np.ones(11), np.ones(11), np.ones(11), 5.0)


def test_check_gm_accepts_square_law_and_catches_factor_two():
    vgs = np.linspace(0.6, 1.8, 241)
    _, current, gm = square_law(vgs)
    tables.check_gm(vgs, current, gm)
    with pytest.raises(TableError):
        tables.check_gm(vgs, current, 2 * gm)


def test_terminal_conductances_source_degeneration():
    vgs = np.linspace(0.6, 1.8, 121)
    _, current, gm = square_law(vgs)
    source = 50.0
    vds = np.full_like(vgs, 0.9)
    zero = np.zeros_like(vgs)
    outer_gm, outer_gds = tables.terminal_conductances(
        vgs, vds, current, gm, zero, zero, vgs - current * source, vds - 2 * current * source)
    np.testing.assert_allclose(outer_gm, gm / (1 + gm * source), rtol=1e-9)
    np.testing.assert_allclose(outer_gds, 0, atol=0)


def test_terminal_conductances_without_resistors():
    vgs = np.linspace(0.6, 1.8, 11)
    _, current, gm = square_law(vgs)
    gds = 0.05 * gm
    vds = np.full_like(vgs, 0.9)
    outer_gm, outer_gds = tables.terminal_conductances(vgs, vds, current, gm, gds, 0.2 * gm, vgs, vds)
    np.testing.assert_allclose(outer_gm, gm)
    np.testing.assert_allclose(outer_gds, gds)


# INTERPOLATION

def test_threshold_constant_current():
    vgs = np.linspace(0.0, 1.0, 201)
    per_width = 1e-7 / 0.5 * np.exp((vgs - 0.42) / 0.04)
    table = {"vgs_v": vgs, "id_per_w_a_per_um": per_width}
    assert tables.threshold(table, 0.5) == pytest.approx(0.42, abs=1e-6)


def test_at_gm_id_takes_last_crossing():
    vgs = np.linspace(0.0, 1.0, 11)
    gm_id = np.array([25, 20, 14, 16, 17, 12, 8, 6, 4, 3, 2], dtype=float)
    per_width = np.logspace(-10, 0, 11)
    table = {"vgs_v": vgs, "gm_id_per_v": gm_id, "id_per_w_a_per_um": per_width, "ft_hz": per_width * 1e15}
    figures = tables.at_gm_id(table, 15.0)
    assert figures["vgs_v"] == pytest.approx(0.44)
    assert figures["id_per_w_a_per_um"] == pytest.approx(10**-5.6)
    with pytest.raises(TableError):
        tables.at_gm_id(table, 30.0)


def test_inverter_delays_ramps():
    vdd = 1.8
    time = np.linspace(0, 7e-9, 7001)
    vin = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9, 4.1e-9, 7e-9], [vdd, vdd, 0, 0, vdd, vdd])
    vout = np.interp(time, [0, 1.03e-9, 1.13e-9, 4.05e-9, 4.25e-9, 7e-9], [0, 0, vdd, vdd, 0, 0])
    figures = tables.inverter_delays(time, vin, vout, vdd)
    assert figures["tplh"] == pytest.approx(30e-12, rel=1e-6)
    assert figures["tphl"] == pytest.approx(100e-12, rel=1e-6)
    assert figures["rise"] == pytest.approx(60e-12, rel=1e-6)
    assert figures["fall"] == pytest.approx(120e-12, rel=1e-6)


def test_inverter_delays_rejects_unsettled_output():
    vdd = 1.8
    time = np.linspace(0, 7e-9, 701)
    vin = np.interp(time, [0, 1e-9, 1.1e-9, 4e-9, 4.1e-9, 7e-9], [vdd, vdd, 0, 0, vdd, vdd])
    vout = np.interp(time, [0, 1e-9, 5e-9, 7e-9], [0, 0, 0.8 * vdd, 0.8 * vdd])
    with pytest.raises(TableError):
        tables.inverter_delays(time, vin, vout, vdd)


# NGSPICE OUTPUT FILES

NAMES = ["v-sweep", "@m.xm.msky130_fd_pr__nfet_01v8[id]", "@m.xm.msky130_fd_pr__nfet_01v8[gm]"]


def write_output(path, header, rows):
    lines = [" ".join(header)] + [" ".join(row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows(count=20):
    return [[f"{0.01 * index:.8e}", f"{1e-6 * index:.8e}", f"{1e-5:.8e}"] for index in range(count)]


def test_read_wrdata_good(tmp_path):
    path = tmp_path / "out.txt"
    write_output(path, NAMES, good_rows())
    columns = tables.read_wrdata(path, NAMES)
    assert columns[NAMES[1]][5] == pytest.approx(5e-6)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(TableError):
        tables.read_wrdata(tmp_path / "out.txt", NAMES)


def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text("")
    with pytest.raises(TableError):
        tables.read_wrdata(path, NAMES)


def test_read_wrdata_wrong_header(tmp_path):
    path = tmp_path / "out.txt"
    write_output(path, NAMES[:2], [row[:2] for row in good_rows()])
    with pytest.raises(TableError):
        tables.read_wrdata(path, NAMES)


@pytest.mark.parametrize("garble", ["text", "ragged", "nan", "short"])
def test_read_wrdata_garbled(tmp_path, garble):
    rows = good_rows()
    if garble == "text":
        rows[7][1] = "Error"
    elif garble == "ragged":
        rows[7] = rows[7][:2]
    elif garble == "nan":
        rows[7][2] = "nan"
    else:
        rows = rows[:3]
    path = tmp_path / "out.txt"
    write_output(path, NAMES, rows)
    with pytest.raises(TableError):
        tables.read_wrdata(path, NAMES)


# DECKS

def test_pfet_deck_is_mirrored(tmp_path):
    condition = tables.CONDITIONS[0]
    deck = tables.device_deck("sky130_fd_pr__pfet_01v8", condition, 0.5, tmp_path, "out.txt")
    assert "vd d 0 -0.9" in deck
    assert "dc vg 0 -1.8 -0.005" in deck
    assert "@m.xm.msky130_fd_pr__pfet_01v8[gm]" in deck
    assert "parameters_fet_tt.spice" in deck and ".temp 27" in deck


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError):
        tables.pdk_root()
