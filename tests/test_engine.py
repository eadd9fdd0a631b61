"""DIGIT engine search tests."""

import importlib.util
import math
from pathlib import Path

import pytest

from model import engine
from model.engine import EngineError, search

TRIMS = 64
BENCH = Path(__file__).resolve().parents[1] / "benches" / "engine.py"


def tables(difference, short=100):
    """Reference codes with a given difference at every trim code."""
    differences = [difference(trim) for trim in range(TRIMS)]
    return [short] * TRIMS, [short + value for value in differences], [False] * TRIMS


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("engine")


# known answers

def test_nearer_code_above_the_target(folder):
    # 102 at trim 33 lies nearer 100 than 97 at trim 34
    assert search(*tables(lambda trim: 201 - 3 * trim - 2 * (trim == 34)), folder) == (33, False)


def test_nearer_code_below_the_target(folder):
    # 102 at trim 33 lies farther from 100 than 99 at trim 34
    assert search(*tables(lambda trim: 201 - 3 * trim), folder) == (34, False)


def test_overflow_reads_above_the_target(folder):
    short, long, overflow = tables(lambda trim: 151 - 4 * trim, short=200)
    overflow = [trim <= 10 for trim in range(TRIMS)]
    for trim in range(11):
        long[trim] = 20
    # trial 8 overflows and must count as above 100, so the search climbs to 12 and 13
    assert search(short, long, overflow, folder) == (13, False)


def test_locked_ring_at_trim_0(folder):
    short, long, overflow = tables(lambda trim: 100 - 2 * trim + 1)
    short[0] = long[0] = math.nan
    # every trial reads 100 or less, and trim 0 cannot be read, so trim 1 is the answer
    assert search(short, long, overflow, folder) == (1, False)


def test_model_codes_are_rounded_down(folder):
    short, long, overflow = tables(lambda trim: 140.9 - trim)
    # 140.9 - 40 rounds down to 100 at trim 40
    assert search([value + 0.5 for value in short], long, overflow, folder) == (40, False)


# targets out of reach

def test_difference_above_the_target_everywhere(folder):
    assert search(*tables(lambda trim: 150), folder) == (63, True)


def test_difference_below_the_target_everywhere(folder):
    assert search(*tables(lambda trim: 50), folder) == (0, True)


def test_difference_of_100_at_trim_0_is_reached(folder):
    assert search(*tables(lambda trim: 100 - trim), folder) == (0, False)


# broken inputs and outputs

def test_short_table_is_refused(folder):
    short, long, overflow = tables(lambda trim: 100)
    with pytest.raises(ValueError):
        search(short[:-1], long, overflow, folder)


def test_negative_code_is_refused(folder):
    short, long, overflow = tables(lambda trim: 100)
    short[5] = -1
    with pytest.raises(ValueError):
        search(short, long, overflow, folder)


def test_garbled_output_raises(folder, monkeypatch):
    monkeypatch.setattr(engine, "simulate", lambda *arguments: "trim = 3\ncal_fail = x\n")
    with pytest.raises(EngineError):
        search(*tables(lambda trim: 100), folder)


def test_missing_output_raises(folder, monkeypatch):
    monkeypatch.setattr(engine, "simulate", lambda *arguments: "")
    with pytest.raises(EngineError):
        search(*tables(lambda trim: 100), folder)


def test_failing_simulator_raises(folder, monkeypatch):
    monkeypatch.setattr(engine, "VVP", "false")
    with pytest.raises(EngineError):
        search(*tables(lambda trim: 100), folder)


def test_missing_source_raises(folder, monkeypatch):
    monkeypatch.setattr(engine, "DESIGN", [folder / "missing.sv"])
    with pytest.raises(EngineError):
        search(*tables(lambda trim: 100), folder)


# the bench's expected answer

@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("engine_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_expected_allows_every_nearest_code(bench):
    differences = [201 - 2 * trim for trim in range(TRIMS)]
    assert bench.expected(differences) == ({50, 51}, False)
    differences[51] = 100
    assert bench.expected(differences) == ({51}, False)


def test_expected_fails_outside_the_reach(bench):
    assert bench.expected([math.inf] * 63 + [101]) == ({63}, True)
    assert bench.expected([99] + [50] * 63) == ({0}, True)
    assert bench.expected([math.inf] * 63 + [100]) == ({63}, False)
