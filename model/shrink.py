"""Pulse-shrinking model of the DIGIT ring.

A pulse injected with width W leaves the coupling tile at W - s(W), where s
is the injection shrink, and loses delta(w) at every element after that until
it is too narrow to pass. The element shrink depends on the pulse width w and
on the trim code through the excess current Ix = u * I_unit, u = 2 + code,
since the trim DAC's base leg holds 2 units.

A pulse always enters at tap 31, and element pair j (elements 2j and 2j+1
after the injection) shrinks it by

    delta_j = g(w) + d(j mod 16)

where g(w) is the mean pair shrink of a lap at width w and d is the offset of
the pair's place in the ring (the coupling tile and its neighbours shrink
more than the rest). The first lap adds e(j) to pair j while j < W / (2 td),
where td is the element delay: the rising start_n at the end of the input
kicks the bias lines, and only the elements whose leading edge passed before
that kick carry the term.

The injection shrink depends on W for two reasons. A short input ends
before tap 31 has settled at the rail, so the trailing edge starts lower
and comes early. While start_n is low, element 31's pull-down stack floats
and charges from the rising output through the input switch, so a longer
input leaves more charge to remove and the trailing edge comes later. s(W)
is interpolated between the reference and entry runs, block runs that stop
once a fresh pulse of another width has left tap 31.

The code of an input W is the reference's code plus the elements that the
pulse passes until it is w_cut wide, less those that the reference passes
until then. Below w_cut (1.5 times the narrowest width recorded) the pulse
fades as a runt, which every pulse does alike. The reference may have died
anywhere within its last element, so this is the code expected on average,
and it lies within one code of the converter wherever the steps above are
right. g, d and e come from one block run with a 1.2 ns reference recorded
at every odd tap. d comes from the full laps that stay above twice the
cut-off width.
"""

import warnings
from dataclasses import dataclass

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

TAPS = 32
BASE_UNITS = 2
WIDENING_PS = 5.0
MOST_PAIRS = 4000
CUT_FACTOR = 1.5
OFFSET_FACTOR = 2.0


class ModelError(ValueError):
    pass


def units(code):
    return BASE_UNITS + np.asarray(code, float)


@dataclass
class Trajectory:
    """Widths of one reference pulse against the elements it has passed."""

    trim_code: int
    input_ps: float
    elements: np.ndarray
    widths_ps: np.ndarray
    passes: int
    element_delay_ps: float = 0.0

    def __post_init__(self):
        elements = np.asarray(self.elements, float)
        widths = np.asarray(self.widths_ps, float)
        if widths.size < 2 or widths.size != elements.size:
            raise ModelError("a trajectory needs two or more widths, one for each element count")
        order = np.argsort(elements)
        elements, widths = elements[order], widths[order]
        if np.any(np.diff(elements) <= 0) or elements[0] != 0:
            raise ModelError("element counts must start at 0 and differ")
        # A pair next to the injection may widen a pulse slightly at low trim.
        if widths[-1] >= widths[0] or np.any(np.diff(widths) > WIDENING_PS):
            raise ModelError(f"widths do not shrink: {np.round(widths, 1)}")
        self.elements, self.widths_ps = elements, widths

    @property
    def injection_shrink_ps(self):
        return self.input_ps - self.widths_ps[0]


@dataclass
class Entry:
    """Widths at tap 31 of fresh pulses of several input widths."""

    inputs_ps: np.ndarray
    widths_ps: np.ndarray

    def __post_init__(self):
        inputs = np.asarray(self.inputs_ps, float)
        widths = np.asarray(self.widths_ps, float)
        if inputs.ndim != 1 or inputs.size != widths.size:
            raise ModelError("entry runs need one width at tap 31 for each input width")
        if np.unique(inputs).size != inputs.size or not np.all(np.isfinite(widths)) or np.any(widths <= 0):
            raise ModelError(f"entry runs need distinct inputs and positive widths: {np.round(widths, 1)}")
        order = np.argsort(inputs)
        self.inputs_ps, self.widths_ps = inputs[order], widths[order]

    def moved(self, by_ps):
        """The same entry with every injection shrink larger by by_ps, for a
        trim code whose reference lost that much more at injection."""
        return Entry(self.inputs_ps, self.widths_ps - by_ps)


