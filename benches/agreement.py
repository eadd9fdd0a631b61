"""Agreement bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration, measure, spice  # noqa: E402

WIDTHS_PS = (400.0, 600.0, 800.0, 1000.0, 1200.0)
READ_NS = 46.0


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # model calibration and its codes
    fit, code, models = calibration.calibrate(header, netlist, folder, vdd)

    # model and transistor codes at the chosen trim
    model, results = calibration.model_and_conversions(code, models, WIDTHS_PS, READ_NS, header, netlist, folder, vdd)
    predicted = [model.code(width) for width in WIDTHS_PS]
    measured = [result["code"] for result in results]
    for width, model_code, circuit_code in zip(WIDTHS_PS, predicted, measured):
        print(f"{width:.0f} ps: model {model_code:.1f}, transistors {circuit_code}", flush=True)

    print(f"trim_code = {code}")
    print(f"code_error_lsb = {measure.largest_error(predicted, measured):.3f}")


if __name__ == "__main__":
    main()
