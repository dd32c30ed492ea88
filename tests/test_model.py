import pathlib
import re

import numpy as np
import pytest

from kumlet import model
from kumlet.spectrum import CYCLES, coherent_sine, sndr_db

CASES = pathlib.Path(__file__).parent / "cases"
LSB = model.LSB
IDEAL = model.ideal_thresholds()
MARGIN = 0.001


def prepare(folder, thresholds=IDEAL, window=0.0, memory_low=0.0, memory_high=0.0, seed=1):
    model.write_parameters(folder / model.PARAMETERS, thresholds, window, memory_low, memory_high, seed)
    return folder


def reference_codes(inputs, thresholds=IDEAL):
    return (np.asarray(inputs)[:, None] > np.asarray(thresholds)).sum(axis=1).tolist()


@pytest.fixture(scope="module")
def ideal_sine(tmp_path_factory):
    return model.sine_sndr(prepare(tmp_path_factory.mktemp("ideal")))


# CONVERSION
def test_ideal_model_is_the_ideal_quantizer(ideal_sine):
    result, codes = ideal_sine
    reference = reference_codes(coherent_sine())
    assert codes == reference
    assert result == pytest.approx(sndr_db(reference, CYCLES), abs=0.1)
    assert result == pytest.approx(25.6, abs=0.05)


def outer_memory(shift):
    """Shift of comparator 15 after a cycle at the low end, mirrored onto comparator 1."""
    low, high = [0.0] * 15, [0.0] * 15
    low[14], high[0] = shift, -shift
    return {"memory_low": low, "memory_high": high}


def test_memory_of_the_outer_comparators_lowers_the_sndr(tmp_path, ideal_sine):
    # every top sample of this sine follows one near the bottom, so code 15 is lost
    result, codes = model.sine_sndr(prepare(tmp_path, **outer_memory(1.2 * LSB)))
    assert 15 not in codes and 0 not in codes
    assert result < ideal_sine[0] - 3


def test_bubble_from_swapped_thresholds_is_corrected(tmp_path):
    swapped = list(IDEAL)
    swapped[6], swapped[7] = swapped[7], swapped[6]
    inputs = [-0.1025 + index * 0.005 for index in range(31)]
    codes = model.run(prepare(tmp_path, thresholds=swapped), inputs)
    assert codes == reference_codes(inputs)
    assert 7 in codes


def test_samples_keep_their_order(tmp_path):
    inputs = [-0.375 + 0.05 * code for code in (0, 15, 3, 3, 12, 8, 7, 1)]
    assert model.run(prepare(tmp_path), inputs) == [0, 15, 3, 3, 12, 8, 7, 1]


# KICKBACK MEMORY
MEMORY_LOW = 0.02
MEMORY_HIGH = 0.03


@pytest.mark.parametrize("previous, level, below, shift", [
    (-0.4, IDEAL[14], 14, MEMORY_LOW),
    (0.4, IDEAL[14], 14, MEMORY_HIGH),
    (0.4, IDEAL[0], 0, MEMORY_HIGH),
    (-0.4, IDEAL[0], 0, MEMORY_LOW),
    (-0.4, IDEAL[7], 7, MEMORY_LOW),
    (0.0, IDEAL[14], 14, MEMORY_LOW * 0.35 / 0.75),
    (0.3, IDEAL[11], 11, MEMORY_HIGH * 0.1 / 0.2),
])
def test_previous_sample_shifts_the_threshold(tmp_path, previous, level, below, shift):
    folder = prepare(tmp_path, memory_low=MEMORY_LOW, memory_high=MEMORY_HIGH)
    inputs = [previous, level + shift - MARGIN, previous, level + shift + MARGIN]
    codes = model.run(folder, inputs)
    assert codes[1] == below
    assert codes[3] == below + 1


def test_first_sample_after_reset_has_no_memory(tmp_path):
    folder = prepare(tmp_path, memory_low=MEMORY_LOW, memory_high=MEMORY_HIGH)
    level = IDEAL[14] + MARGIN
    assert model.run(folder, [level, -0.4, level]) == [15, 0, 14]


# METASTABILITY
def test_same_seed_gives_the_same_codes(tmp_path):
    inputs = coherent_sine(samples=256, cycles=63)
    first = model.run(prepare(tmp_path, window=0.01, seed=7), inputs)
    again = model.run(prepare(tmp_path, window=0.01, seed=7), inputs)
    other = model.run(prepare(tmp_path, window=0.01, seed=8), inputs)
    assert first == again
    assert first != other
    assert first != reference_codes(inputs)
    assert max(abs(a - b) for a, b in zip(first, reference_codes(inputs))) == 1


def test_window_leaves_far_inputs_alone(tmp_path):
    inputs = [level + 0.025 for level in IDEAL]
    assert model.run(prepare(tmp_path, window=0.02, seed=3), inputs) == list(range(1, 16))


# TRANSITIONS
def test_ramp_transitions_of_the_ideal_model(tmp_path):
    windows = [(code, [IDEAL[code - 1] - 0.0104 + index * 0.001 for index in range(21)]) for code in (7, 8, 9)]
    levels = model.ramp_transitions(prepare(tmp_path), windows)
    assert levels == pytest.approx([IDEAL[code - 1] + 0.0001 for code in (7, 8, 9)], abs=1e-9)


