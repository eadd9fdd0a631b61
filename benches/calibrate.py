"""Calibrate bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import calibration, measure, runs, spice  # noqa: E402

AGREEMENT_PS = (400.0, 600.0, 800.0, 1000.0, 1200.0)
SHORTEST_PS = 300.0
WIDTHS_PS = (SHORTEST_PS,) + AGREEMENT_PS
READ_NS = 46.0


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.measure_bias_levels(header, netlist, folder)

    # model calibration
    fit, code, models, entry = calibration.calibrate(header, netlist, folder, vdd)

    # converter and model at the chosen code
    model, results = calibration.model_and_conversions(code, models, entry, WIDTHS_PS, READ_NS, header, netlist,
                                                       folder, vdd, may_fail_ps=(SHORTEST_PS,))
    by_width = dict(zip(WIDTHS_PS, results))
    inputs = [result["input_ps"] for result in results]
    predicted = [model.code(width) for width in inputs]
    for width, model_code, result in zip(WIDTHS_PS, predicted, results):
        print(f"{width:.0f} ps: model {model_code:.1f}, transistors {result['code']}", flush=True)

    # step, offset and conversion time
    short, long = by_width[400.0], by_width[800.0]
    start = runs.START_NS * 1e-9
    longest = by_width[1200.0]

    # energy of the 1 ns conversion and the following clear
    one = by_width[1000.0]
    windows = [(start, one["settled_s"]), (READ_NS * 1e-9, READ_NS * 1e-9 + 10e-9)]
    energy = measure.energy_j(one["time"], one["supply_a"], vdd, windows)
    parts = {part: measure.energy_j(one["time"], current, vdd, windows) for part, current in one["parts_a"].items()}

    # INL of the model's transfer and of the valid conversions against its line
    valid = [index for index, result in enumerate(results) if result["valid"]]
    model_inl, converter_inl = calibration.transfer_inl(model, [inputs[index] for index in valid],
                                                        [results[index]["code"] for index in valid])
    for index, value in zip(valid, converter_inl):
        print(f"{WIDTHS_PS[index]:.0f} ps: converter INL {value:+.2f} LSB against the model's line", flush=True)
    if not by_width[SHORTEST_PS]["valid"]:
        print(f"{SHORTEST_PS:.0f} ps gave no valid code, so the INL of the conversions is not printed", flush=True)

    print(f"trim_code = {code}")
    print(f"fit_lsb_ps = {fit.shrink_ps(code):.4f}")
    print(f"lsb_ps = {measure.step_ps(short['code'], long['code'], long['input_ps'] - short['input_ps']):.4f}")
    print(f"offset_ps = {measure.offset_ps(short['code'], long['code'], short['input_ps'], long['input_ps']):.2f}")
    print(f"conversion_ns = {(longest['settled_s'] - start) * 1e9:.3f}")
    print(f"overflow = {longest['ovf']}")
    print(f"energy_pj = {energy * 1e12:.3f}")
    for part, value in parts.items():
        print(f"{part}_energy_pj = {value * 1e12:.3f}")
    agreement = [WIDTHS_PS.index(width) for width in AGREEMENT_PS]
    print(f"code_error_lsb = {measure.largest_error([predicted[index] for index in agreement], [results[index]['code'] for index in agreement]):.3f}")
    print(f"model_inl_lsb = {model_inl:.3f}")
    if by_width[SHORTEST_PS]["valid"]:
        print(f"short_error_lsb = {abs(predicted[0] - results[0]['code']):.3f}")
        print(f"inl_lsb = {max(model_inl, max(abs(value) for value in converter_inl)):.3f}")


if __name__ == "__main__":
    main()
