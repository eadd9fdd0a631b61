"""Shrink model"""

import numpy as np
import pytest

from model import shrink

PAIRS = 16


def ring(input_ps=1200.0, injection_ps=30.0, death_ps=60.0, pair_ps=8.0, offsets=None, code=32):
    """Trajectory of an exact pair-by-pair ring, recorded at every odd tap."""
    offsets = np.zeros(PAIRS) if offsets is None else np.asarray(offsets, float)
    widths = [input_ps - injection_ps]
    while True:
        step = pair_ps + offsets[(len(widths) - 1) % PAIRS]
        if widths[-1] - step < death_ps:
            passes = int(2 * (len(widths) - 1 + (widths[-1] - death_ps) / step))
            break
        widths.append(widths[-1] - step)
    elements = 2 * np.arange(len(widths))
    return shrink.Trajectory(code, input_ps, elements, widths, passes)


def test_uniform_ring_has_the_known_slope_and_offset():
    model = shrink.RingModel(ring())
    codes = model.code(np.array([400.0, 800.0, 1200.0]))
    assert np.diff(codes) == pytest.approx([100.0, 100.0], abs=0.01)
    assert model.window_shrink_ps() == pytest.approx(4.0, abs=0.001)
    # the line through the codes reaches 0 at the injection shrink plus the death width
    assert 400.0 - codes[0] * 4.0 == pytest.approx(30.0 + 60.0, abs=4.0)


def test_halving_the_shrink_doubles_the_code_span():
    slow = shrink.RingModel(ring(pair_ps=4.0))
    fast = shrink.RingModel(ring(pair_ps=8.0))
    assert slow.window_shrink_ps() == pytest.approx(2.0, abs=0.001)
    span = slow.code(800.0) - slow.code(400.0)
    assert span == pytest.approx(2 * (fast.code(800.0) - fast.code(400.0)), abs=0.02)


def test_offsets_of_the_coupling_tile_are_found():
    offsets = np.full(PAIRS, -1.0)
    offsets[15] = 15.0
    model = shrink.RingModel(ring(offsets=offsets))
    assert model.offsets_ps == pytest.approx(offsets, abs=0.01)
    # a fresh pulse enters at tap 31, so its code follows the offsets from there
    exact = ring(input_ps=700.0, offsets=offsets)
    assert model.code(700.0) == pytest.approx(exact.passes, abs=1.0)


def test_coupling_tile_near_the_runt_leaves_the_offsets_alone():
    # the tile shrinks a narrow pulse far more, as on transistors
    offsets = np.zeros(PAIRS)
    offsets[0], offsets[15] = -4.0, 4.0
    widths, width = [1170.0], 1170.0
    while width > 120.0:
        place = (len(widths) - 1) % PAIRS
        width -= 8.0 + offsets[place] + (0.1 * max(0.0, 320.0 - width) if place == 15 else 0.0)
        widths.append(width)
    elements = 2 * np.arange(len(widths))
    model = shrink.RingModel(shrink.Trajectory(32, 1200.0, elements, widths, int(elements[-1]) + 4))
    assert model.offsets_ps == pytest.approx(offsets, abs=0.2)


def test_lap_model_without_places_is_off_but_this_one_is_not():
    offsets = np.zeros(PAIRS)
    offsets[15] = 20.0
    offsets -= offsets.mean()
    model = shrink.RingModel(ring(offsets=offsets))
    for width in (450.0, 650.0, 900.0):
        assert model.code(width) == pytest.approx(ring(input_ps=width, offsets=offsets).passes, abs=1.0)


def test_width_dependent_shrink_is_followed():
    # shrink grows as the pulse narrows, like the slow tail near the rail
    widths, width = [1170.0], 1170.0
    while width > 200.0:
        width -= 6.0 + 3000.0 / width
        widths.append(width)
    elements = 2 * np.arange(len(widths))
    trajectory = shrink.Trajectory(32, 1200.0, elements, widths, int(elements[-1]) + 6)
    model = shrink.RingModel(trajectory)
    assert model.mean_shrink_ps(300.0) > model.mean_shrink_ps(1000.0)
    assert model.code(1200.0) == pytest.approx(elements[-1] + 6, abs=0.01)


def test_trajectory_that_does_not_shrink_fails():
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, [0, 32, 64], [1100.0, 1106.0, 900.0], 200)
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, [0, 32, 64], [1100.0, 1100.5, 1101.0], 200)
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, [0], [1100.0], 10)
    with pytest.raises(shrink.ModelError):
        shrink.Trajectory(32, 1200.0, [0, 32], [1100.0, 990.0, 900.0], 10)


def test_slight_widening_next_to_the_injection_is_accepted():
    offsets = np.zeros(PAIRS)
    offsets[0], offsets[1:] = -8.5, 8.5 / 15
    trajectory = ring(offsets=offsets)
    assert trajectory.widths_ps[1] > trajectory.widths_ps[0]
    model = shrink.RingModel(trajectory)
    assert model.code(1200.0) == pytest.approx(trajectory.passes, abs=0.01)


