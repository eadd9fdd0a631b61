"""Per-element linearity model of the DIGIT ring.

An input W wide at the start_n pin leaves the coupling tile at
w_0 = W - s(W), where s is the injection shrink. s depends on W a little,
since element 31 has not settled when a short input ends. It is
interpolated between the reference and entry runs, block runs that stop
once a fresh pulse of another width has left tap 31, and held flat beyond
them. Position n >= 1 of its path is element k = (n - 1) mod 32, which
hands it on as

    w_n = w_(n-1) - delta_k(w_(n-1)) - e_n    (e_n for n = 1, 2 only)

and the pulse lives while every width up to w_n is at least the death width
d. The code of W is the number of elements that it passes. Each element
shrinks a pulse by its parity's curve plus a departure of its own,

    delta_k(w) = g_p(w) + r_k(w),    p = k mod 2,

where g_p is a running median of the parity's shrinks against width and r_k
is interpolated between the element's own laps. e_n is the extra shrink of
the two elements right after the injection. All of it comes from the widths
of one reference pulse at every tap, at two trim codes, with a straight line
in trim code between them.
"""

from dataclasses import dataclass, replace

import numpy as np

TAPS = 32
GRID_STEP_PS = 1.0
GRID_PS = np.arange(0.0, 1600.0 + GRID_STEP_PS, GRID_STEP_PS)
MEDIAN_HALF = 4
OUTLIER_SPREADS = 3.0
BAND_FLOOR_PS = 0.2
ENTRY_ELEMENTS = 2
DEATH_MARGIN_PS = 20.0
MOST_ELEMENTS = 4000
WINDOW_PS = (400.0, 800.0)
RANGE_PS = (300.0, 1200.0)
TARGET_PS = 4.0
CODE_BITS = 6


class ModelError(ValueError):
    pass