def test_ramp_windows_keep_their_memory_apart(tmp_path):
    # Comparator 1 right after the top of a ramp near comparator 15 would read 47 mV low
    windows = [(code, [IDEAL[code - 1] - 0.0104 + index * 0.001 for index in range(21)]) for code in (15, 1)]
    levels = model.ramp_transitions(prepare(tmp_path, **outer_memory(LSB)), windows)
    assert levels == pytest.approx([IDEAL[14] + 0.0001, IDEAL[0] + 0.0001], abs=1e-9)


def test_ramp_window_without_its_transition_is_refused(tmp_path):
    windows = [(8, [0.1 + index * 0.001 for index in range(5)])]
    with pytest.raises(ValueError):
        model.ramp_transitions(prepare(tmp_path), windows)


# PARAMETERS
def included_values(path):
    """The values of the model's include file, by name, read back as Python numbers."""
    text = path.read_text()
    found = {name: float(value) for name, value in re.findall(r"localparam \w+ (\w+) = (\S+);", text)}
    for name, body in re.findall(r"real (\w+) \[1:15\] = '\{[^\n]*\n(.*?)\n\};", text, re.S):
        found[name] = [float(line.split("//")[0].strip().rstrip(",")) for line in body.splitlines()]
    return found


def test_include_holds_the_values_written(tmp_path):
    path = tmp_path / model.PARAMETERS
    thresholds = [level + 0.001 * k for k, level in enumerate(IDEAL)]
    low = [0.001 * k for k in range(15)]
    high = [-0.002 * k / 3 for k in range(15)]
    model.write_parameters(path, thresholds, 9.406605447479118e-06, low, high, 42, full_scale=0.41)
    assert included_values(path) == {
        "FULL_SCALE": 0.41, "WINDOW": 9.406605447479118e-06, "SEED": 42,
        "threshold": thresholds, "memory_low": low, "memory_high": high,
    }


def test_parameter_file_reads_as_written():
    assert model.read_parameters(CASES / "encoder_bubbles.params") == {
        "thresholds": [-0.3, -0.35, -0.25, -0.2, -0.15, -0.1, -0.05, 0.05, 0.0, 0.1, 0.15, 0.2, 0.25, 0.35, 0.3],
        "window": 0.0, "memory_low": [0.0] * 15, "memory_high": [0.0] * 15, "full_scale": 0.4, "seed": 3,
    }


def test_include_from_a_parameter_file(tmp_path):
    assert model.main([str(CASES / "encoder_bubbles.params"), str(tmp_path)]) == 0
    # pairs 1 and 2, 8 and 9, 14 and 15 swapped: the encoder corrects the bubbles
    inputs = [-0.375 + 0.05 * code for code in range(16)]
    assert model.run(tmp_path, inputs) == list(range(16))


@pytest.mark.parametrize("arguments", [
    {"thresholds": IDEAL[:14]}, {"thresholds": IDEAL[:14] + [0.4]}, {"thresholds": IDEAL[:14] + [float("nan")]},
    {"window": -0.001}, {"window": float("inf")}, {"seed": 1.5}, {"seed": True}, {"seed": 2**31},
    {"memory_low": "x"}, {"memory_high": [0.0] * 14},
])
def test_bad_parameters_are_not_written(tmp_path, arguments):
    values = {"thresholds": IDEAL, "window": 0.0, "memory_low": 0.0, "memory_high": 0.0, "seed": 1}
    values.update(arguments)
    with pytest.raises(ValueError):
        model.write_parameters(tmp_path / model.PARAMETERS, **values)
    assert not (tmp_path / model.PARAMETERS).exists()


@pytest.mark.parametrize("case", ["model_parameters_garbled.params", "model_parameters_missing.params"])
def test_garbled_parameter_file_fails(tmp_path, case):
    with pytest.raises(ValueError):
        model.read_parameters(CASES / case)
    assert model.main([str(CASES / case), str(tmp_path)]) == 1
    with pytest.raises(model.ModelError, match="no parameters"):
        model.run(tmp_path, [0.0, 0.1])


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"(?m)^localparam real WINDOW = .*\n", "", text),
    lambda text: text.replace("0.05,  // 9", "0.0x5,  // 9"),
    lambda text: re.sub(r"(?m)^.*// 14\n", "", text, count=1),
])
def test_include_with_a_missing_or_garbled_parameter_fails(tmp_path, edit):
    path = prepare(tmp_path) / model.PARAMETERS
    text = path.read_text()
    assert edit(text) != text
    path.write_text(edit(text))
    with pytest.raises(model.ModelError, match="iverilog"):
        model.run(tmp_path, [0.0, 0.1])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.run(tmp_path, [0.0, 0.1])


@pytest.mark.parametrize("inputs", [[], [0.0, float("nan")], [0.0, "x"]])
def test_garbled_inputs_are_refused(tmp_path, inputs):
    with pytest.raises(ValueError):
        model.run(prepare(tmp_path), inputs)


# SIMULATOR OUTPUT
@pytest.mark.parametrize("written, message", [(None, "no codes"), ("3\n", "1 codes for 2"), ("3\n17\n", "out of range"),
                                              ("3\nx\n", "not a code")])
def test_bad_simulator_output_fails(tmp_path, monkeypatch, written, message):
    def simulate(command, folder):
        if command[0] == "vvp" and written is not None:
            (folder / model.OUTPUT).write_text(written)

    monkeypatch.setattr(model, "_call", simulate)
    with pytest.raises(model.ModelError, match=message):
        model.run(prepare(tmp_path), [0.0, 0.1])
