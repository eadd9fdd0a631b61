"""Measurement code"""

import numpy as np
import pytest

from model import measure


def ramp_pulse(start, width, edge=40e-12, high=True, level=1.2, step=1e-12, stop=3e-9):
    """Trapezoid pulse with linear edges, sampled on a fine grid."""
    time = np.arange(0, stop, step)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    shape = (rise - fall) * level
    return time, shape if high else level - shape


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert measure.crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_high_pulse_width():
    time, signal = ramp_pulse(1e-9, 400e-12)
    starts, widths = measure.pulse_widths(time, signal, 0.6, high=True)
    assert starts == pytest.approx([1e-9 + 20e-12], abs=1e-13)
    assert widths == pytest.approx([400e-12], abs=1e-13)


def test_low_pulse_is_not_read_as_high():
    time, signal = ramp_pulse(1e-9, 400e-12, high=False)
    starts, widths = measure.pulse_widths(time, signal, 0.6, high=False)
    assert widths == pytest.approx([400e-12], abs=1e-13)
    # read with the wrong polarity, the only complete pulse is the gap after it
    _, wrong = measure.pulse_widths(time, signal, 0.6, high=True)
    assert wrong.size == 0


def test_open_pulse_at_end_is_left_out():
    time, signal = ramp_pulse(2.8e-9, 400e-12)
    _, widths = measure.pulse_widths(time, signal, 0.6, high=True)
    assert widths.size == 0


def test_step_and_offset_known_line():
    # 4 ps step, code 0 at 150 ps
    short = (400 - 150) / 4
    long = (800 - 150) / 4
    assert measure.step_ps(short, long) == pytest.approx(4.0)
    assert measure.offset_ps(short, long) == pytest.approx(150.0)


def test_step_with_swapped_codes_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_ps(162, 62)
    with pytest.raises(measure.MeasureError):
        measure.step_ps(100, 100)


def test_offset_sign_for_negative_intercept():
    # code 0 would lie at -100 ps
    short, long = (400 + 100) / 5, (800 + 100) / 5
    assert measure.offset_ps(short, long) == pytest.approx(-100.0)


def test_largest_error_in_both_orders():
    model = [10.0, 50.0, 90.0]
    circuit = [11.0, 47.0, 90.5]
    assert measure.largest_error(model, circuit) == pytest.approx(3.0)
    assert measure.largest_error(circuit, model) == pytest.approx(3.0)
    assert measure.largest_error(model[::-1], circuit[::-1]) == pytest.approx(3.0)


def test_largest_error_rejects_unequal_lists():
    with pytest.raises(measure.MeasureError):
        measure.largest_error([1, 2], [1])
    with pytest.raises(measure.MeasureError):
        measure.largest_error([], [])


def test_logic_bits_and_unsettled_level():
    assert list(measure.logic_bits([0.02, 1.18, 1.0], 1.2)) == [0, 1, 1]
    with pytest.raises(measure.MeasureError):
        measure.logic_bits([0.02, 0.6], 1.2)


def test_settled_time_is_last_edge_of_any_signal():
    time, first = ramp_pulse(0.5e-9, 300e-12)
    _, second = ramp_pulse(1.0e-9, 500e-12)
    assert measure.settled_time(time, [first, second], 0.6) == pytest.approx(1.52e-9, abs=1e-13)
    assert measure.settled_time(time, [second, first], 0.6) == pytest.approx(1.52e-9, abs=1e-13)


def test_settled_time_without_edges_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.settled_time(time, [np.zeros(11)], 0.6)


def test_energy_of_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(101, 100e-6)
    # 1.2 V x 100 uA over 2 ns and 3 ns
    energy = measure.energy_j(time, current, 1.2, [(1e-9, 3e-9), (5e-9, 8e-9)])
    assert energy == pytest.approx(1.2 * 100e-6 * 5e-9)


def test_energy_window_outside_record_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_j(time, np.ones(101), 1.2, [(5e-9, 12e-9)])


def test_wrdata_reading(tmp_path):
    path = tmp_path / "good.txt"
    rows = [[t, 0.1 * t, t, 2 * t] for t in range(5)]
    np.savetxt(path, rows)
    time, (first, second) = measure.read_wrdata(path, 2)
    assert list(second) == [0, 2, 4, 6, 8]


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(short, 3)


def test_energy_of_unequal_or_garbled_current_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.energy_j(time, np.ones(100), 1.2, [(1e-9, 2e-9)])
    current = np.ones(101)
    current[40] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.energy_j(time, current, 1.2, [(1e-9, 8e-9)])


