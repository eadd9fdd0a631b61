"""DIGIT encoder in Icarus."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "digit_encoder.sv"
BUILD_VARIABLE = "DIGIT_RTL_BUILD"
IVERILOG = "iverilog"
VVP = "vvp"

RUNNER = r"""`timescale 1ns/1ps

// DIGIT encoder runner

module encoder_runner;

    logic [31:0] q;
    logic [3:0]  cnt;
    logic        half;
    logic        ovf;
    logic [8:0]  code;
    logic        valid;

    string path;
    int    file;
    int    vectors = 0;

    digit_encoder dut (.*);

    task automatic report();
        #1;
        $display("code %0d valid %0d", code, valid);
        vectors++;
    endtask

    initial begin
        if ($value$plusargs("vectors=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) begin
                $display("ERROR: cannot open %s", path);
                $finish(0);
            end
            while ($fscanf(file, "%h %h %h %h", q, cnt, half, ovf) == 4)
                report();
            $fclose(file);
        end else if ($value$plusargs("q=%h", q) && $value$plusargs("cnt=%h", cnt)
                     && $value$plusargs("half=%h", half) && $value$plusargs("ovf=%h", ovf)) begin
            report();
        end else begin
            $display("ERROR: no inputs given");
        end
        $display("vectors %0d", vectors);
        $finish(0);
    end

endmodule
"""

RESULT = re.compile(r"code (\d+) valid ([01])")
TOTAL = re.compile(r"vectors (\d+)")

_compiled = {}


class EncoderError(RuntimeError):
    """Icarus failed or gave output that cannot be read."""


def build_folder(build=None):
    folder = build or os.environ.get(BUILD_VARIABLE) or ROOT / "build" / "rtl"
    return Path(folder).resolve()


def _run(command, what):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EncoderError(f"{what} could not run: {error}") from error
    if result.returncode != 0:
        raise EncoderError(f"{what} failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def _write_atomic(path, text):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(temporary, path)


def compile_runner(build=None):
    """Compile the runner once a folder, again only when the RTL is newer."""
    folder = build_folder(build)
    image = folder / "encoder_runner.vvp"
    if _compiled.get(folder) == image and image.exists():
        return image

    source = folder / "encoder_runner.sv"
    fresh = (
        image.exists()
        and source.exists()
        and source.read_text() == RUNNER
        and image.stat().st_mtime >= RTL.stat().st_mtime
    )
    if not fresh:
        folder.mkdir(parents=True, exist_ok=True)
        _write_atomic(source, RUNNER)

        # compile beside the image and rename, so that parallel runs never see half a file
        handle, temporary = tempfile.mkstemp(dir=folder, prefix="encoder_runner.", suffix=".vvp")
        os.close(handle)
        try:
            _run([IVERILOG, "-g2012", "-o", temporary, str(RTL), str(source)], "iverilog")
            os.replace(temporary, image)
        finally:
            if os.path.exists(temporary):
                os.remove(temporary)

    _compiled[folder] = image
    return image


def _bit(value, name):
    bit = int(value)
    if bit != value or bit not in (0, 1):
        raise ValueError(f"{name} must be 0 or 1, not {value!r}")
    return bit


def _vector(q_bits, cnt, half, ovf):
    bits = list(q_bits)
    if len(bits) != 32:
        raise ValueError(f"q_bits must hold 32 values, not {len(bits)}")
    word = 0
    for tap, value in enumerate(bits):
        word |= _bit(value, f"q[{tap}]") << tap
    count = int(cnt)
    if count != cnt or not 0 <= count <= 15:
        raise ValueError(f"cnt must be an integer from 0 to 15, not {cnt!r}")
    return word, count, _bit(half, "half"), _bit(ovf, "ovf")


def _parse(text, expected):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    results = []
    for line in lines[:-1]:
        match = RESULT.fullmatch(line)
        if not match:
            raise EncoderError(f"unexpected line from vvp: {line!r}")
        results.append((int(match.group(1)), match.group(2) == "1"))

    total = TOTAL.fullmatch(lines[-1]) if lines else None
    if not total or int(total.group(1)) != expected or len(results) != expected:
        raise EncoderError(f"vvp gave {len(results)} results for {expected} vectors:\n{text}")
    return results


def encode(q_bits, cnt, half, ovf, build=None):
    """Return (code, valid) for latches q_bits (indexed by tap) and the counter state."""
    word, count, half_bit, ovf_bit = _vector(q_bits, cnt, half, ovf)
    image = compile_runner(build)
    output = _run(
        [VVP, "-n", str(image), f"+q={word:08x}", f"+cnt={count:x}", f"+half={half_bit}", f"+ovf={ovf_bit}"],
        "vvp",
    )
    return _parse(output, 1)[0]


def encode_many(vectors, build=None):
    """Encode a list of (q_bits, cnt, half, ovf) tuples in one vvp run."""
    rows = [_vector(*vector) for vector in vectors]
    if not rows:
        return []
    image = compile_runner(build)

    # pass the vectors through a file in the build folder
    handle, path = tempfile.mkstemp(dir=image.parent, prefix="encoder_vectors.", suffix=".txt")
    try:
        with os.fdopen(handle, "w") as stream:
            for word, count, half_bit, ovf_bit in rows:
                stream.write(f"{word:08x} {count:x} {half_bit} {ovf_bit}\n")
        output = _run([VVP, "-n", str(image), f"+vectors={path}"], "vvp")
    finally:
        os.remove(path)
    return _parse(output, len(rows))
