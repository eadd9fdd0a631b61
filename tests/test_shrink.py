"""Shrink model"""

import numpy as np
import pytest

from model import shrink


def straight_trajectory(step_ps=4.0, input_ps=1200.0, injection_ps=30.0, minimum_ps=60.0, code=32):
    """A ring whose elements each shrink the pulse by exactly step_ps."""
    first = input_ps - injection_ps
    laps = int((first - minimum_ps) // (32 * step_ps)) + 1
    widths = first - 32 * step_ps * np.arange(laps)
    passes = int((first - minimum_ps) // step_ps)
    return shrink.Trajectory(code, input_ps, widths, passes)


def test_codes_of_a_straight_ring_have_the_known_slope_and_offset():
    trajectory = straight_trajectory()
    codes = trajectory.code(np.array([400.0, 800.0, 1200.0]))
    assert np.diff(codes) == pytest.approx([100.0, 100.0])
    assert trajectory.window_shrink_ps() == pytest.approx(4.0)
    # the line through the codes reaches 0 at the injection shrink plus the minimum width
    offset = 400.0 - codes[0] * 4.0
    assert offset == pytest.approx(30.0 + 60.0, abs=4.0)


def test_wider_step_gives_fewer_codes():
    slow = straight_trajectory(step_ps=2.0)
    fast = straight_trajectory(step_ps=4.0)
    assert slow.window_shrink_ps() == pytest.approx(2.0)
    assert slow.code(800.0) - slow.code(400.0) == pytest.approx(2 * (fast.code(800.0) - fast.code(400.0)))


def test_width_outside_the_record_fails():
    trajectory = straight_trajectory()
    with pytest.raises(shrink.ModelError):
        trajectory.code(1500.0)


def test_trajectory_that_does_not_shrink_fails():
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, np.array([1100.0, 1100.0, 900.0]), 200)
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, np.array([1100.0]), 10)


def test_element_shrink_per_lap():
    trajectory = straight_trajectory(step_ps=3.0)
    centres, per_element = trajectory.element_shrink_ps()
    assert per_element == pytest.approx(np.full(per_element.size, 3.0))
    assert np.all(np.diff(centres) < 0)


def test_trim_fit_recovers_known_curve_and_picks_code():
    codes = np.array([0, 16, 32, 48, 63])
    truth = shrink.saturating(shrink.units(codes), 9.0, 40.0, 0.5)
    fit = shrink.fit_trim(codes, truth)
    assert fit.shrink_ps(codes) == pytest.approx(truth, abs=1e-6)
    target = float(shrink.saturating(shrink.units(20), 9.0, 40.0, 0.5))
    assert fit.code_for(target) == 20


def test_trim_fit_needs_rising_shrink():
    with pytest.raises(shrink.ModelError):
        shrink.fit_trim([0, 32, 63], [5.0, 4.0, 3.0])
    with pytest.raises(shrink.ModelError):
        shrink.fit_trim([0, 32], [2.0, 4.0])
