"""Pulse-shrinking model of the DIGIT ring.

A pulse injected with width W leaves the coupling tile at W - s, where s is
the injection shrink, and loses delta(w) at every element after that until it
is too narrow to pass. The element shrink depends on the pulse width w and on
the trim code through the excess current Ix = u * I_unit, u = 17 + code.

The ring is time-invariant, so a pulse of width W behaves exactly like a
wider reference pulse once that has shrunk to W. One block run with a 1.2 ns
reference therefore gives the code of every shorter input:

    code(W) = N_ref - k(W - s)

where N_ref is the code of the reference and k(w) is the element count at
which the reference pulse is w wide.
"""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

TAPS = 32
BASE_UNITS = 17


class ModelError(ValueError):
    pass


def units(code):
    return BASE_UNITS + np.asarray(code, float)


@dataclass
class Trajectory:
    """Widths of one reference pulse at tap 31, lap after lap."""

    trim_code: int
    input_ps: float
    lap_widths_ps: np.ndarray
    passes: int

    def __post_init__(self):
        widths = np.asarray(self.lap_widths_ps, float)
        if widths.size < 2:
            raise ModelError("a trajectory needs at least two laps")
        if np.any(np.diff(widths) >= 0):
            raise ModelError(f"lap widths do not shrink: {np.round(widths, 1)}")
        self.lap_widths_ps = widths

    @property
    def injection_shrink_ps(self):
        return self.input_ps - self.lap_widths_ps[0]

    def elements(self, width_ps):
        """Element count at which the pulse is width_ps wide (k(w))."""
        width_ps = np.asarray(width_ps, float)
        widths = self.lap_widths_ps
        if np.any(width_ps > widths[0] + 1e-9) or np.any(width_ps < widths[-1] - 1e-9):
            raise ModelError(f"{width_ps} ps lies outside the recorded widths {widths[-1]:.0f} to {widths[0]:.0f} ps")
        counts = TAPS * np.arange(widths.size)
        return np.interp(width_ps, widths[::-1], counts[::-1])

    def code(self, input_ps):
        """Model code of an input pulse."""
        return self.passes - self.elements(np.asarray(input_ps, float) - self.injection_shrink_ps)

    def window_shrink_ps(self, short_ps=400.0, long_ps=800.0):
        """Mean element shrink between two inputs: the calibrated step."""
        return (long_ps - short_ps) / (self.code(long_ps) - self.code(short_ps))

    def element_shrink_ps(self):
        """Mean element shrink over each lap, against the lap's mean width."""
        widths = self.lap_widths_ps
        return (widths[:-1] + widths[1:]) / 2, -np.diff(widths) / TAPS


def saturating(units_, scale, knee, floor):
    """Element shrink against excess current, delta = floor + scale * Ix / (Ix + knee)."""
    return floor + scale * units_ / (units_ + knee)


@dataclass
class TrimFit:
    scale: float
    knee: float
    floor: float

    def shrink_ps(self, code):
        return saturating(units(code), self.scale, self.knee, self.floor)

    def code_for(self, target_ps):
        """Trim code whose modelled shrink lies nearest the target."""
        codes = np.arange(64)
        return int(codes[np.argmin(np.abs(self.shrink_ps(codes) - target_ps))])


def fit_trim(codes, shrinks_ps):
    """Fit the window shrink against trim code."""
    codes, shrinks_ps = np.asarray(codes, float), np.asarray(shrinks_ps, float)
    if codes.size < 3 or codes.size != shrinks_ps.size:
        raise ModelError("the trim fit needs three or more codes with one shrink each")
    if np.any(np.diff(shrinks_ps[np.argsort(codes)]) <= 0):
        raise ModelError(f"shrink does not rise with trim code: {np.round(shrinks_ps, 3)}")
    start = (2 * shrinks_ps.max(), units(codes).mean(), 0.0)
    try:
        values, _ = curve_fit(saturating, units(codes), shrinks_ps, p0=start, maxfev=20000)
    except RuntimeError as problem:
        raise ModelError(f"trim fit failed: {problem}") from None
    return TrimFit(*map(float, values))
