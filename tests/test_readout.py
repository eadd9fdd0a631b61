"""Read-out of codes from simulation logs"""

import pytest

from model import measure, readout

VDD = 1.2


def log_for(set_taps, count, half, read="a", moved=()):
    """Log lines of one read-out: early and final values of every bit."""
    lines = []
    for k in range(32):
        level = VDD if k in set_taps else 0.0
        early = VDD - level if k in moved else level
        lines += [f"q{k}_early_{read}      =  {early:.6e}", f"q{k}_{read}            =  {level:.6e}"]
    bits = {f"cnt{b}": count >> b & 1 for b in range(4)} | {"half": half, "ovf": 0}
    for name, bit in bits.items():
        lines += [f"{name}_early_{read} = {bit * VDD:.6e}", f"{name}_{read} = {bit * VDD:.6e}"]
    return "\n".join(lines) + "\n"


def test_code_of_known_pattern():
    # run {4, 5} in the third lap: 32*2 + 6
    assert readout.code_from_log(log_for({4, 5}, 3, 0), "a", VDD) == 70


def test_two_read_outs_in_one_log_and_the_step():
    log = log_for({4, 5}, 3, 0, "a") + log_for({9, 10}, 6, 1, "b")
    short, long = readout.code_from_log(log, "a", VDD), readout.code_from_log(log, "b", VDD)
    assert (short, long) == (70, 171)
    assert readout.step_ps(short, long) == pytest.approx(400 / 101)


def test_read_out_still_moving_fails():
    with pytest.raises(measure.MeasureError, match="still moving"):
        readout.code_from_log(log_for({4, 5}, 3, 0, moved={6}), "a", VDD)


def test_invalid_pattern_fails():
    with pytest.raises(measure.MeasureError, match="invalid"):
        readout.code_from_log(log_for({4, 5, 20}, 3, 0), "a", VDD)


def test_missing_read_out_fails():
    with pytest.raises(measure.MeasureError, match="lacks"):
        readout.code_from_log(log_for({4, 5}, 3, 0, "a"), "b", VDD)


def test_garbled_value_fails():
    garbled = log_for({4, 5}, 3, 0).replace("q7_a            =  0.000000e+00", "q7_a = 0.6")
    with pytest.raises(measure.MeasureError):
        readout.code_from_log(garbled, "a", VDD)


def test_elements_past_the_counter_range():
    from model import runs
    q = [0] * 32
    q[4] = q[5] = 1
    assert runs.elements_passed(q, 21) == (32 * 20 + 6, True)
    q[20] = 1
    assert runs.elements_passed(q, 21) == (0, False)
