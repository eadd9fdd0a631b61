"""Element bench"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, runs, spice  # noqa: E402

TRIM_CODE = 32
ELEMENTS = 16
MEASURED = slice(2, ELEMENTS - 2)
WIDENED = (5, 10)
WIDER = 1.2
WIDE_PS = 1000.0
NARROW_PS = (330.0, 370.0)
TAIL_PS = (320.0, 370.0)
FIRST_NS = 1.0
GAP_NS = 3.0
EDGE_PS = 40.0
JUNCTION_UM = 0.34


def switch_sizes(netlist, kind):
    """Width and length in um of the input switches xsp and xsn of one element."""
    found = re.search(rf"(?ims)^\.subckt\s+ring_{kind}\b.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise measure.MeasureError(f"the netlist holds no subcircuit ring_{kind}")
    sizes = {}
    for name in ("xsp", "xsn"):
        line = re.search(rf"(?im)^{name}\s.*$", found[0])
        w = line and re.search(r"\bw=([\d.]+)u", line[0])
        l = line and re.search(r"\bl=([\d.]+)u", line[0])
        if not (w and l):
            raise measure.MeasureError(f"ring_{kind} has no sized {name}")
        sizes[name] = (float(w[1]), float(l[1]))
    return found[0], sizes


def widened(netlist):
    """Both element subcircuits again with 20% wider input switches. The
    junctions keep the nominal switch's areas, so that only the drive grows."""
    lines = []
    for kind in ("even", "odd"):
        text, sizes = switch_sizes(netlist, kind)
        text = re.sub(rf"(?i)\bring_{kind}\b", f"ring_{kind}_wide", text)
        for name, (w, _) in sizes.items():
            area, perimeter = w * JUNCTION_UM, 2 * (w + JUNCTION_UM)
            text = re.sub(rf"(?im)^({name}\s.*?)\bw={w:g}u(.*)$",
                          lambda m: f"{m[1]}w={w * WIDER:.4g}u{m[2]} as={area:.4g}p ad={area:.4g}p "
                                    f"ps={perimeter:.4g}u pd={perimeter:.4g}u", text)
        lines.append(text)
    return "\n".join(lines)


def gate_loads(netlist, tap, kind):
    """The extra gate area of the widened switches, on the tap that feeds
    them, so that the nominal run drives those elements alike."""
    _, sizes = switch_sizes(netlist, kind)
    (wp, lp), (wn, ln) = sizes["xsp"], sizes["xsn"]
    return [f"xload_p{tap} vdd {tap} vdd vdd sg13_lv_pmos w={(WIDER - 1) * wp:.4g}u l={lp:g}u",
            f"xload_n{tap} 0 {tap} 0 0 sg13_lv_nmos w={(WIDER - 1) * wn:.4g}u l={ln:g}u"]


def pulses():
    """Start and width of every injected pulse, the wide one first."""
    widths = (WIDE_PS,) + NARROW_PS
    return [(FIRST_NS + GAP_NS * index, width) for index, width in enumerate(widths)]


def chain_deck(header, netlist_path, wide):
    """Bias, trim DAC and a chain of elements with a latch on every tap. The
    elements under test run from a supply of their own, for their energy."""
    netlist = netlist_path.read_text()
    edge = EDGE_PS * 1e-12
    points = ["0 0"]
    for start, width in pulses():
        begin, end = start * 1e-9, start * 1e-9 + width * 1e-12
        points.append(f"{begin:.6e} 0 {begin + edge:.6e} {{vdd}} {end:.6e} {{vdd}} {end + edge:.6e} 0")
    lines = [
        "vdd vdd 0 {vdd}",
        "vchain vdd_chain 0 {vdd}",
        f"ibias_source vdd ibias_drive {runs.IBIAS_UA}u",
        "ribias ibias_drive ibias 1k",
        runs.trim_sources(TRIM_CODE),
        runs.core_lines(("bias", "trim_dac")),
        runs.bias_hints(""),
        f"vin in_drive 0 pwl({' '.join(points)})",
        "rin in_drive in 1k",
    ]

    # drivers, elements under test and the load after them
    lines += ["xdrive0 in vdd drive vbn vbp vbnx vbpx vdd 0 ring_even",
              "xdrive1 drive vdd t0 vbn vbp vbnx vbpx vdd 0 ring_odd"]
    for k in range(ELEMENTS):
        kind = ("even", "odd")[k % 2]
        name = f"ring_{kind}_wide" if wide and k in WIDENED else f"ring_{kind}"
        lines.append(f"xe{k} t{k} vdd t{k + 1} vbn vbp vbnx vbpx vdd_chain 0 {name}")
        if not wide and k in WIDENED:
            lines += gate_loads(netlist, f"t{k}", kind)
    lines += [f"xload0 t{ELEMENTS} vdd end0 vbn vbp vbnx vbpx vdd 0 ring_even",
              "xload1 end0 vdd end1 vbn vbp vbnx vbpx vdd 0 ring_odd"]

    # Load every tap with its latch, held cleared. Its state does not move
    # the tap, whose only load in the latch is the input inverter.
    for k in range(ELEMENTS + 1):
        kind = "latch_rise" if k % 2 == 0 else "latch_fall"
        lines.append(f"xlatch{k} t{k} vdd 0 0 q{k} 0 out{k} vdd 0 {kind}")
    if wide:
        lines.append(widened(netlist))

    taps = " ".join(f"v(t{k})" for k in range(ELEMENTS + 1))
    stop = FIRST_NS + GAP_NS * len(pulses())
    lines += [".control", f"save {taps} i(vchain)", f"tran 5p {stop}n 0 20p",
              f"wrdata taps.txt {taps} i(vchain)", ".endc"]
    title = "element chain" + (", widened switches" if wide else "")
    return spice.deck(title, "\n".join(lines), header, netlist_path)


