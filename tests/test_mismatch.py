"""Mismatch bench netlist edits"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import measure

BENCH = Path(__file__).resolve().parents[1] / "benches" / "mismatch.py"
SPEC = importlib.util.spec_from_file_location("mismatch_bench", BENCH)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NETLIST = """.subckt ring_even in side out vbn vbp vbnx vbpx vdd vss
xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u
xsp out in np vdd sg13_lv_pmos w=3u l=0.13u
xsn out in nn vss sg13_lv_nmos w=2u l=0.13u
.ends ring_even
.subckt ring_odd in side out vbn vbp vbnx vbpx vdd vss
xsp out in np vdd sg13_lv_pmos w=3u l=0.13u
xsn out in nn vss sg13_lv_nmos w=2u l=0.13u
.ends ring_odd
.subckt latch_rise d clr q
xsn q d 0 0 sg13_lv_nmos w=1u l=0.13u
.ends latch_rise
"""


# netlist edits

def test_switches_lose_their_mismatch_in_both_elements():
    edited = bench.without_mismatch(NETLIST, ("xsp", "xsn")).splitlines()
    marked = [line.split()[0] for line in edited if line.endswith("mm_ok=0")]
    assert marked == ["xsp", "xsn", "xsp", "xsn"]


def test_devices_outside_the_elements_keep_their_mismatch():
    edited = bench.without_mismatch(NETLIST, ("xsn",))
    assert "xsn q d 0 0 sg13_lv_nmos w=1u l=0.13u\n" in edited
    assert "xps np vbp vdd vdd sg13_lv_pmos w=16u l=0.2u\n" in edited


def test_missing_device_raises():
    with pytest.raises(measure.MeasureError):
        bench.without_mismatch(NETLIST, ("xpx",))


# element shrinks

def test_element_shrinks_of_a_uniform_ring():
    widths = 1200.0 - 4.0 * np.arange(300)
    assert np.allclose(bench.element_shrinks(widths), 4.0)


def test_element_that_never_sees_a_wide_pulse_raises():
    with pytest.raises(measure.MeasureError):
        bench.element_shrinks(1200.0 - 40.0 * np.arange(40))


def test_device_of_one_element_type_is_enough():
    edited = bench.without_mismatch(NETLIST, ("xps", "xsp")).splitlines()
    marked = [line.split()[0] for line in edited if line.endswith("mm_ok=0")]
    assert marked == ["xps", "xsp", "xsp"]
