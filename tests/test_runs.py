"""Converter deck with a supply a part"""

import pytest

from model import runs, spice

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
