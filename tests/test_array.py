"""The input path that a probe draws between evaluation windows."""

import math

import pytest

from kumlet.array import Core, INPUT_EDGE, INPUT_LEAD, PATH_POINTS, PERIOD, edge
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


def test_band_limited_move_is_half_a_cosine_between_edges():
    core = bare_core(now=edge(3) + 2.55e-9, cycle=4, level=0.1)
    core._append(-0.4)                     # the previous edge is past: a step
    core._append(0.3, band_limited=True)   # from edge 4 to edge 5 along the cosine
    path = core.points[-(PATH_POINTS + 1):]
    assert path[0] == (edge(4), -0.4)
    assert path[-1][0] == pytest.approx(edge(5))
    assert path[-1][1] == pytest.approx(0.3)
    middle = path[PATH_POINTS // 2]
    assert middle[0] == pytest.approx(edge(4) + PERIOD / 2)
    assert middle[1] == pytest.approx(-0.05)          # halfway in level at half the period
    quarter = path[PATH_POINTS // 4]
    assert quarter[1] == pytest.approx(-0.4 + 0.7 * (1 - math.cos(math.pi / 4)) / 2)
    assert all(b[1] > a[1] for a, b in zip(path, path[1:]))    # rising all the way, no overshoot


def test_band_limited_move_falls_the_other_way():
    core = bare_core(now=edge(3) + 2.55e-9, cycle=4, level=0.1)
    core._append(0.35)
    core._append(-0.2, band_limited=True)
    path = core.points[-(PATH_POINTS + 1):]
    assert all(b[1] < a[1] for a, b in zip(path, path[1:]))
    assert path[-1][1] == pytest.approx(-0.2)


def test_band_limited_move_steps_where_the_previous_edge_is_past():
    core = bare_core(now=edge(3) + 2.55e-9, cycle=4, level=0.1)
    core._append(-0.4, band_limited=True)
    assert core.points[-2:] == [(edge(4) - INPUT_LEAD, 0.1), (edge(4) - INPUT_LEAD + INPUT_EDGE, -0.4)]


def test_window_in_the_past_fails():
    core = bare_core(now=edge(4), cycle=4, level=0.1)
    with pytest.raises(SpiceError):
        core._append(0.2, band_limited=True)
