"""Element bench helpers"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure

BENCH = Path(__file__).resolve().parents[1] / "benches" / "element.py"
SPEC = importlib.util.spec_from_file_location("element_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """.subckt ring_even in side out vbn vbp vbnx vbpx vdd vss
xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u
xsp out in np vdd sg13_lv_pmos w=2u l=0.13u
xsn out in nn vss sg13_lv_nmos w=1.5u l=0.2u
.ends ring_even
.subckt ring_odd in side out vbn vbp vbnx vbpx vdd vss
xsp out in np vdd sg13_lv_pmos w=3u l=0.13u
xsn out in nn vss sg13_lv_nmos w=2u l=0.15u
.ends ring_odd
"""


def chain_edges(widths_ps, delay_ps=50.0):
    """Edges of pulses whose width at tap k is given, one column a pulse."""
    widths = np.asarray(widths_ps, float)
    lead = np.arange(widths.shape[0])[:, None] * delay_ps * 1e-12 + np.arange(widths.shape[1]) * 1e-9
    return lead, lead + widths * 1e-12


# switch sizes

def test_switch_sizes_are_read_per_element():
    _, even = bench.switch_sizes(NETLIST, "even")
    _, odd = bench.switch_sizes(NETLIST, "odd")
    assert even == {"xsp": (2.0, 0.13), "xsn": (1.5, 0.2)}
    assert odd == {"xsp": (3.0, 0.13), "xsn": (2.0, 0.15)}


def test_an_element_without_switches_fails():
    with pytest.raises(measure.MeasureError):
        bench.switch_sizes(NETLIST.replace("xsn out", "xsz out"), "odd")
    with pytest.raises(measure.MeasureError):
        bench.switch_sizes(NETLIST, "side")


def test_widened_switches_keep_their_nominal_junctions():
    text = bench.widened(NETLIST)
    line = next(line for line in text.splitlines() if line.startswith("xsn") and "l=0.2u" in line)
    assert "w=1.8u" in line and "ad=0.51p" in line and "pd=3.68u" in line
    assert ".subckt ring_even_wide" in text and ".ends ring_odd_wide" in text
    assert "xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u" in text


def test_gate_loads_add_the_extra_fifth_of_each_switch():
    loads = bench.gate_loads(NETLIST, "t5", "odd")
    assert "w=0.6u l=0.13u" in loads[0] and " t5 " in loads[0]
    assert "w=0.4u l=0.15u" in loads[1]


# measurements

def test_delay_is_the_mean_of_both_edges():
    lead, trail = chain_edges(np.full((5, 3), 800.0))
    trail[1:, 0] += 10e-12 * np.arange(1, 5)
    assert bench.delays_ps(lead, trail) == pytest.approx([55.0] * 4)


def test_tail_ratio_of_a_narrow_pulse_that_shrinks_more():
    taps = np.arange(bench.ELEMENTS + 1)
    wide = 1000.0 - 4.0 * taps
    narrow = 360.0 - 5.0 * taps
    other = 200.0 - 4.0 * taps
    lead, trail = chain_edges(np.stack([wide, narrow, other], axis=1))
    assert bench.tail_ratio(lead, trail) == pytest.approx(1.25)


def test_tail_ratio_without_a_narrow_pulse_fails():
    taps = np.arange(bench.ELEMENTS + 1)
    lead, trail = chain_edges(np.stack([1000.0 - 4.0 * taps, 600.0 - 4.0 * taps, 200.0 - 4.0 * taps], axis=1))
    with pytest.raises(measure.MeasureError):
        bench.tail_ratio(lead, trail)
