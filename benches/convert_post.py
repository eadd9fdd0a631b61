"""Convert bench codes"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import readout, spice  # noqa: E402


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if spice.fell_back(log):
        sys.exit("the operating point fell back to a transient one")

    # encode both conversions
    short = readout.code_from_log(log, "a", vdd)
    long = readout.code_from_log(log, "b", vdd)
    print(f"code_400 = {short}")
    print(f"code_800 = {long}")
    print(f"step_mid_ps = {readout.step_ps(short, long):.4f}")


if __name__ == "__main__":
    main()
