"""DIGIT encoder wrapper tests."""

import subprocess

import numpy as np
import pytest

from model import encoder
from model.encoder import EncoderError, encode, encode_many


def run(*taps):
    bits = [0] * 32
    for tap in taps:
        bits[tap] = 1
    return bits


def pulse(elements, length=2):
    """Latches, count and half-lap bit of a pulse that passed a number of elements."""
    last = (elements + 31) % 32
    taps = [(last - k) % 32 for k in range(length)]
    return run(*taps), 1 + elements // 32, ((elements + 16) // 32) % 2


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    return tmp_path_factory.mktemp("rtl")


# known answers

def test_run_ending_at_5(build):
    assert encode(run(4, 5), 3, 0, 0, build=build) == (70, True)


def test_wrapping_run(build):
    assert encode(run(31, 0, 1), 2, 1, 0, build=build) == (34, True)


def test_first_code(build):
    assert encode(run(31), 1, 0, 0, build=build) == (0, True)


def test_last_code(build):
    assert encode(run(29, 30), 15, 1, 0, build=build) == (479, True)


def test_numpy_bits(build):
    assert encode(np.array(run(4, 5), dtype=np.uint8), np.int64(3), 0, 0, build=build) == (70, True)


# settling near tap 31

def test_runt_counted(build):
    bits, laps, half = pulse(29)
    assert encode(bits, laps + 1, half, 0, build=build) == (29, True)


def test_runt_missed(build):
    bits, laps, half = pulse(32, length=1)
    assert encode(bits, laps - 1, half, 0, build=build) == (32, True)


def test_no_settling_outside_window(build):
    assert encode(run(9, 10), 3, 0, 0, build=build) == (75, True)


# invalid inputs

@pytest.mark.parametrize(
    "bits, cnt, half, ovf",
    [
        (run(), 3, 0, 0),
        (run(3, 4, 5, 6), 3, 0, 0),
        (run(4, 5, 9), 3, 0, 0),
        (run(4, 5), 3, 0, 1),
        (run(10, 11), 0, 1, 0),
        (run(25), 1, 0, 0),
    ],
    ids=["all clear", "four set", "two runs", "overflow", "count 0", "settled to 0"],
)
def test_invalid(build, bits, cnt, half, ovf):
    assert encode(bits, cnt, half, ovf, build=build) == (0, False)


@pytest.mark.parametrize(
    "bits, cnt, half, ovf",
    [
        (run(4, 5)[:31], 3, 0, 0),
        (run(4, 5)[:-1] + [2], 3, 0, 0),
        (run(4, 5), 16, 0, 0),
        (run(4, 5), -1, 0, 0),
        (run(4, 5), 3, 2, 0),
        (run(4, 5), 3, 0, "1"),
    ],
    ids=["31 bits", "bit of 2", "count 16", "negative count", "half of 2", "text flag"],
)
def test_garbled_input_raises(build, bits, cnt, half, ovf):
    with pytest.raises(ValueError):
        encode(bits, cnt, half, ovf, build=build)


# batches

def test_every_code_in_one_run(build):
    vectors = []
    for elements in range(480):
        bits, laps, half = pulse(elements, length=1 + elements % 3)
        vectors.append((bits, laps, half, 0))
    assert encode_many(vectors, build=build) == [(elements, True) for elements in range(480)]


def test_batch_matches_single(build):
    vectors = [(run(4, 5), 3, 0, 0), (run(), 3, 0, 0), (run(31, 0), 4, 1, 0)]
    assert encode_many(vectors, build=build) == [encode(*vector, build=build) for vector in vectors]


def test_empty_batch(build):
    assert encode_many([], build=build) == []


# tool failures

def test_unparsable_output_raises(build, monkeypatch):
    encoder.compile_runner(build)
    monkeypatch.setattr(encoder, "VVP", "echo")
    with pytest.raises(EncoderError):
        encode(run(4, 5), 3, 0, 0, build=build)


def test_failing_vvp_raises(build, monkeypatch):
    encoder.compile_runner(build)
    monkeypatch.setattr(encoder, "VVP", "false")
    with pytest.raises(EncoderError):
        encode(run(4, 5), 3, 0, 0, build=build)


def test_failing_compiler_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(encoder, "IVERILOG", "false")
    with pytest.raises(EncoderError):
        encode(run(4, 5), 3, 0, 0, build=tmp_path)


def test_missing_compiler_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(encoder, "IVERILOG", str(tmp_path / "missing"))
    with pytest.raises(EncoderError):
        encode(run(4, 5), 3, 0, 0, build=tmp_path)


def test_short_output_raises():
    with pytest.raises(EncoderError):
        encoder._parse("code 70 valid 1\nvectors 1\n", 2)


def test_build_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv(encoder.BUILD_VARIABLE, str(tmp_path))
    assert encode(run(4, 5), 3, 0, 0) == (70, True)
    assert (tmp_path / "encoder_runner.vvp").exists()


# testbench

def test_testbench_passes(tmp_path):
    image = tmp_path / "encoder_tb.vvp"
    sources = [encoder.RTL, encoder.ROOT / "tests" / "rtl" / "digit_encoder_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout.splitlines()
