"""Block run decks"""

import numpy as np
import pytest

from model import measure, runs

VDD = 1.2


def test_block_runs_carry_the_counter_as_the_converter_does():
    load = runs.counter_load().splitlines()
    assert "xcounter q31 q15 clr cnt0 cnt1 cnt2 cnt3 half ovf vdd 0 counter" in load
    assert any(line.startswith("cwclk q31 0 ") for line in load)
    assert any(line.startswith("cwhalf q15 0 ") for line in load)
    decks = [runs.ring_deck(50, 1200.0, 60.0, "header", "netlist"), runs.entry_deck(50, 300.0, "header", "netlist")]
    for deck in decks:
        lines = deck.splitlines()
        assert all(line in lines for line in load)
        assert any("v(xcounter.xs0.qn)" in line for line in lines if line.startswith(".nodeset"))


def test_entry_run_ends_after_the_pulse_leaves_tap_31():
    for width in (300.0, 1200.0):
        deck = runs.entry_deck(50, width, "header", "netlist")
        stop_ns = float(next(line for line in deck.splitlines() if line.startswith("tran")).split()[2].rstrip("n"))
        start_n_rises_ns = runs.START_NS + (runs.EDGE_PS + width) * 1e-3
        assert start_n_rises_ns + 0.3 < stop_ns < runs.START_NS + 2.0


def write_tap31(folder, pulses):
    """entry.txt with high pulses (start ns, width ps) on 10 ps steps."""
    time = np.arange(0.0, 8e-9, 10e-12)
    level = np.zeros(time.size)
    for start, width in pulses:
        level = np.maximum(level, np.clip(np.minimum(time - start * 1e-9, start * 1e-9 + width * 1e-12 - time)
                                          / 20e-12 + 0.5, 0, 1) * VDD)
    np.savetxt(folder / "entry.txt", np.column_stack([time, level]))


def test_entry_width_reads_the_one_pulse(tmp_path):
    write_tap31(tmp_path, [(6.1, 314.6)])
    assert runs.entry_width(50, 300.0, tmp_path, VDD) == pytest.approx(314.6, abs=0.5)


def test_entry_run_without_one_pulse_fails(tmp_path):
    write_tap31(tmp_path, [])
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)
    write_tap31(tmp_path, [(6.1, 314.6), (7.0, 200.0)])
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)
    (tmp_path / "entry.txt").unlink()
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)
