import pytest

from kumlet.conversion import converter_ramp, ideal_code, ramp_faults, read_columns

LSB = 0.05


def ramp(count=73, start=-0.45, step=0.0125):
    inputs = [start + index * step for index in range(count)]
    return inputs, [ideal_code(vin) for vin in inputs]


def test_ideal_code_of_known_inputs():
    assert ideal_code(0.026) == 8
    assert ideal_code(-0.026) == 7
    assert ideal_code(0.126) == 10
    assert ideal_code(-0.45) == 0
    assert ideal_code(0.45) == 15


def test_clean_ramp_has_no_fault():
    inputs, codes = ramp()
    result = ramp_faults(inputs, codes)
    assert result["code_error_max"] == 0
    assert result["code_faults"] == 0
    assert result["span"][15][1] == pytest.approx(0.45)
    assert result["span"][0][0] == pytest.approx(-0.45)


@pytest.mark.parametrize("first, second", [(1, 2), (2, 1)])
def test_largest_error_in_either_order(first, second):
    inputs, codes = ramp()
    codes[20] = min(15, codes[20] + first)
    codes[50] = max(0, codes[50] - second)
    assert ramp_faults(inputs, codes)["code_error_max"] == 2


def test_missing_code_and_reversal_are_counted():
    inputs, codes = ramp()
    codes = [9 if code == 8 else code for code in codes]
    result = ramp_faults(inputs, codes)
    assert result["missing"] == [8]
    inputs, codes = ramp()
    index = codes.index(5)
    codes[index + 1] = 4
    result = ramp_faults(inputs, codes)
    assert result["reversals"] >= 1
    assert result["code_faults"] == len(result["missing"]) + result["reversals"]


def test_falling_or_bad_input_fails():
    inputs, codes = ramp()
    with pytest.raises(ValueError):
        ramp_faults(list(reversed(inputs)), codes)
    with pytest.raises(ValueError):
        ramp_faults(inputs, codes[:-1])
    with pytest.raises(ValueError):
        ramp_faults(inputs, [16] * len(inputs))


def waveform(path, codes, period=4e-9, vddd=1.8):
    """wrdata rows of clk, vin, dout0..3 and vddd for a stepped ramp."""
    lines = []
    points = 40
    for cycle in range(len(codes) + 4):
        for point in range(points):
            time = cycle * period + point * period / points
            clk = vddd if point < points // 2 else 0.0
            vin = -0.45 + 0.0125 * (cycle - 1)
            code = codes[min(max(cycle - 3, 0), len(codes) - 1)]
            bits = [vddd * ((code >> bit) & 1) for bit in range(4)]
            values = [clk, vin] + bits + [vddd]
            lines.append(" ".join(f"{time:.6e} {value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_codes_are_read_two_edges_late(tmp_path):
    codes = [3, 7, 11, 15]
    path = tmp_path / "conversion.txt"
    waveform(path, codes)
    rows = read_columns(path, 7)
    inputs, read = converter_ramp(rows, first=0, count=4)
    assert read == codes
    assert inputs[1] > inputs[0]


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "conversion.txt"
    path.write_text("0 1 2\n")
    with pytest.raises(ValueError):
        read_columns(path, 7)
    path.write_text("")
    with pytest.raises(ValueError):
        read_columns(path, 7)
    with pytest.raises(OSError):
        read_columns(tmp_path / "missing.txt", 7)
