import pytest

from kumlet.transitions import transition_level

STEP = 0.001


def ramp(first, count, step=STEP):
    return [first + index * step for index in range(count)]


def quantize(inputs, thresholds):
    return [sum(1 for level in thresholds if vin > level) for vin in inputs]


# KNOWN ANSWERS
def test_level_lies_midway_between_the_samples_around_it():
    inputs = ramp(0.0, 30)
    codes = quantize(inputs, [0.0123])
    assert transition_level(inputs, codes, 1) == pytest.approx(0.0125, abs=1e-12)


def test_level_scales_with_the_step():
    inputs = ramp(-0.1, 30, 2 * STEP)
    codes = [7 if vin <= -0.0753 else 8 for vin in inputs]
    assert transition_level(inputs, codes, 8) == pytest.approx(-0.1 + 12.5 * 2 * STEP, abs=1e-12)


def test_negative_level():
    inputs = ramp(-0.3603, 21)
    codes = quantize(inputs, [-0.35])
    assert transition_level(inputs, codes, 1) == pytest.approx(-0.3603 + 10.5 * STEP, abs=1e-12)


def test_noisy_transition_counts_every_sample_below():
    inputs = ramp(0.1, 8)
    codes = [9, 9, 10, 9, 10, 9, 10, 10]
    assert transition_level(inputs, codes, 10) == pytest.approx(0.1 + 3.5 * STEP, abs=1e-12)


def test_codes_two_below_count_as_below():
    inputs = ramp(0.1, 6)
    codes = [7, 8, 9, 10, 10, 10]
    assert transition_level(inputs, codes, 10) == pytest.approx(0.1 + 2.5 * STEP, abs=1e-12)
    assert transition_level(inputs, codes, 9) == pytest.approx(0.1 + 1.5 * STEP, abs=1e-12)


def test_level_does_not_follow_the_code_above():
    inputs = ramp(0.0, 10)
    codes = [3] * 4 + [4] * 3 + [5] * 3
    assert transition_level(inputs, codes, 4) == pytest.approx(3.5 * STEP, abs=1e-12)
    assert transition_level(inputs, codes, 5) == pytest.approx(6.5 * STEP, abs=1e-12)


# WINDOWS WITHOUT THE TRANSITION
def test_window_entirely_below_is_refused():
    inputs = ramp(0.0, 10)
    with pytest.raises(ValueError, match="every code is below"):
        transition_level(inputs, [3] * 10, 4)


def test_window_entirely_above_is_refused():
    inputs = ramp(0.0, 10)
    with pytest.raises(ValueError, match="no code below"):
        transition_level(inputs, [4] * 10, 4)


# GARBLED RAMPS
@pytest.mark.parametrize("inputs", [
    [0.0, 0.001, 0.003, 0.004],
    [0.004, 0.003, 0.002, 0.001],
    [0.0, 0.0, 0.0, 0.0],
    [0.0, 0.001, float("nan"), 0.003],
    [0.0, 0.001, "x", 0.003],
    [0.0],
    None,
])
def test_garbled_ramp_is_refused(inputs):
    with pytest.raises(ValueError):
        transition_level(inputs, [0, 0, 1, 1][:len(inputs or [])], 1)


@pytest.mark.parametrize("codes", [[0, 0, 1], [0, 0, 1, 1, 1], [0, 0, 1, 16], [0, -1, 1, 1], [0, 0, 1.0, 1], [0, 0, "1", 1]])
def test_garbled_codes_are_refused(codes):
    with pytest.raises(ValueError):
        transition_level(ramp(0.0, 4), codes, 1)


@pytest.mark.parametrize("code", [0, 16, 1.0, True])
def test_code_without_a_transition_is_refused(code):
    with pytest.raises(ValueError):
        transition_level(ramp(0.0, 4), [0, 0, 1, 1], code)
