"""Measurements on simulated waveforms and codes."""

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


def energy_j(time, supply_a, vdd, windows):
    """Supply energy over a list of (start, stop) windows in seconds."""
    time, supply_a = np.asarray(time, float), np.asarray(supply_a, float)
    if time.ndim != 1 or supply_a.shape != time.shape or time.size < 2:
        raise MeasureError(f"a supply current of {supply_a.size} samples against {time.size} times")
    if not (np.all(np.isfinite(supply_a)) and np.all(np.isfinite(time))):
        raise MeasureError("the supply current record holds values that are not numbers")
    total = 0.0
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"energy window {start:.3e} to {stop:.3e} s lies outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        total += vdd * np.trapezoid(np.interp(grid, time, supply_a), grid)
    return total
