"""Model codes for the engine search"""

import math

import numpy as np

import pytest

from model import calibration, measure, shrink


class LineRing:
    """Stand-in ring model whose code is (W - W0) / S."""

    def __init__(self, offset_ps, shrink_ps):
        self.offset_ps, self.shrink_ps = offset_ps, shrink_ps

    def code(self, width_ps):
        return (width_ps - self.offset_ps) / self.shrink_ps


def test_codes_follow_the_fit_between_block_runs():
    fit = shrink.TrimFit(scale=20.0, knee=100.0, floor=0.0)
    models = {code: LineRing(200.0, float(fit.shrink_ps(code))) for code in (16, 32, 48, 63)}
    codes_400, codes_800 = calibration.model_codes(fit, models)
    for code in (0, 20, 37, 63):
        expected = 400.0 / float(fit.shrink_ps(code))
        assert codes_800[code] - codes_400[code] == pytest.approx(expected, rel=1e-9)
        assert codes_400[code] == pytest.approx(200.0 / float(fit.shrink_ps(code)), rel=1e-9)


def test_block_run_codes_are_kept_exactly():
    fit = shrink.TrimFit(scale=20.0, knee=100.0, floor=0.0)
    models = {16: LineRing(180.0, 2.0), 48: LineRing(220.0, 5.0)}
    codes_400, codes_800 = calibration.model_codes(fit, models)
    assert codes_400[16] == pytest.approx(110.0)
    assert codes_800[48] == pytest.approx(116.0)


def test_no_shrink_reads_as_overflow():
    fit = shrink.TrimFit(scale=10.0, knee=50.0, floor=-1.0)
    models = {32: LineRing(200.0, float(fit.shrink_ps(32)))}
    _, codes_800 = calibration.model_codes(fit, models)
    assert float(fit.shrink_ps(0)) < 0
    assert codes_800[0] > 480 and not math.isnan(codes_800[0])


class EdgeRing:
    """Stand-in ring model whose transitions lie at the given inputs, with
    4 ps steps beyond them."""

    def __init__(self, edges_ps):
        self.edges_ps = np.asarray(edges_ps, float)

    def code(self, width_ps):
        width = np.asarray(width_ps, float)
        first, last = self.edges_ps[0], self.edges_ps[-1]
        inside = np.interp(width, self.edges_ps, np.arange(self.edges_ps.size))
        return np.where(width < first, (width - first) / 4.0,
                        np.where(width > last, self.edges_ps.size - 1 + (width - last) / 4.0, inside))


def bowed(depth_ps, steps=226):
    """Transitions 4 ps apart from 300 to 1200 ps, their middle bowed
    depth_ps below a straight line by a parabola, whose least-squares line
    keeps the 4 ps slope."""
    index = np.arange(steps)
    centre = (steps - 1) / 2
    return 300.0 + 4.0 * index + depth_ps * (((index - centre) / centre) ** 2 - 1)


def test_straight_transfer_has_no_inl_and_converter_codes_read_against_it():
    found, converter = calibration.transfer_inl(LineRing(200.0, 4.0), [300.0, 800.0], [22, 150])
    assert found == pytest.approx(0.0, abs=0.01)
    assert converter == pytest.approx([-3.0, 0.0], abs=0.01)

    # twice the step halves the codes of the line
    found, converter = calibration.transfer_inl(LineRing(200.0, 8.0), [800.0, 800.0], [75, 150])
    assert converter == pytest.approx([0.0, 75.0], abs=0.01)


def test_bowed_transfer_gives_two_thirds_of_its_depth():
    # a parabola's least-squares line lies a third of its depth above the
    # middle, so the ends sit two thirds of the depth off it
    found, _ = calibration.transfer_inl(EdgeRing(bowed(6.0)), [800.0], [125])
    assert found == pytest.approx(2 / 3 * 6.0 / 4.0, abs=0.03)
    found, _ = calibration.transfer_inl(EdgeRing(bowed(-6.0)), [800.0], [125])
    assert found == pytest.approx(2 / 3 * 6.0 / 4.0, abs=0.03)


def test_a_bend_at_either_end_is_found():
    edges = 300.0 + 4.0 * np.arange(226)
    low, high = edges.copy(), edges.copy()
    low[:10] += np.linspace(12.0, 0.0, 10)
    high[-10:] -= np.linspace(0.0, 12.0, 10)
    found_low, _ = calibration.transfer_inl(EdgeRing(low), [800.0], [125])
    found_high, _ = calibration.transfer_inl(EdgeRing(high), [800.0], [125])
    assert found_low == pytest.approx(found_high, abs=0.02)
    assert 1.0 < found_low < 3.0


def test_missing_or_garbled_conversions_fail():
    ring = LineRing(200.0, 4.0)
    for inputs, codes in (([], []), ([300.0, 400.0], [25]), ([300.0], [float("nan")])):
        with pytest.raises(measure.MeasureError):
            calibration.transfer_inl(ring, inputs, codes)
    with pytest.raises(measure.MeasureError):
        calibration.transfer_inl(LineRing(200.0, -4.0), [300.0], [25])
