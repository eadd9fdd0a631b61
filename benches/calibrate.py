"""Calibrate bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration, measure, runs, spice  # noqa: E402

WIDTHS_PS = (400.0, 600.0, 800.0, 1000.0, 1200.0)
READ_NS = 46.0


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.measure_bias_levels(header, netlist, folder)

    # model calibration
    fit, code, models, entry = calibration.calibrate(header, netlist, folder, vdd)

    # converter and model at the chosen code
    model, results = calibration.model_and_conversions(code, models, entry, WIDTHS_PS, READ_NS, header, netlist, folder, vdd)
    by_width = dict(zip(WIDTHS_PS, results))
    predicted = [model.code(width) for width in WIDTHS_PS]
    for width, model_code, result in zip(WIDTHS_PS, predicted, results):
        print(f"{width:.0f} ps: model {model_code:.1f}, transistors {result['code']}", flush=True)

    # step, offset and conversion time
    short, long = by_width[400.0]["code"], by_width[800.0]["code"]
    start = runs.START_NS * 1e-9
    longest = by_width[1200.0]

    # energy of the 1 ns conversion and the following clear
    one = by_width[1000.0]
    windows = [(start, one["settled_s"]), (READ_NS * 1e-9, READ_NS * 1e-9 + 10e-9)]
    energy = measure.energy_j(one["time"], one["supply_a"], vdd, windows)
    parts = {part: measure.energy_j(one["time"], current, vdd, windows) for part, current in one["parts_a"].items()}

    print(f"trim_code = {code}")
    print(f"fit_lsb_ps = {fit.shrink_ps(code):.4f}")
    print(f"lsb_ps = {measure.step_ps(short, long):.4f}")
    print(f"offset_ps = {measure.offset_ps(short, long):.2f}")
    print(f"conversion_ns = {(longest['settled_s'] - start) * 1e9:.3f}")
    print(f"overflow = {longest['ovf']}")
    print(f"energy_pj = {energy * 1e12:.3f}")
    for part, value in parts.items():
        print(f"{part}_energy_pj = {value * 1e12:.3f}")
    print(f"code_error_lsb = {measure.largest_error(predicted, [result['code'] for result in results]):.3f}")


if __name__ == "__main__":
    main()
