"""Convert bench codes"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, readout, runs, spice  # noqa: E402

INPUTS_PS = (400.0, 800.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log = (folder / "run.log").read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if spice.fell_back(log):
        sys.exit("the operating point fell back to a transient one")

    # input widths at start_n
    time, (signal,) = measure.read_wrdata(folder / runs.PIN_RECORD, 1)
    short_ps, long_ps = measure.input_widths(time, signal, vdd / 2, INPUTS_PS, runs.PIN_TOLERANCE_PS)
    print(f"width_400_ps = {short_ps:.2f}")
    print(f"width_800_ps = {long_ps:.2f}")

    # encode both conversions
    short = readout.code_from_log(log, "a", vdd)
    long = readout.code_from_log(log, "b", vdd)
    print(f"code_400 = {short}")
    print(f"code_800 = {long}")
    print(f"step_mid_ps = {readout.step_ps(short, long, long_ps - short_ps):.4f}")


if __name__ == "__main__":
    main()
