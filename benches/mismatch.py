"""Mismatch split of the element shrink"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, runs, spice  # noqa: E402

TRIM_CODE = 32
REFERENCE_PS = 1200.0
MOST_NS = 60.0
WIDE_PS = (400.0, 1000.0)
WORKERS = 3

# Device groups whose mismatch each run turns off, by instance name in the
# element subcircuits. The switches set the trip point and, at slow, the edge
# itself; the starving and excess devices (with their dummies) set the edge
# currents; the side devices load the starving nodes. What none of the groups
# explains alone is printed as the rest: the groups' interaction, through the
# charge that the starving nodes share with the tap when a switch closes.
GROUPS = {
    "all": (),
    "without_switches": ("xsp", "xsn"),
    "without_nmos_switch": ("xsn",),
    "without_pmos_switch": ("xsp",),
    "without_starving": ("xps", "xns", "xpx", "xnx", "xpd", "xnd"),
    "without_side": ("xss", "xsf"),
}


def without_mismatch(netlist, names):
    """The netlist with the kit's mismatch turned off for the named devices
    of both element subcircuits."""
    lines, inside, found = [], False, set()
    for line in netlist.splitlines():
        if re.match(r"(?i)^\.subckt\s+ring_(even|odd)\b", line):
            inside = True
        elif re.match(r"(?i)^\.ends\b", line):
            inside = False
        elif inside and line.split() and line.split()[0].lower() in names:
            line += " mm_ok=0"
            found.add(line.split()[0].lower())
        lines.append(line)
    if found != set(names):
        raise measure.MeasureError(f"found {sorted(found)} of the devices named {names} in the elements")
    return "\n".join(lines) + "\n"


def element_shrinks(widths):
    """Mean shrink of every element over the wide part of the reference's life."""
    position = np.arange(1, widths.size)
    element = (position - 1) % runs.TAPS
    shrink = -np.diff(widths)
    wide = (widths[:-1] > WIDE_PS[0]) & (widths[:-1] < WIDE_PS[1]) & (position > 2)
    passages = [shrink[wide & (element == k)] for k in range(runs.TAPS)]
    if any(found.size == 0 for found in passages):
        raise measure.MeasureError("an element saw no pulse in the wide range")
    return np.array([found.mean() for found in passages])


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.measure_bias_levels(header, netlist, folder)
    text = netlist.read_text()
    print(f"reference of {REFERENCE_PS:.0f} ps at trim {TRIM_CODE}, {len(GROUPS)} runs", flush=True)

    # one ring block run for each group turned off
    jobs = []
    for name, devices in GROUPS.items():
        variant = folder / f"cells_{name}.spice"
        variant.write_text(without_mismatch(text, devices) if devices else text)
        jobs.append((runs.tap_deck(TRIM_CODE, REFERENCE_PS, MOST_NS, header, variant, vdd), folder / name, name))
    logs = spice.run_all(jobs, workers=WORKERS)

    # spread within each parity and of the pair sums, which no reading level moves
    sigma = {}
    for name, log in zip(GROUPS, logs):
        widths, _ = runs.tap_widths(folder / name, log, vdd)
        means = element_shrinks(widths)
        even, odd = means[0::2], means[1::2]
        sigma[name] = float(np.sqrt((np.var(even, ddof=1) + np.var(odd, ddof=1)) / 2))
        print(f"{name}: {widths.size - 1} elements passed, sigma {np.std(even, ddof=1):.3f} ps even, "
              f"{np.std(odd, ddof=1):.3f} ps odd, {np.std(even + odd, ddof=1):.3f} ps a pair", flush=True)

    def part(rest):
        return float(np.sqrt(max(sigma["all"] ** 2 - sigma[rest] ** 2, 0.0)))

    print(f"sigma_all_ps = {sigma['all']:.4f}")
    print(f"sigma_without_switches_ps = {sigma['without_switches']:.4f}")
    print(f"switch_part_ps = {part('without_switches'):.4f}")
    print(f"nmos_switch_part_ps = {part('without_nmos_switch'):.4f}")
    print(f"pmos_switch_part_ps = {part('without_pmos_switch'):.4f}")
    print(f"starving_part_ps = {part('without_starving'):.4f}")
    print(f"side_part_ps = {part('without_side'):.4f}")
    shares = sum(part(name) ** 2 for name in ("without_switches", "without_starving", "without_side"))
    print(f"rest_part_ps = {np.sqrt(max(sigma['all'] ** 2 - shares, 0.0)):.4f}")


if __name__ == "__main__":
    main()
