"""Model codes for the engine search"""

import math

import pytest

from model import calibration, shrink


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
