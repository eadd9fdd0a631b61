"""Linearity bench"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linearity, runs, spice  # noqa: E402

REFERENCE_PS = 1200.0
LOW_CODE, HIGH_CODE = 24, 56
MOST_NS = 60.0
STEP_PS = 0.05
# Entry runs at the low code: fresh inputs whose width at tap 31 gives the
# injection shrink against input width, closest where it changes fastest.
# They use the references' ring block, without the lap counter, whose
# operating point failed at slow with mismatch.
ENTRY_PS = (300.0, 350.0, 450.0, 650.0)
RINGS = 1000
SEED = 1
DNL_LIMIT_LSB = 0.8
INL_LIMIT_LSB = 2.5


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.measure_bias_levels(header, netlist, folder)

    # reference pulse at two trim codes, and the entry runs
    trims = (LOW_CODE, HIGH_CODE)
    jobs = runs.reference_jobs(trims, REFERENCE_PS, MOST_NS, header, netlist, folder, vdd)
    names = [f"entry{LOW_CODE}_{width:.0f}" for width in ENTRY_PS]
    jobs += [(runs.entry_deck(LOW_CODE, width, header, netlist, loaded=False), folder / name, name)
             for width, name in zip(ENTRY_PS, names)]
    logs = spice.run_all(jobs, workers=len(trims) + 1)
    inputs, entered = zip(*[runs.entry_width(LOW_CODE, width, folder / name, vdd) for width, name in zip(ENTRY_PS, names)])
    print("entry at trim {}: {}".format(LOW_CODE, ", ".join(
        f"{width:.1f} ps at start_n leaves tap 31 at {found:.1f} ps" for width, found in zip(inputs, entered))),
        flush=True)
    measured = runs.reference_rings(trims, REFERENCE_PS, logs[:len(trims)], folder, vdd,
                                    entry=(LOW_CODE, inputs, entered))

    # calibrated ring
    code, ring = linearity.calibrated(measured[0], LOW_CODE, measured[1], HIGH_CODE)
    print(f"calibrated at trim {code}: window shrink {linearity.window_shrink_ps(ring):.3f} ps", flush=True)

    # code of every input
    inputs = np.arange(linearity.RANGE_PS[0], linearity.RANGE_PS[1] + STEP_PS / 2, STEP_PS)
    found = linearity.codes(ring, inputs)
    edges = linearity.grid_transitions(inputs, found)
    dnl, inl = linearity.peaks(edges)
    print(f"codes {found[0]} to {found[-1]} over {inputs[0]:.0f} to {inputs[-1]:.0f} ps", flush=True)

    # keep the transitions for the datasheet plots
    first = int(found[0]) + 1
    lines = ["code,transition_ps"] + [f"{first + index},{edge:.3f}" for index, edge in enumerate(edges)]
    (folder / "transitions.csv").write_text("\n".join(lines) + "\n")

    # spread, parity and yield
    (even, odd), parity = linearity.spread(ring)
    print(f"element spread {even:.3f} ps even, {odd:.3f} ps odd; drawing {RINGS} rings", flush=True)
    share = linearity.share_within(linearity.drawn(ring, RINGS, SEED), DNL_LIMIT_LSB, INL_LIMIT_LSB)

    print(f"trim_code = {code}")
    print(f"bin_ps = {np.mean(np.diff(edges)):.4f}")
    print(f"dnl_peak_lsb = {dnl:.4f}")
    print(f"inl_peak_lsb = {inl:.4f}")
    print(f"shrink_sigma_ps = {math.sqrt((even ** 2 + odd ** 2) / 2):.4f}")
    print(f"parity_ps = {parity:.4f}")
    print(f"yield_pct = {100 * share:.1f}")


if __name__ == "__main__":
    main()
