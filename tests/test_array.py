"""The input that a probe draws for its evaluation windows."""

import pytest

from kumlet.array import Core, INPUT_EDGE, INPUT_LEAD, edge
from kumlet.spice import SpiceError


def bare_core(now, cycle, level):
    core = object.__new__(Core)
    core.now = now
    core.cycle = cycle
    core.points = [(0.0, level)]
    return core


def test_step_lands_before_the_edge():
    core = bare_core(now=edge(3) + 2.55e-9, cycle=4, level=0.1)
    assert core._append(-0.4) == 4
    assert core.points[-2:] == [(edge(4) - INPUT_LEAD, 0.1), (edge(4) - INPUT_LEAD + INPUT_EDGE, -0.4)]


def test_window_in_the_past_fails():
    core = bare_core(now=edge(4), cycle=4, level=0.1)
    with pytest.raises(SpiceError):
        core._append(0.2)
