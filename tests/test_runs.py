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


def source_points(deck):
    """Times in ns and levels of the start_n source, with vdd as 1.2 V."""
    line = next(line for line in deck.splitlines() if line.startswith("vstart"))
    values = line[line.index("pwl(") + 4:line.rindex(")")].replace("{vdd}", str(VDD)).split()
    return [float(value) * 1e9 for value in values[0::2]], [float(value) for value in values[1::2]]


def test_input_width_lies_between_the_half_supply_crossings():
    for width in (300.0, 1200.0):
        times, levels = source_points(runs.stimulus(width))
        falling = next(index for index in range(1, len(levels)) if levels[index] < levels[index - 1])
        rising = next(index for index in range(falling + 1, len(levels)) if levels[index] > levels[index - 1])
        half_down = (times[falling - 1] + times[falling]) / 2
        half_up = (times[rising - 1] + times[rising]) / 2
        assert (half_up - half_down) * 1e3 == pytest.approx(width, abs=1e-6)
    with pytest.raises(spice.SimulationError):
        runs.stimulus(runs.EDGE_PS)


def write_signal(path, pulses, high, step_ps=10.0):
    """A wrdata file of one signal with pulses (start ns, width ps) whose
    40 ps edges cross half supply at start and at start plus width."""
    time = np.arange(0.0, 8e-9, step_ps * 1e-12)
    active = np.zeros(time.size)
    for start, width in pulses:
        active = np.maximum(active, np.clip(np.minimum(time - start * 1e-9, start * 1e-9 + width * 1e-12 - time)
                                            / 40e-12 + 0.5, 0, 1))
    level = active * VDD if high else (1 - active) * VDD
    np.savetxt(path, np.column_stack([time, level]))


def write_tap31(folder, pulses):
    write_signal(folder / "entry.txt", pulses, high=True)


def test_entry_width_reads_the_one_pulse_and_its_input(tmp_path):
    write_tap31(tmp_path, [(6.1, 314.6)])
    write_signal(tmp_path / runs.PIN_RECORD, [(6.0, 299.6)], high=False)
    found_input, found = runs.entry_width(50, 300.0, tmp_path, VDD)
    assert found == pytest.approx(314.6, abs=0.5)
    assert found_input == pytest.approx(299.6, abs=0.2)


def test_entry_run_without_one_pulse_fails(tmp_path):
    write_signal(tmp_path / runs.PIN_RECORD, [(6.0, 300.0)], high=False)
    write_tap31(tmp_path, [])
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)
    write_tap31(tmp_path, [(6.1, 314.6), (7.0, 200.0)])
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)
    (tmp_path / "entry.txt").unlink()
    with pytest.raises(measure.MeasureError):
        runs.entry_width(50, 300.0, tmp_path, VDD)


def test_pin_width_is_the_low_pulse_at_start_n(tmp_path):
    for width in (300.0, 1200.0):
        write_signal(tmp_path / runs.PIN_RECORD, [(6.0, width)], high=False, step_ps=1.0)
        assert runs.pin_width(width, tmp_path, VDD) == pytest.approx(width, abs=0.05)


def test_pin_width_off_its_name_or_missing_fails(tmp_path):
    # an input 40 ps wider than asked, as a source timed by its flat part gives
    write_signal(tmp_path / runs.PIN_RECORD, [(6.0, 340.0)], high=False)
    with pytest.raises(measure.MeasureError, match="340.0 ps wide at its pin"):
        runs.pin_width(300.0, tmp_path, VDD)
    # a high pulse where a low one belongs
    write_signal(tmp_path / runs.PIN_RECORD, [(6.0, 300.0)], high=True)
    with pytest.raises(measure.MeasureError):
        runs.pin_width(300.0, tmp_path, VDD)
    write_signal(tmp_path / runs.PIN_RECORD, [(6.0, 300.0), (7.0, 300.0)], high=False)
    with pytest.raises(measure.MeasureError, match="2 input pulses"):
        runs.pin_width(300.0, tmp_path, VDD)
    (tmp_path / runs.PIN_RECORD).write_text("garbled\n")
    with pytest.raises(measure.MeasureError):
        runs.pin_width(300.0, tmp_path, VDD)
    (tmp_path / runs.PIN_RECORD).unlink()
    with pytest.raises(measure.MeasureError):
        runs.pin_width(300.0, tmp_path, VDD)


def test_every_run_records_start_n():
    decks = [runs.ring_deck(50, 1200.0, 60.0, "header", "netlist", VDD), runs.entry_deck(50, 300.0, "header", "netlist"),
             runs.tap_deck(50, 1200.0, 60.0, "header", "netlist", VDD), runs.core_deck(50, 1000.0, 46.0, "header", "netlist")]
    for deck in decks:
        assert f"wrdata {runs.PIN_RECORD} v(start_n)" in deck.splitlines()


def test_block_run_stops_once_idle_and_reads_the_latches_at_its_end():
    deck = runs.ring_deck(50, 1200.0, 60.0, "header", "netlist", 1.2).splitlines()
    assert any(line.strip().startswith(f"if idle > {runs.RING_IDLE_NS}e-9") for line in deck)
    assert "meas tran q31_end find v(q31) at=$&final" in deck
    assert not any("tap0)" in line for line in deck if line.strip().startswith("let active"))


def test_every_output_of_a_conversion_drives_the_engine_input():
    lines = runs.core_deck(50, 1000.0, 46.0, "header", "netlist").splitlines()
    loads = [line.split() for line in lines if line.startswith("xengine_")]
    assert sorted(load[2] for load in loads) == sorted(runs.OUTPUTS)
    assert all(load[-1] == runs.ENGINE_INPUT and load[3] == runs.ENGINE_SUPPLY for load in loads)
    assert f".subckt {runs.ENGINE_INPUT} X A VDD VSS" in lines
    assert f"{runs.ENGINE_SUPPLY} {runs.ENGINE_SUPPLY} 0 {{vdd}}" in lines
    assert not any(runs.ENGINE_SUPPLY in line for line in runs.split_core()[0].splitlines())


def test_engine_input_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="missing"):
        runs.engine_inputs()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError, match="PDK_ROOT"):
        runs.engine_inputs()
