"""Lap boundary sweep"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import runs, spice  # noqa: E402

TRIM_CODE = int(os.environ.get("DIGIT_TRIM", "30"))
BOUNDARY = 32
COARSE_PS = np.arange(250.0, 420.0, 10.0)
FINE_STEP_PS = 0.25
FINE_SPAN_PS = 6.0
READ_NS = 16.0


def convert(widths, header, netlist, folder, vdd, tag):
    jobs = [(runs.core_deck(TRIM_CODE, width, READ_NS, header, netlist, clear_after=False),
             folder / f"{tag}{index}", f"{tag}{index}") for index, width in enumerate(widths)]
    logs = spice.run_all(jobs, workers=3)
    results = []
    for index, (width, log) in enumerate(zip(widths, logs)):
        result = runs.core_result(width, folder / f"{tag}{index}", log, vdd, READ_NS)
        print(f"{width:8.2f} ps: code {result['code']:3d} valid {int(result['valid'])} "
              f"count {result['count']} half {result['half']} q {''.join(map(str, result['q']))}", flush=True)
        results.append(result)
    return results


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # bracket the boundary
    coarse = convert(COARSE_PS, header, netlist, folder, vdd, "coarse")
    codes = np.array([result["code"] for result in coarse])
    above = np.nonzero(codes >= BOUNDARY)[0]
    if not above.size or above[0] == 0:
        raise RuntimeError(f"codes {codes.tolist()} do not bracket code {BOUNDARY}")
    centre = COARSE_PS[above[0] - 1] + (COARSE_PS[above[0]] - COARSE_PS[above[0] - 1]) / 2

    # fine sweep
    widths = np.arange(centre - FINE_SPAN_PS, centre + FINE_SPAN_PS + 1e-9, FINE_STEP_PS)
    fine = convert(widths, header, netlist, folder, vdd, "fine")
    codes = np.array([result["code"] for result in fine])
    steps = np.diff(codes)
    invalid = sum(not result["valid"] for result in fine)
    bad_steps = int(np.sum((steps != 0) & (steps != 1)))

    # bin widths of the codes crossed completely
    edges = widths[1:][steps > 0]
    bins = np.diff(edges)
    print(f"trim_code = {TRIM_CODE}")
    print(f"sweep_points = {widths.size}")
    print(f"invalid_codes = {invalid}")
    print(f"bad_steps = {bad_steps}")
    print(f"codes_crossed = {int(codes[-1] - codes[0])}")
    for code, width in zip(codes[1:][steps > 0][1:], bins):
        print(f"bin {code - 1}: {width:.2f} ps", flush=True)


if __name__ == "__main__":
    main()
