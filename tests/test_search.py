import pytest

from kumlet.search import SearchError, bisect, trim_search

LSB = 0.05


class Synthetic:
    """Comparators with T(code) = centre + sign x (code - 7.5) x step, in volts."""

    def __init__(self, centres, signs, step):
        self.centres = centres
        self.signs = signs
        self.step = step
        self.calls = 0

    def threshold(self, index, code):
        return self.centres[index] + self.signs[index] * (code - 7.5) * self.step

    def __call__(self, codes, pairs):
        self.calls += 1
        return [level > self.threshold(index, codes[index]) for index, level in pairs]


def test_bisection_finds_a_known_threshold():
    comparator = Synthetic([0.0123], [1], 0.01)
    found = bisect(comparator, [8], [0.0], 0.05, 12)
    assert found[0] == pytest.approx(comparator.threshold(0, 8), abs=0.1 / 2**12)


def test_bisection_keeps_comparators_apart():
    comparator = Synthetic([0.021, -0.013], [1, 1], 0.0)
    found = bisect(comparator, [8, 8], [0.0, 0.0], 0.05, 14)
    assert found[0] == pytest.approx(0.021, abs=1e-5)
    assert found[1] == pytest.approx(-0.013, abs=1e-5)
    swapped = bisect(Synthetic([-0.013, 0.021], [1, 1], 0.0), [8, 8], [0.0, 0.0], 0.05, 14)
    assert swapped == pytest.approx(list(reversed(found)), abs=1e-5)


def test_bisection_widens_a_window_that_misses():
    comparator = Synthetic([0.062], [1], 0.0)
    found = bisect(comparator, [8], [0.0], 0.0375, 10, widen=2)
    assert found[0] == pytest.approx(0.062, abs=1e-3)


def test_bisection_fails_without_a_bracket():
    comparator = Synthetic([0.5], [1], 0.0)
    with pytest.raises(SearchError, match="no bracket"):
        bisect(comparator, [8], [0.0], 0.0375, 6, widen=2)


def test_short_probe_answer_fails():
    with pytest.raises(SearchError):
        bisect(lambda codes, pairs: [True], [8, 8], [0.0, 0.0], 0.05, 4)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("offset_steps", [-6.3, -2.5, 0.2, 0.45, 3.7, 6.9])
def test_trim_lands_on_the_nearest_code(sign, offset_steps):
    step = 0.19 * LSB
    comparator = Synthetic([0.1 + offset_steps * step], [sign], step)
    code = trim_search(comparator, [0.1], [sign], [step])[0]
    residual = abs(comparator.threshold(0, code) - 0.1)
    best = min(abs(comparator.threshold(0, c) - 0.1) for c in range(16))
    assert residual == pytest.approx(best)
    assert residual <= step / 2 + 1e-12


def test_trim_rounds_up_past_half_a_step():
    step = 0.01
    # T(c) = 0.1 + (c - 7.5) x step, so code 9 sits 0.015 above 0.1 and code 8 0.005 above
    comparator = Synthetic([0.1], [1], step)
    assert trim_search(comparator, [0.1 + 0.011], [1], [step]) == [9]
    assert trim_search(comparator, [0.1 + 0.009], [1], [step]) == [8]


def test_swapped_comparator_trims_the_other_way():
    step = 0.01
    comparator = Synthetic([0.0, 0.0], [1, -1], step)
    codes = trim_search(comparator, [0.032, 0.032], [1, -1], [step, step])
    assert codes == [11, 4]


def test_trim_uses_five_runs():
    comparator = Synthetic([0.0] * 15, [1] * 15, 0.01)
    trim_search(comparator, [0.0] * 15, [1] * 15, [0.01] * 15)
    assert comparator.calls == 5


def test_trim_rejects_a_bad_sign():
    with pytest.raises(ValueError):
        trim_search(Synthetic([0.0], [1], 0.01), [0.0], [0], [0.01])
