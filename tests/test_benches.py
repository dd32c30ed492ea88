import pytest

from kumlet.array import trim_bits
from kumlet.benches import header_at, select, sizings
from kumlet.spice import SpiceError

HEADER = """* tt
.option seed=3
.temp -40
.param vdd=1.62
.param vddd=1.62
"""


def test_sizings_cover_the_upper_half():
    found = sizings()
    assert sorted(found) == list(range(8))
    assert found[7] == ("comparator_edge", "")
    assert "w_inp=6" in found[0][1]


def test_sizings_fail_on_a_short_netlist(tmp_path):
    path = tmp_path / "flash.spice"
    path.write_text("X8 vinp vinn eval pre_n vbias a b c d t8 t8_b vdda vssa comparator\n")
    with pytest.raises(SpiceError):
        sizings(path)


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
