"""Measurements on simulated waveforms and codes."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path, columns):
    """Time and the given number of signals from an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasureError(f"cannot read {path}: {problem}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                           f"expected {2 * columns} columns")
    time = table[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [table[:, 2 * k + 1] for k in range(columns)]


def crossings(time, signal, level, rising):
    """Times where the signal crosses the level in one direction, interpolated."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def pulse_widths(time, signal, level, high):
    """Leading edges and widths of the pulses that cross the level, in order.

    A high pulse rises then falls; a low pulse falls then rises. A pulse
    still open at the end of the record is left out."""
    leading = crossings(time, signal, level, rising=high)
    trailing = crossings(time, signal, level, rising=not high)
    starts, widths = [], []
    for start in leading:
        after = trailing[trailing > start]
        if after.size:
            starts.append(start)
            widths.append(after[0] - start)
    return np.array(starts), np.array(widths)


def input_widths(time, signal, level, expected_ps, tolerance_ps):
    """Widths in ps of the low input pulses between their crossings of the
    level, one for each expected width and each within the tolerance of it."""
    _, widths = pulse_widths(time, signal, level, high=False)
    widths = widths * 1e12
    expected = np.asarray(expected_ps, float)
    if widths.size != expected.size:
        raise MeasureError(f"{widths.size} input pulses where {expected.size} were sent")
    off = np.abs(widths - expected) > tolerance_ps
    if off.any():
        at = int(np.argmax(off))
        raise MeasureError(f"a {expected[at]:.0f} ps input is {widths[at]:.1f} ps wide at its pin")
    return widths


def logic_bits(levels, vdd, margin=0.2):
    """0 or 1 for each voltage; a level within margin*vdd of mid-supply fails."""
    levels = np.asarray(levels, float)
    unsettled = np.abs(levels - vdd / 2) < margin * vdd
    if unsettled.any():
        raise MeasureError(f"bits {list(np.nonzero(unsettled)[0])} are between logic levels")
    return (levels > vdd / 2).astype(int)


def step_ps(code_short, code_long, span_ps=400.0):
    """Step size from the codes of two inputs span_ps apart."""
    difference = code_long - code_short
    if difference <= 0:
        raise MeasureError(f"codes {code_short} and {code_long} do not rise with width")
    return span_ps / difference


def offset_ps(code_short, code_long, width_short_ps=400.0, width_long_ps=800.0):
    """Input width where the line through the two codes reaches code 0."""
    step = step_ps(code_short, code_long, width_long_ps - width_short_ps)
    return width_short_ps - code_short * step


def largest_error(predicted, measured):
    """Largest absolute difference between two equal-length lists of codes."""
    predicted, measured = np.asarray(predicted, float), np.asarray(measured, float)
    if predicted.shape != measured.shape or predicted.size == 0:
        raise MeasureError("code lists differ in length or are empty")
    return float(np.max(np.abs(predicted - measured)))


def settled_time(time, signals, level):
    """Time of the last crossing of the level on any signal."""
    last = [np.max(np.concatenate([crossings(time, s, level, True), crossings(time, s, level, False), [-np.inf]]))
            for s in signals]
    result = max(last)
    if not np.isfinite(result):
        raise MeasureError("no signal crosses the level")
    return float(result)


def record(time, signal, what):
    """Time and one signal as float arrays of one length, all numbers."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise MeasureError(f"{what} has {signal.size} samples against {time.size} times")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(time))):
        raise MeasureError(f"{what} holds values that are not numbers")
    return time, signal


def windowed(time, signal, windows):
    """The signal on each (start, stop) window, its ends interpolated."""
    pieces = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        pieces.append((grid, np.interp(grid, time, signal)))
    return pieces


def energy_j(time, supply_a, vdd, windows):
    """Supply energy over a list of (start, stop) windows in seconds."""
    time, supply_a = record(time, supply_a, "the supply current record")
    return sum(vdd * np.trapezoid(current, grid) for grid, current in windowed(time, supply_a, windows))


def rise_v(time, signal, windows):
    """Total upward travel of a node voltage within the windows."""
    time, signal = record(time, signal, "the node record")
    return float(sum(np.sum(np.clip(np.diff(values), 0, None)) for _, values in windowed(time, signal, windows)))


def edge_counts(time, signal, level, windows):
    """Rising and falling crossings of the level within the windows."""
    time, signal = record(time, signal, "the node record")
    rising = falling = 0
    for grid, values in windowed(time, signal, windows):
        rising += crossings(grid, values, level, True).size
        falling += crossings(grid, values, level, False).size
    return rising, falling


def node_capacitance_f(frequency_hz, current_a, voltage_v=1.0):
    """Capacitance from the AC current that a node draws at a voltage, the
    imaginary part of its admittance over the angular frequency."""
    current_a, voltage_v = complex(current_a), complex(voltage_v)
    if not all(np.isfinite([current_a.real, current_a.imag, voltage_v.real, voltage_v.imag])) \
            or voltage_v == 0 or frequency_hz <= 0:
        raise MeasureError(f"no admittance from {current_a} A and {voltage_v} V at {frequency_hz} Hz")
    capacitance = (current_a / voltage_v).imag / (2 * np.pi * frequency_hz)
    if capacitance <= 0:
        raise MeasureError(f"the node reads {capacitance:.3e} F, which no capacitance gives")
    return capacitance


def swing_capacitance_f(low_f, middle_f, high_f):
    """Mean capacitance over a full swing from readings at its ends and its
    middle, by Simpson's rule, which is the charge of the swing over its
    voltage."""
    readings = np.array([low_f, middle_f, high_f], float)
    if not np.all(np.isfinite(readings)) or np.any(readings <= 0):
        raise MeasureError(f"capacitance readings {readings} are not all positive")
    return float((readings[0] + 4 * readings[1] + readings[2]) / 6)


def read_raw(path):
    """Vectors of an ngspice binary raw file of one real plot, by name in
    lower case, with v() taken off node voltages."""
    try:
        data = Path(path).read_bytes()
    except OSError as problem:
        raise MeasureError(f"cannot read {path}: {problem}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is no binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    try:
        variables, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} does not give its variables and points") from None
    if fields.get("flags", "").lower() != "real":
        raise MeasureError(f"{path} holds a plot that is not real")
    start = next((index for index, line in enumerate(header) if line.strip().lower() == "variables:"), None)
    if start is None or len(header) < start + 1 + variables:
        raise MeasureError(f"{path} lists fewer than {variables} variables")
    names = []
    for line in header[start + 1:start + 1 + variables]:
        parts = line.split()
        if len(parts) < 3:
            raise MeasureError(f"{path} has a garbled variable line: {line!r}")
        name = parts[1].lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * variables * points or points < 2:
        raise MeasureError(f"{path} holds {len(body)} bytes of data, not {points} points of {variables} variables")
    table = np.frombuffer(body, dtype="<f8").reshape(points, variables)
    return {name: table[:, index].copy() for index, name in enumerate(names)}