class RingModel:
    """Pair-by-pair shrink of a pulse entering at tap 31."""

    PAIRS_PER_LAP = TAPS // 2

    def __init__(self, trajectory, entry=None):
        self.trajectory = trajectory
        elements, widths = trajectory.elements, trajectory.widths_ps

        # injection shrink against input width, the reference's own included
        inputs, injections = [trajectory.input_ps], [trajectory.injection_shrink_ps]
        if entry is not None:
            others = entry.inputs_ps != trajectory.input_ps
            inputs += list(entry.inputs_ps[others])
            injections += list((entry.inputs_ps - entry.widths_ps)[others])
        order = np.argsort(inputs)
        self.entry_inputs_ps, self.entry_shrinks_ps = np.array(inputs)[order], np.array(injections)[order]

        step = np.diff(elements) == 2
        if np.count_nonzero(step) < 2 * self.PAIRS_PER_LAP:
            raise ModelError("the model needs two full laps recorded at every odd tap")
        pair = (elements[:-1][step] // 2).astype(int)
        shrinks = -np.diff(widths)[step]
        middles = ((widths[:-1] + widths[1:]) / 2)[step]

        # The bias lines step by a few millivolts while a pulse circulates
        # and settle during the first lap, so lap 0 is kept apart.
        laps = pair // self.PAIRS_PER_LAP
        place = pair % self.PAIRS_PER_LAP
        first, steady = laps == 0, laps >= 1
        # A lap that reaches the steep part of g(w) near the runt shows the
        # curvature of g there rather than the places, so it gives no offsets.
        self.cut_ps = CUT_FACTOR * self.trajectory.widths_ps[-1]
        full = [lap for lap in np.unique(laps[steady]) if np.count_nonzero(laps == lap) == self.PAIRS_PER_LAP
                and middles[laps == lap].min() > OFFSET_FACTOR * self.cut_ps]
        if np.count_nonzero(first) != self.PAIRS_PER_LAP or len(full) < 1:
            raise ModelError("the model needs the first lap and one more full lap above twice the cut-off width")

        # mean shrink of each full lap against its mean width
        lap_width = np.array([middles[laps == lap].mean() for lap in full])
        lap_shrink = np.array([shrinks[laps == lap].mean() for lap in full])
        order = np.argsort(lap_width)
        lap_width, lap_shrink = lap_width[order], lap_shrink[order]

        # offset of every place in the ring, over the full steady laps
        in_full = np.isin(laps, full)
        residual = shrinks[in_full] - np.interp(middles[in_full], lap_width, lap_shrink)
        self.offsets_ps = np.array([residual[place[in_full] == index].mean() for index in range(self.PAIRS_PER_LAP)])
        self.offsets_ps -= self.offsets_ps.mean()

        # g(w) from every steady pair less its place offset, smoothed over a lap
        corrected = shrinks[steady] - self.offsets_ps[place[steady]]
        order = np.argsort(middles[steady])
        widths_sorted, corrected = middles[steady][order], corrected[order]
        half = self.PAIRS_PER_LAP // 2
        smooth = np.array([corrected[max(0, index - half):index + half].mean() for index in range(corrected.size)])
        self.g_widths_ps, self.g_shrinks_ps = widths_sorted, smooth

        # extra shrink of the first lap, place by place
        first_order = np.argsort(place[first])
        self.first_lap_ps = (shrinks[first] - self.mean_shrink_ps(middles[first])
                             - self.offsets_ps[place[first]])[first_order]

        # Below the cut-off the pulse fades over a few elements as a runt,
        # which no smooth g(w) follows. Every pulse spends the same number of
        # elements there, taken from the reference, whose own code the model
        # then gives exactly.
        start = self.trajectory.widths_ps[0]
        first = self._first_pairs(self.trajectory.input_ps)
        self.tail_elements = self.trajectory.passes - self._elements(start, self.cut_ps, first)
        if self.tail_elements < 0:
            raise ModelError("the reference passes fewer elements than its recorded widths show")

    def injection_ps(self, input_ps):
        """s(W), interpolated between the recorded inputs and flat outside them."""
        return np.interp(input_ps, self.entry_inputs_ps, self.entry_shrinks_ps)

    def mean_shrink_ps(self, width_ps):
        """g(w): mean pair shrink of a steady lap at width w, flat outside the record."""
        return np.interp(width_ps, self.g_widths_ps, self.g_shrinks_ps)

    def _first_pairs(self, input_ps):
        """Pairs that carry the first-lap term for an input of input_ps.

        The rising start_n at the end of the input kicks the bias lines, and
        the term belongs to the elements whose leading edge passed before
        that, about input / (2 td) pairs. Without a delay, the whole lap."""
        delay = self.trajectory.element_delay_ps
        if delay <= 0:
            return self.PAIRS_PER_LAP
        return min(self.PAIRS_PER_LAP, int(input_ps / (2 * delay)))

    def _elements(self, width_ps, stop_ps, first_pairs):
        """Elements passed by a pulse of width_ps leaving tap 31 until it is
        stop_ps wide, as a real number."""
        pairs = 0
        while True:
            place = pairs % self.PAIRS_PER_LAP
            shrink = self.mean_shrink_ps(width_ps) + self.offsets_ps[place]
            if pairs < first_pairs:
                shrink += self.first_lap_ps[place]
            if pairs > MOST_PAIRS:
                raise ModelError(f"the pulse does not narrow to {stop_ps:.0f} ps within {MOST_PAIRS} pairs")
            if width_ps - shrink < stop_ps:
                return 2 * (pairs + (width_ps - stop_ps) / shrink)
            width_ps -= shrink
            pairs += 1

    def code(self, input_ps):
        """Model code of an input pulse."""
        inputs = np.atleast_1d(np.asarray(input_ps, float))
        widths = inputs - self.injection_ps(inputs)
        if np.any(widths <= self.cut_ps):
            raise ModelError(f"inputs {input_ps} reach the cut-off width of {self.cut_ps:.0f} ps at injection")
        codes = np.array([self._elements(width, self.cut_ps, self._first_pairs(value))
                          for width, value in zip(widths, inputs)]) + self.tail_elements
        return codes if np.ndim(input_ps) else float(codes[0])

    def window_shrink_ps(self, short_ps=400.0, long_ps=800.0):
        """Mean element shrink between two inputs: the calibrated step."""
        return (long_ps - short_ps) / (self.code(long_ps) - self.code(short_ps))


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
        with warnings.catch_warnings():
            # three codes fix the three terms exactly, so no covariance is left
            warnings.simplefilter("ignore", OptimizeWarning)
            values, _ = curve_fit(saturating, units(codes), shrinks_ps, p0=start, maxfev=20000)
    except RuntimeError as problem:
        raise ModelError(f"trim fit failed: {problem}") from None
    return TrimFit(*map(float, values))
