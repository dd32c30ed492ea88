import math

import pytest

from benches.trim import step_figures
from kumlet.linearity import LSB


def test_step_figures_of_a_bowed_bank():
    steps = [0.2] * 15
    steps[0] = 0.26
    levels = [0.0]
    for step in steps:
        levels.append(levels[-1] + step * LSB)
    found, mean, bow = step_figures(levels)
    assert found == pytest.approx(steps)
    assert mean == pytest.approx(3.06 / 15)
    assert bow == pytest.approx(0.26 / 0.204)


@pytest.mark.parametrize("levels", [
    [0.01 * code for code in range(15)],
    [0.01 * code for code in range(15)] + [math.nan],
    [-0.01 * code for code in range(16)],
])
def test_step_figures_refuse_a_bad_bank(levels):
    with pytest.raises(ValueError):
        step_figures(levels)
