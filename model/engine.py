"""DIGIT calibration engine in Icarus."""

import math
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = [ROOT / "rtl" / "digit_encoder.sv", ROOT / "rtl" / "digit_engine.sv"]
BENCH = ROOT / "tests" / "rtl" / "digit_engine_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "digit_engine_reset_tb.sv"
IVERILOG = "iverilog"
VVP = "vvp"
TIMEOUT_S = 120

TRIMS = 64
FULL_COUNT = 480
NORMAL, OVERFLOW, LOCKED = 0, 1, 2

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


class EngineError(RuntimeError):
    """Icarus failed or gave output that cannot be read."""


def _run(command, what, folder):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise EngineError(f"{what} could not run: {error}") from error
    if result.returncode != 0:
        raise EngineError(f"{what} failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def compile_bench(folder, bench=BENCH):
    """Compile the engine with one testbench top into folder and return the image."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / (Path(bench).stem + ".vvp")
    _run([IVERILOG, "-g2012", "-Wall", "-o", str(image), *map(str, DESIGN), str(bench)], "iverilog", folder)
    return image


def simulate(image, plusargs, folder):
    """Run one image with plusargs and return its printed text."""
    return _run([VVP, "-n", str(image), *plusargs], "vvp", folder)


def figures(text, names):
    """Read 'name = integer' lines; raise when one of names is missing."""
    found = {name: int(value) for name, value in FIGURE.findall(text)}
    missing = [name for name in names if name not in found]
    if missing:
        raise EngineError(f"no {', '.join(missing)} in the engine output:\n{text}")
    return found


def elements(code):
    """Elements that a pulse passes for a model code, or None when the ring locks."""
    value = float(code)
    if math.isnan(value):
        return None
    if value < 0:
        raise ValueError(f"a code cannot be negative: {code!r}")
    return int(math.floor(value))


def state_of(passed, overflowed=False):
    if passed is None:
        return LOCKED
    return OVERFLOW if overflowed or passed >= FULL_COUNT else NORMAL


def row(code, overflowed=False):
    """Table entry 'elements state' for one conversion."""
    passed = elements(code)
    return f"{passed or 0} {state_of(passed, overflowed)}"


def write_table(path, codes_400, codes_800, overflow):
    """Write the reference table, one line per trim code."""
    columns = [list(codes_400), list(codes_800), list(overflow)]
    if any(len(column) != TRIMS for column in columns):
        raise ValueError(f"every table needs {TRIMS} entries, one per trim code")
    lines = [f"{row(short)} {row(long, bool(flag))}" for short, long, flag in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_measure_table(path, widths_ps, codes):
    """Write the measurement table: the widths, then each trim's codes of those widths."""
    lines = [str(len(widths_ps)), " ".join(str(int(width)) for width in widths_ps)]
    if len(codes) != TRIMS or any(len(line) != len(widths_ps) for line in codes):
        raise ValueError(f"the measurement table needs {TRIMS} rows of {len(widths_ps)} codes")
    lines += [" ".join(row(code) for code in line) for line in codes]
    Path(path).write_text("\n".join(lines) + "\n")


def search(codes_400, codes_800, overflow, folder):
    """Run the engine's trim search round a converter that gives these codes.

    codes_400 and codes_800 hold the converter's code for the 400 ps and
    800 ps reference at every trim code 0 to 63 (real model codes are rounded
    down to the elements passed; NaN stands for a ring that locks and leaves
    no valid latch pattern). overflow[t] is true when the 800 ps reference
    overflows the lap counter at trim t; a code of 480 or more overflows in
    any case. The table and the compiled testbench go into folder.

    Returns (trim, cal_fail): the trim code that the engine settled on and
    its fail flag. Raises EngineError when Icarus fails, prints no result,
    or the testbench finds the engine breaking its sequencing.
    """
    folder = Path(folder)
    image = compile_bench(folder)
    table = folder / "search_table.txt"
    write_table(table, codes_400, codes_800, overflow)
    text = simulate(image, [f"+table={table}", "+search_only"], folder)
    found = figures(text, ["trim", "cal_fail", "failures"])
    if found["failures"] != 0:
        raise EngineError(f"the engine testbench counted {found['failures']} failures:\n{text}")
    return found["trim"], bool(found["cal_fail"])
