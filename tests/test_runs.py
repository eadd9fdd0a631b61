"""Block run and converter decks"""

import numpy as np
import pytest

from model import measure, runs, spice


CORE = """* core
.subckt digit_core ibias start_n clr q0 vdd vss
xbias ibias ix vbp vdd vss bias
xring start_n clr vbp
+ tap0 vdd vss ring
xcounter q0 clr cnt0 vdd vss counter
cw q0 vss 5f
.ends digit_core
"""


def use_core(monkeypatch, tmp_path, text):
    path = tmp_path / "digit_core.spice"
    path.write_text(text)
    monkeypatch.setattr(spice, "CORE", path)


def test_each_block_on_the_supply_of_its_part(monkeypatch, tmp_path):
    use_core(monkeypatch, tmp_path, CORE)
    definition, instance = runs.split_core()
    lines = definition.splitlines()
    assert lines[0] == ".subckt digit_core_split ibias start_n clr q0 vdd_ring vdd_sampler vdd_bias vss"
    assert "xbias ibias ix vbp vdd_bias vss bias" in lines
    assert "xring start_n clr vbp tap0 vdd_ring vss ring" in lines
    assert "xcounter q0 clr cnt0 vdd_sampler vss counter" in lines
    assert "cw q0 vss 5f" in lines
    assert instance == "xcore ibias start_n clr q0 vdd_ring vdd_sampler vdd_bias 0 digit_core_split"


def test_a_block_without_a_part_fails(monkeypatch, tmp_path):
    use_core(monkeypatch, tmp_path, CORE.replace("xcounter q0 clr cnt0 vdd vss counter", "xpad q0 vdd vss pad"))
    with pytest.raises(spice.SimulationError, match="xpad"):
        runs.split_core()
    use_core(monkeypatch, tmp_path, CORE.replace("cw q0 vss 5f", "cw q0 vdd 5f"))
    with pytest.raises(spice.SimulationError, match="cw"):
        runs.split_core()


def test_ring_block_takes_the_blocks_of_the_core(monkeypatch, tmp_path):
    use_core(monkeypatch, tmp_path, CORE)
    assert runs.core_lines(("bias", "ring")).splitlines() == [
        "xbias ibias ix vbp vdd 0 bias", "xring start_n clr vbp tap0 vdd 0 ring"]
    with pytest.raises(spice.SimulationError):
        runs.core_lines(("bias", "trim_dac"))


def test_the_real_core_splits_into_three_parts():
    definition, instance = runs.split_core()
    supplies = [line.split()[-3] for line in definition.splitlines()[1:-1] if line.startswith("x")]
    assert sorted(set(supplies)) == ["vdd_bias", "vdd_ring", "vdd_sampler"]
    assert " vdd " not in definition and instance.endswith("vdd_ring vdd_sampler vdd_bias 0 digit_core_split")

VDD = 1.2


def test_block_runs_carry_the_counter_as_the_converter_does():
    load = runs.counter_load().splitlines()
    assert "xcounter lap_clk half_clk clr cnt0 cnt1 cnt2 cnt3 half ovf vdd 0 counter" in load
    assert any(line.startswith("cwclk lap_clk 0 ") for line in load)
    assert any(line.startswith("cwhalf half_clk 0 ") for line in load)
    decks = [runs.ring_deck(50, 1200.0, 60.0, "header", "netlist", 1.2), runs.entry_deck(50, 300.0, "header", "netlist")]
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


def test_block_run_stops_once_idle_and_reads_the_latches_at_its_end():
    deck = runs.ring_deck(50, 1200.0, 60.0, "header", "netlist", 1.2).splitlines()
    assert any(line.strip().startswith(f"if idle > {runs.RING_IDLE_NS}e-9") for line in deck)
    assert "meas tran q31_end find v(q31) at=$&final" in deck
    assert not any("tap0)" in line for line in deck if line.strip().startswith("let active"))