def test_model_needs_full_laps():
    short = shrink.Trajectory(32, 1200.0, [0, 2, 4, 6], [1170.0, 1160.0, 1150.0, 1140.0], 200)
    with pytest.raises(shrink.ModelError):
        shrink.RingModel(short)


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


def test_first_lap_term_stops_where_the_input_ends():
    # pairs 0 to 15 of the first lap shrink 1 ps less than a steady lap
    trajectory = ring(pair_ps=8.0, offsets=np.zeros(PAIRS))
    widths = np.array(trajectory.widths_ps)
    widths[1:PAIRS + 1] += np.arange(1, PAIRS + 1) * 1.0
    widths[PAIRS + 1:] += PAIRS * 1.0
    with_delay = shrink.Trajectory(32, 1200.0, trajectory.elements, widths, trajectory.passes, 50.0)
    model = shrink.RingModel(with_delay)
    assert model.first_lap_ps[:PAIRS] == pytest.approx(-np.ones(PAIRS), abs=0.05)
    assert model._first_pairs(400.0) == 4
    assert model._first_pairs(2000.0) == PAIRS
    # A 400 ps input carries the term for 4 pairs instead of 16, 12 ps or
    # 3 elements less; the 1200 ps reference for 12 instead of 16, which
    # moves the tail by 1 element.
    without = shrink.RingModel(shrink.Trajectory(32, 1200.0, trajectory.elements, widths, trajectory.passes))
    assert without._first_pairs(400.0) == PAIRS
    assert model.code(400.0) == pytest.approx(without.code(400.0) - 2.0, abs=0.05)


def injection(input_ps):
    """Injection shrink of a coupling tile whose pull-down stack charges
    while start_n is low, so that longer inputs lose less."""
    return 20.0 - 4.0 * (1.0 - np.exp(-(input_ps - 300.0) / 300.0))


def test_injection_shrink_follows_the_input_width():
    reference = ring(injection_ps=injection(1200.0))
    entry_inputs = np.array([300.0, 450.0, 650.0, 900.0])
    entry = shrink.Entry(entry_inputs, entry_inputs - injection(entry_inputs))
    model = shrink.RingModel(reference, entry)
    constant = shrink.RingModel(reference)
    recorded = np.append(entry_inputs, 1200.0)
    assert model.injection_ps(recorded) == pytest.approx(injection(recorded))
    assert model.injection_ps(250.0) == pytest.approx(injection(300.0))

    # On an even ring of 4 ps elements a pulse that leaves tap 31 4 ps wider
    # passes one element more. The reference fixes where codes fall, so the
    # model is exact at the entry inputs, and without them it reads
    # (s(W) - s(1200)) / 4 codes high.
    for width in entry_inputs:
        expected = reference.passes + (injection(1200.0) - injection(width) + width - 1200.0) / 4.0
        assert model.code(width) == pytest.approx(expected, abs=0.01)
        assert constant.code(width) - model.code(width) == pytest.approx(
            (injection(width) - injection(1200.0)) / 4.0, abs=0.01)
    assert constant.code(450.0) - model.code(450.0) > 0.5

    # between the entry inputs the interpolation misses by little
    for width in (400.0, 600.0, 800.0, 1000.0):
        exact = ring(input_ps=width, injection_ps=injection(width))
        assert model.code(width) == pytest.approx(exact.passes, abs=1.0)
        expected = reference.passes + (injection(1200.0) - injection(width) + width - 1200.0) / 4.0
        assert model.code(width) == pytest.approx(expected, abs=0.1)


def test_entry_runs_need_one_width_each():
    with pytest.raises(shrink.ModelError):
        shrink.Entry([300.0, 450.0], [314.0])
    with pytest.raises(shrink.ModelError):
        shrink.Entry([300.0, 300.0], [314.0, 315.0])
    with pytest.raises(shrink.ModelError):
        shrink.Entry([300.0, 450.0], [314.0, float("nan")])


def test_codes_carry_no_offset_against_the_converter():
    # The converter counts whole elements, and a reference dies anywhere
    # within its last one. The model gives each reference's own code, stays
    # within one code of every input and is off by nothing on average.
    widths = 700.0 + np.arange(0.0, 40.0, 0.5)
    exact = np.array([ring(input_ps=width).passes for width in widths])
    errors = []
    for reference_ps in 1200.0 + np.arange(0.0, 4.0, 0.25):
        reference = ring(input_ps=reference_ps)
        model = shrink.RingModel(reference)
        assert model.code(reference_ps) == pytest.approx(reference.passes, abs=1e-9)
        errors.append(model.code(widths) - exact)
    errors = np.array(errors)
    assert np.max(np.abs(errors)) < 1.0
    assert abs(errors.mean()) < 0.05


def test_moved_entry_adds_to_every_injection_shrink():
    entry = shrink.Entry([450.0, 300.0], [460.0, 312.0])
    moved = entry.moved(2.5)
    assert list(moved.inputs_ps) == [300.0, 450.0]
    assert list(moved.inputs_ps - moved.widths_ps) == pytest.approx([-9.5, -7.5])
    assert list(entry.widths_ps) == [312.0, 460.0]
