"""Block run decks"""

from model import runs


def test_block_runs_carry_the_counter_as_the_converter_does():
    load = runs.counter_load().splitlines()
    assert "xcounter q31 q15 clr cnt0 cnt1 cnt2 cnt3 half ovf vdd 0 counter" in load
    assert any(line.startswith("cwclk q31 0 ") for line in load)
    assert any(line.startswith("cwhalf q15 0 ") for line in load)
    lines = runs.ring_deck(50, 1200.0, 60.0, "header", "netlist").splitlines()
    assert all(line in lines for line in load)
    assert any("v(xcounter.xs0.qn)" in line for line in lines if line.startswith(".nodeset"))