def test_energy_parts_add_up_to_the_total():
    time = np.linspace(0, 10e-9, 1001)
    parts = [1e-4 * np.sin(time * 1e9) ** 2, np.full(time.size, 2e-5), 3e-4 * (time > 4e-9)]
    windows = [(1e-9, 5.5e-9), (7e-9, 9e-9)]
    total = measure.energy_j(time, sum(parts), 1.2, windows)
    assert sum(measure.energy_j(time, part, 1.2, windows) for part in parts) == pytest.approx(total, rel=1e-12)


def test_rise_and_edges_of_two_pulses():
    time, first = ramp_pulse(0.5e-9, 300e-12)
    _, second = ramp_pulse(1.5e-9, 300e-12)
    signal = first + second
    windows = [(0.2e-9, 1.2e-9), (1.4e-9, 2.5e-9)]
    assert measure.rise_v(time, signal, windows) == pytest.approx(2.4)
    assert measure.edge_counts(time, signal, 0.6, windows) == (2, 2)
    # a window that ends on the first pulse's top sees only its rise
    assert measure.rise_v(time, signal, [(0.2e-9, 0.7e-9)]) == pytest.approx(1.2)
    assert measure.edge_counts(time, signal, 0.6, [(0.2e-9, 0.7e-9)]) == (1, 0)


def test_rise_of_a_garbled_record_fails():
    time, signal = ramp_pulse(0.5e-9, 300e-12)
    with pytest.raises(measure.MeasureError):
        measure.rise_v(time, signal[:-1], [(0.2e-9, 1e-9)])
    with pytest.raises(measure.MeasureError):
        measure.rise_v(time, signal, [(0.2e-9, 4e-9)])
    signal[100] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.edge_counts(time, signal, 0.6, [(0.2e-9, 1e-9)])


def test_capacitance_of_a_parallel_rc_node():
    # 2 fF beside 10 kohm, driven by 1 V at 1 GHz, then by 1 A
    frequency, capacitance, conductance = 1e9, 2e-15, 1e-4
    admittance = conductance + 2j * np.pi * frequency * capacitance
    assert measure.node_capacitance_f(frequency, admittance) == pytest.approx(capacitance)
    assert measure.node_capacitance_f(frequency, 1.0, 1 / admittance) == pytest.approx(capacitance)


def test_capacitance_without_a_reading_fails():
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance_f(1e9, 1e-6, 0)
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance_f(1e9, complex(np.nan, 1e-6))
    # an inductive reading
    with pytest.raises(measure.MeasureError):
        measure.node_capacitance_f(1e9, -1e-6j)


def test_swing_capacitance_is_the_charge_over_the_swing():
    # C(V) = 1 fF + 1 fF * (V / 1.2 V)^2 holds 1.4 fC over 1.2 V
    readings = [1e-15 * (1 + (level / 1.2) ** 2) for level in (0, 0.6, 1.2)]
    assert measure.swing_capacitance_f(*readings) == pytest.approx(1.4e-15 / 1.2)
    with pytest.raises(measure.MeasureError):
        measure.swing_capacitance_f(1e-15, np.nan, 1e-15)
    with pytest.raises(measure.MeasureError):
        measure.swing_capacitance_f(1e-15, -1e-15, 1e-15)


def write_raw(path, names, table, points=None, flags="real"):
    lines = ["Title: test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + np.asarray(table, "<f8").tobytes())


def test_raw_reading(tmp_path):
    path = tmp_path / "good.raw"
    table = [[t * 1e-12, 0.1 * t, 2.0 * t] for t in range(5)]
    write_raw(path, ["time", "v(xcore.xl0.qn)", "Q3"], table)
    vectors = measure.read_raw(path)
    assert sorted(vectors) == ["q3", "time", "xcore.xl0.qn"]
    assert list(vectors["q3"]) == [0, 2, 4, 6, 8]
    assert vectors["xcore.xl0.qn"][2] == pytest.approx(0.2)


def test_raw_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: test\nValues:\n0 0 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(text)
    table = [[t, t] for t in range(5)]
    short = tmp_path / "short.raw"
    write_raw(short, ["time", "a"], table, points=6)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(short)
    complex_plot = tmp_path / "complex.raw"
    write_raw(complex_plot, ["frequency", "a"], table, flags="complex")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(complex_plot)
