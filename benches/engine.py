"""Engine bench"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import engine  # noqa: E402
from model.shrink import BASE_UNITS, saturating  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SHORT_PS = 400.0
LONG_PS = 800.0
TARGET_CODES = 100
WIDTHS_PS = (300, 400, 600, 800, 1000, 1200, 3000)
SEED = 11


@dataclass
class Converter:
    name: str
    scale: float
    knee: float
    floor: float
    offset_ps: float

    def shrink_ps(self, trim):
        return saturating(BASE_UNITS + trim, self.scale, self.knee, self.floor)

    def code(self, width_ps, trim):
        """Elements passed, NaN when the ring does not shrink the pulse at all."""
        shrink = self.shrink_ps(trim)
        if shrink <= 0:
            return math.nan
        return (width_ps - self.offset_ps) / shrink


# The three corners, the target near either end of the trim, exactly at the
# edges of the fail rule, and beyond them. The two steep sets are not
# physical. They put an overflowing or a locked ring at trim 0 beside the
# target, where the search's extra trial at trim 0 reads it.
CONVERTERS = [
    Converter("typical", 9.0, 40.0, -0.5, 200.0),
    Converter("slow", 10.0, 40.0, -0.4, 260.0),
    Converter("fast", 9.2, 36.0, -0.2, 150.0),
    Converter("near_trim_0", 8.0, 4.0, -0.444, 200.0),
    Converter("at_trim_0", 8.0, 4.0, 0.0, 200.0),
    Converter("below_trim_0", 8.0, 4.0, 0.05, 200.0),
    Converter("near_trim_63", 6.0, 40.0, 0.264, 200.0),
    Converter("at_trim_63", 6.0, 40.0, 0.22, 200.0),
    Converter("above_trim_63", 6.0, 40.0, 0.21, 200.0),
    Converter("overflow_at_0", 50.0, 4.5, -22.25, 150.0),
    Converter("locked_at_0", 80.0, 4.5, -38.0, 200.0),
]


def difference(converter, trim):
    """Code difference of the references, infinite when either cannot be read."""
    short = engine.elements(converter.code(SHORT_PS, trim))
    long = engine.elements(converter.code(LONG_PS, trim))
    if short is None or long is None or long >= engine.FULL_COUNT:
        return math.inf
    return long - short


def expected(differences):
    """Trim codes that the engine may choose and whether it must fail.

    The target is out of reach when trim 63 still reads above 100 or trim 0
    already reads below it. Otherwise every code whose difference lies
    nearest 100 is allowed.
    """
    if differences[-1] > TARGET_CODES:
        return {engine.TRIMS - 1}, True
    if differences[0] < TARGET_CODES:
        return {0}, True
    distances = [abs(value - TARGET_CODES) for value in differences]
    return {trim for trim, value in enumerate(distances) if value == min(distances)}, False


def rises(differences):
    return [trim for trim in range(engine.TRIMS - 1) if differences[trim + 1] > differences[trim]]


def run_set(converter, image, folder):
    """Write one converter's tables, run the testbench on them, return its failures."""
    trims = range(engine.TRIMS)
    table = folder / f"{converter.name}_table.txt"
    measure = folder / f"{converter.name}_measure.txt"
    engine.write_table(table, [converter.code(SHORT_PS, trim) for trim in trims],
                       [converter.code(LONG_PS, trim) for trim in trims], [False] * engine.TRIMS)
    engine.write_measure_table(measure, WIDTHS_PS,
                               [[converter.code(width, trim) for width in WIDTHS_PS] for trim in trims])

    # expected result
    differences = [difference(converter, trim) for trim in trims]
    allowed, failing = expected(differences)
    mask = sum(1 << trim for trim in allowed)
    note = f", difference rises after trim {rises(differences)}" if rises(differences) else ""
    print(f"{converter.name}: shrink {converter.shrink_ps(32):.2f} ps at trim 32, offset {converter.offset_ps:.0f} ps, "
          f"expected trim {sorted(allowed)}{' and cal_fail' if failing else ''}{note}", flush=True)

    # testbench
    text = engine.simulate(image, [f"+table={table}", f"+measure={measure}", f"+name={converter.name}",
                                   f"+expect_trims={mask:016x}", f"+expect_fail={int(failing)}", f"+seed={SEED}"],
                           folder)
    (folder / f"{converter.name}.log").write_text(text)
    for line in text.splitlines():
        if line.startswith(("  ", "FAIL", "ERROR")):
            print(line, flush=True)
    found = engine.figures(text, ["failures"])
    print(f"{converter.name}: trim {found.get('trim', 'unknown')}, cal_fail {found.get('cal_fail', 'unknown')}, "
          f"{found['failures']} failures", flush=True)
    return found["failures"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "engine")
    folder.mkdir(parents=True, exist_ok=True)

    # engine bench round the model
    print(f"compiling the engine testbench in {folder}", flush=True)
    image = engine.compile_bench(folder)
    failures = sum(run_set(converter, image, folder) for converter in CONVERTERS)

    # reset test
    print("running the reset test", flush=True)
    reset_image = engine.compile_bench(folder, engine.RESET_BENCH)
    text = engine.simulate(reset_image, [], folder)
    (folder / "reset.log").write_text(text)
    for line in text.splitlines():
        if not engine.FIGURE.match(line):
            print(line, flush=True)
    unknowns = engine.figures(text, ["reset_unknowns"])["reset_unknowns"]

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (engine.EngineError, OSError, ValueError) as error:
        print(f"engine bench failed: {error}", file=sys.stderr)
        sys.exit(1)