@dataclass
class Record:
    """Widths of one reference pulse at every position of its path."""

    trim_code: int
    input_ps: float
    widths_ps: np.ndarray

    def __post_init__(self):
        widths = np.asarray(self.widths_ps, float)
        if widths.ndim != 1 or widths.size < 3 * TAPS:
            raise ModelError("a record needs the widths of three laps or more")
        if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
            raise ModelError("a record holds a width that is not a positive number")
        laps = widths[: widths.size // TAPS * TAPS].reshape(-1, TAPS).mean(axis=1)
        if np.any(np.diff(laps) >= 0):
            raise ModelError(f"the lap widths do not shrink: {np.round(laps, 1)}")
        self.widths_ps = widths

    def samples(self):
        """Element, input width, shrink and lap of every element passage."""
        position = np.arange(1, self.widths_ps.size)
        return ((position - 1) % TAPS, self.widths_ps[:-1], -np.diff(self.widths_ps), (position - 1) // TAPS)


@dataclass
class Ring:
    """Element shrinks of one ring at one trim code, tabulated on GRID_PS."""

    shrink_ps: np.ndarray
    parity_ps: np.ndarray
    entry_ps: np.ndarray
    # a number, or the injection shrink against input width on GRID_PS
    injection_ps: object
    death_ps: float

    def shrink(self, element, width_ps):
        return np.interp(width_ps, GRID_PS, self.shrink_ps[element])

    def injection(self, inputs_ps):
        """Injection shrink s(W) of each input."""
        inputs = np.asarray(inputs_ps, float)
        if np.ndim(self.injection_ps) == 0:
            return np.full(inputs.shape, float(self.injection_ps))
        return np.interp(inputs, GRID_PS, self.injection_ps)

    def inputs_for(self, widths_ps):
        """Input W that leaves the coupling tile at each width w_0 = W - s(W)."""
        widths = np.asarray(widths_ps, float)
        if np.ndim(self.injection_ps) == 0:
            return widths + float(self.injection_ps)
        entered = GRID_PS - self.injection_ps
        if np.any(np.diff(entered) <= 0):
            raise ModelError("a wider input leaves the coupling tile narrower")
        # beyond the grid the injection shrink is flat
        inside = np.interp(widths, entered, GRID_PS)
        return np.where(widths > entered[-1], GRID_PS[-1] + widths - entered[-1],
                        np.where(widths < entered[0], GRID_PS[0] + widths - entered[0], inside))


def running_median(values, half, centred=False):
    """Median of each value and up to half neighbours on either side. A
    centred window narrows towards the ends, where a plain one runs on
    into the neighbours on the inner side."""
    last = len(values) - 1
    windows = [(index - min(half, index, last - index), index + min(half, index, last - index)) if centred
               else (max(0, index - half), min(last, index + half)) for index in range(len(values))]
    return np.array([np.median(values[start:stop + 1]) for start, stop in windows])


def injection_table(record, entry_inputs_ps=(), entry_widths_ps=()):
    """Injection shrink on GRID_PS from the reference and the entry runs
    (input widths and the widths that they left tap 31 with), or the
    reference's alone as a number."""
    reference = record.input_ps - record.widths_ps[0]
    inputs, widths = np.asarray(entry_inputs_ps, float), np.asarray(entry_widths_ps, float)
    if inputs.size == 0:
        return reference
    if inputs.shape != widths.shape or np.unique(inputs).size != inputs.size or record.input_ps in inputs:
        raise ModelError("entry runs need distinct inputs other than the reference's, with one width each")
    if not np.all(np.isfinite(widths)) or np.any(widths <= 0):
        raise ModelError(f"entry runs need positive widths: {np.round(widths, 1)}")
    inputs, shrinks = np.append(inputs, record.input_ps), np.append(inputs - widths, reference)
    order = np.argsort(inputs)
    return np.interp(GRID_PS, inputs[order], shrinks[order])


def ring_from_record(record, entry_inputs_ps=(), entry_widths_ps=()):
    """Element shrink curves, entry extras, injection shrink and death width
    of one reference run, with the entry runs of the same ring if given."""
    element, width, shrink, lap = record.samples()
    entry = (lap == 0) & (element < ENTRY_ELEMENTS)
    regular = ~entry

    # Parity curves, from the elements near the parity's median only, since
    # the coupling tile can shrink a narrow pulse several times as much as
    # the rest and would set the curve where samples are few.
    parity = np.empty((2, GRID_PS.size))
    for p in (0, 1):
        chosen = regular & (element % 2 == p)
        order = np.argsort(width[chosen])
        widths, shrinks, owners = width[chosen][order], shrink[chosen][order], element[chosen][order]
        rough = running_median(shrinks, MEDIAN_HALF)
        departures = {k: np.median(shrinks[owners == k] - rough[owners == k]) for k in np.unique(owners)}

        # ordinary: within three robust deviations of the median departure
        middle = np.median(list(departures.values()))
        deviation = 1.4826 * np.median([abs(value - middle) for value in departures.values()])
        band = max(OUTLIER_SPREADS * deviation, BAND_FLOOR_PS)
        ordinary = np.array([abs(departures[k] - middle) <= band for k in owners])
        if len(set(owners[ordinary])) < TAPS // 4:
            raise ModelError(f"too few {('even', 'odd')[p]} elements lie near their parity's median")
        departure = np.array([departures[k] for k in owners[ordinary]])
        curve = running_median(shrinks[ordinary] - departure, MEDIAN_HALF, centred=True)
        parity[p] = np.interp(GRID_PS, widths[ordinary], curve)

    # each element's own departure
    table = np.empty((TAPS, GRID_PS.size))
    for k in range(TAPS):
        own = regular & (element == k)
        order = np.argsort(width[own])
        curve = parity[k % 2]
        departure = shrink[own][order] - np.interp(width[own][order], GRID_PS, curve)
        table[k] = curve + np.interp(GRID_PS, width[own][order], departure)

    # The injected edges come from start_n rather than from tap 30, so the
    # elements right after the injection shrink differently in the first lap.
    extra = shrink[entry] - [np.interp(w, GRID_PS, table[k]) for k, w in zip(element[entry], width[entry])]
    return Ring(table, parity, extra, injection_table(record, entry_inputs_ps, entry_widths_ps), record.widths_ps[-1])


def between(low, high, fraction):
    """The ring on the straight line from low (0) to high (1) in trim code."""
    def mix(a, b):
        return (1 - fraction) * a + fraction * b
    return Ring(mix(low.shrink_ps, high.shrink_ps), mix(low.parity_ps, high.parity_ps),
                mix(low.entry_ps, high.entry_ps), mix(low.injection_ps, high.injection_ps),
                mix(low.death_ps, high.death_ps))


def codes(ring, inputs_ps):
    """Code of every input: the elements that its pulse passes."""
    width = np.asarray(inputs_ps, float) - ring.injection(inputs_ps)
    alive = width >= ring.death_ps
    passed = np.zeros(width.shape, int)
    for position in range(1, MOST_ELEMENTS + 1):
        if not alive.any():
            return passed
        k = (position - 1) % TAPS
        width = width - ring.shrink(k, width) - (ring.entry_ps[k] if position <= ENTRY_ELEMENTS else 0.0)
        alive &= width >= ring.death_ps
        passed += alive
    raise ModelError(f"a pulse passes more than {MOST_ELEMENTS} elements")


def transitions(ring, count):
    """Smallest input that passes n elements, for n = 1 .. count.

    Every element's transfer w - delta_k(w) rises with w, so each transition
    is the death width carried back through the elements before it."""
    near = GRID_PS >= ring.death_ps - DEATH_MARGIN_PS
    grid, carried = GRID_PS[near], GRID_PS[near] - ring.shrink_ps[:, near]
    if np.any(np.diff(carried, axis=1) <= 0):
        raise ModelError("an element hands on a narrower pulse for a wider one")
    width = np.full(count, ring.death_ps)
    for position in range(count, 0, -1):
        k = (position - 1) % TAPS
        extra = ring.entry_ps[k] if position <= ENTRY_ELEMENTS else 0.0
        # beyond the grid the shrink is flat, so the transfer has slope 1
        target = width[position - 1:] + extra
        inside = np.interp(target, carried[k], grid)
        past = target > carried[k, -1]
        width[position - 1:] = np.where(past, grid[-1] + target - carried[k, -1], inside)
    return np.maximum.accumulate(ring.inputs_for(width))


def grid_transitions(inputs_ps, found):
    """Transitions of the codes found on a rising grid of inputs: for each
    code after the first, the first input that reaches it."""
    found = np.asarray(found)
    if np.any(np.diff(found) < 0):
        raise ModelError("the code falls as the input rises")
    return np.asarray(inputs_ps, float)[np.searchsorted(found, np.arange(found[0] + 1, found[-1] + 1))]


def linearity(edges_ps, low_ps=RANGE_PS[0], high_ps=RANGE_PS[1]):
    """DNL of every complete code and INL of every transition in the range.

    edges_ps holds the transitions of consecutive codes. A bin is the input
    span of one code, and DNL is a bin over the mean bin, minus 1. INL is
    the distance of each transition from the least-squares straight line
    through the transitions against code, over the slope of that line, so
    both are in LSB."""
    edges = np.asarray(edges_ps, float)
    edges = edges[(edges >= low_ps) & (edges <= high_ps)]
    if edges.size < 3:
        raise ModelError(f"only {edges.size} transitions lie between {low_ps:.0f} and {high_ps:.0f} ps")
    bins = np.diff(edges)
    _, _, inl = fitted_line(edges)
    return bins / bins.mean() - 1, inl


def fitted_line(edges_ps):
    """Least-squares straight line through transitions against their index,
    as slope and the input at index 0, and each transition's distance from
    it in LSB."""
    edges = np.asarray(edges_ps, float)
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return slope, offset, (edges - (offset + slope * index)) / slope


def peaks(edges_ps, low_ps=RANGE_PS[0], high_ps=RANGE_PS[1]):
    """Peak DNL and peak INL in LSB."""
    dnl, inl = linearity(edges_ps, low_ps, high_ps)
    return float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def exact_transitions(ring, high_ps=RANGE_PS[1]):
    """Exact transitions of every code up to the first beyond high_ps."""
    return transitions(ring, int(codes(ring, [high_ps])[0]) + 1)


def window_shrink_ps(ring, short_ps=WINDOW_PS[0], long_ps=WINDOW_PS[1]):
    """Mean element shrink between two inputs, from the codes between them,
    with the code interpolated within its bin."""
    found = exact_transitions(ring, long_ps)
    position = np.interp([short_ps, long_ps], found, np.arange(1, found.size + 1))
    return (long_ps - short_ps) / (position[1] - position[0])


def calibrated(low, low_code, high, high_code, target_ps=TARGET_PS):
    """Trim code of a successive-approximation search from the MSB for the
    window shrink nearest the target, and the ring at that code."""
    def ring_at(code):
        return between(low, high, (code - low_code) / (high_code - low_code))

    # the shrink rises with code, so the search keeps every bit that stays at or below the target
    code = 0
    for bit in reversed(range(CODE_BITS)):
        if window_shrink_ps(ring_at(code | 1 << bit)) <= target_ps:
            code |= 1 << bit

    # the next code up may lie nearer
    if code < 2 ** CODE_BITS - 1:
        below, above = window_shrink_ps(ring_at(code)), window_shrink_ps(ring_at(code + 1))
        code += abs(above - target_ps) < abs(below - target_ps)
    return code, ring_at(code)


def element_shrinks_ps(ring, low_ps=WINDOW_PS[0], high_ps=WINDOW_PS[1]):
    """Mean shrink of every element over a range of widths."""
    inside = (GRID_PS >= low_ps) & (GRID_PS <= high_ps)
    return ring.shrink_ps[:, inside].mean(axis=1)


def spread(ring):
    """Spread of the element shrink within each parity (even, odd) and the
    parity difference, mean even minus mean odd, in ps."""
    means = element_shrinks_ps(ring)
    even, odd = means[0::2], means[1::2]
    return (float(np.std(even, ddof=1)), float(np.std(odd, ddof=1))), float(even.mean() - odd.mean())


def drawn(ring, count, seed):
    """Rings whose elements scatter about their parity's curve with the
    spread measured in this ring."""
    (even, odd), _ = spread(ring)
    generator = np.random.default_rng(seed)
    parity = np.arange(TAPS) % 2
    rings = []
    for _ in range(count):
        departures = np.where(parity == 0, even, odd) * generator.standard_normal(TAPS)
        rings.append(replace(ring, shrink_ps=ring.parity_ps[parity] + departures[:, None]))
    return rings


def share_within(rings, dnl_limit, inl_limit):
    """Share of rings whose peak DNL and INL are within the limits. The
    rings take exact transitions, since stepping a thousand of them through
    a fine grid of inputs takes minutes."""
    passed = 0
    for ring in rings:
        dnl, inl = peaks(exact_transitions(ring))
        passed += dnl <= dnl_limit and inl <= inl_limit
    return passed / len(rings)