def edges(folder, vdd):
    """Leading and trailing mid-supply crossings of every pulse at every tap
    [tap, pulse], and the chain's supply record."""
    time, signals = measure.read_wrdata(folder / "taps.txt", ELEMENTS + 2)
    starts = [start * 1e-9 for start, _ in pulses()]
    lead = np.full((ELEMENTS + 1, len(starts)), np.nan)
    trail = np.full_like(lead, np.nan)
    for k in range(ELEMENTS + 1):
        found_leads, widths = measure.pulse_widths(time, signals[k], vdd / 2, high=k % 2 == 0)
        for start, width in zip(found_leads, widths):
            index = int(np.searchsorted(starts, start)) - 1
            if index >= 0 and np.isnan(lead[k, index]):
                lead[k, index], trail[k, index] = start, start + width
    if np.isnan(lead[:, 0]).any():
        raise measure.MeasureError("the wide pulse did not reach the end of the chain")
    return lead, trail, time, -signals[-1]


def delays_ps(lead, trail):
    """Delay of every element, the mean of its two edges, for the wide pulse."""
    return (np.diff(lead[:, 0]) + np.diff(trail[:, 0])) / 2 * 1e12


def pair_shrinks(lead, trail):
    """Width entering each even element and the mean shrink of that element
    and the odd one after it, over every pulse, so that the reading level
    cancels within the pair."""
    width = (trail - lead) * 1e12
    entering, shrink = [], []
    for k in range(MEASURED.start, MEASURED.stop - 1, 2):
        entering.append(width[k])
        shrink.append((width[k] - width[k + 2]) / 2)
    return np.array(entering), np.array(shrink)


def tail_ratio(lead, trail):
    """Shrink of pulses entering at 320 to 370 ps over that of the wide pulse."""
    entering, shrink = pair_shrinks(lead, trail)
    narrow = (entering >= TAIL_PS[0]) & (entering <= TAIL_PS[1])
    narrow[:, 0] = False
    if not narrow.any() or np.isnan(shrink[:, 0]).any():
        raise measure.MeasureError(f"no pulse entered a pair at {TAIL_PS[0]:.0f} to {TAIL_PS[1]:.0f} ps")
    return float(shrink[narrow].mean() / shrink[:, 0].mean())


def energy_fj(lead, trail, time, current, vdd):
    """Supply energy a passage of an element, over the last narrow pulse."""
    column = len(pulses()) - 1
    if np.isnan(lead[:, column]).any():
        raise measure.MeasureError("the last pulse did not reach the end of the chain")
    inside = (time > lead[0, column] - 0.2e-9) & (time < trail[-1, column] + 0.5e-9)
    return float(np.trapezoid(current[inside], time[inside]) * vdd / ELEMENTS * 1e15)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"chain of {ELEMENTS} elements at trim {TRIM_CODE}, switches of elements {WIDENED} {WIDER:g} times wider",
          flush=True)

    # nominal and widened runs
    jobs = [(chain_deck(header, netlist, wide), folder / name, name)
            for wide, name in ((False, "nominal"), (True, "widened"))]
    spice.run_all(jobs, workers=2)
    nominal = edges(folder / "nominal", vdd)
    lead, trail = nominal[:2]
    wide_lead, wide_trail, _, _ = edges(folder / "widened", vdd)

    # delay and its change with the wider switches
    delay = delays_ps(lead, trail)
    changes = [100 * (delays_ps(wide_lead, wide_trail)[k] / delay[k] - 1) for k in WIDENED]
    for k, change in zip(WIDENED, changes):
        print(f"element {k}: {delay[k]:.2f} ps, {change:+.2f}% with wider switches", flush=True)
    rising = np.diff(lead[:, 0])[MEASURED] * 1e12
    falling = np.diff(trail[:, 0])[MEASURED] * 1e12

    print(f"td_ps = {delay[MEASURED].mean():.3f}")
    print(f"td_pull_down_ps = {np.concatenate([rising[0::2], falling[1::2]]).mean():.3f}")
    print(f"td_pull_up_ps = {np.concatenate([falling[0::2], rising[1::2]]).mean():.3f}")
    print(f"switch_test_pct = {max(changes, key=abs):.3f}")
    print(f"tail_ratio = {tail_ratio(lead, trail):.4f}")
    print(f"energy_fj = {energy_fj(*nominal, vdd):.3f}")


if __name__ == "__main__":
    main()
