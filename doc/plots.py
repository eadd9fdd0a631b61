"""Datasheet plots"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import linearity, runs  # noqa: E402

CORNERS = {"typical": 1.2, "slow": 1.08, "fast": 1.32}
REFERENCE_PS = 1200.0


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}")


def finish(figure, axes, path, xlabel, ylabel, title):
    """Label, grid and save a single-axes plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def corner_findings(spec, pattern, what):
    """Every match of pattern in each corner's calibrate log."""
    for corner in CORNERS:
        log = spec / "calibrate" / corner / "command.log"
        text = log.read_text()
        found = re.findall(pattern, text)
        if not found:
            raise SystemExit(f"no {what} in {log}")
        yield corner, text, found


def transitions(folder):
    with open(folder / "transitions.csv") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"no transitions in {folder}")
    return np.array([int(row["code"]) for row in rows]), np.array([float(row["transition_ps"]) for row in rows])


def linearity_plot(spec, path):
    """DNL and INL of every judged ring over 0.3 to 1.2 ns."""
    folders = sorted((spec / "linearity").glob("*_sample_*"))
    if not folders:
        raise SystemExit(f"no linearity runs in {spec / 'linearity'}")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 5.0), dpi=110, sharex=True)
    colours = {"typical": "tab:green", "slow": "tab:blue", "fast": "tab:red"}

    # draw each ring's DNL and INL against input width
    for folder in folders:
        corner = folder.name.split("_sample_")[0]
        codes, edges = transitions(folder)
        keep = (edges >= linearity.RANGE_PS[0]) & (edges <= linearity.RANGE_PS[1])
        dnl, inl = linearity.linearity(edges)
        label = corner if folder.name.endswith("_1") else None
        upper.plot(edges[keep][:-1], dnl, color=colours.get(corner, "gray"), lw=0.7, alpha=0.8, label=label)
        lower.plot(edges[keep], inl, color=colours.get(corner, "gray"), lw=0.8, alpha=0.8, label=label)

    upper.axhline(0.8, color="gray", ls="--", lw=0.8)
    upper.axhline(-0.8, color="gray", ls="--", lw=0.8)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("Calibrated transfer of the judged rings (model with block-run shrinks)", fontsize=9)
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.axhline(2.5, color="gray", ls="--", lw=0.8)
    lower.axhline(-2.5, color="gray", ls="--", lw=0.8)
    lower.set_xlabel("input width (ps)")
    lower.set_ylabel("INL (LSB)")
    lower.grid(alpha=0.3)
    save(figure, path)


def trim_plot(spec, path):
    """Window shrink against trim code at the three corners."""
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for corner, text, found in corner_findings(spec, r"trim (\d+): window shrink ([\d.]+) ps", "trim shrinks"):
        codes, shrinks = zip(*((int(code), float(value)) for code, value in found))
        chosen = re.search(r"engine search: trim (\d+)", text)
        axes.plot(codes, shrinks, "o-", label=f"{corner}, engine chose {chosen[1]}" if chosen else corner)
    axes.axhline(4.0, color="gray", ls="--", lw=0.8)
    finish(figure, axes, path, "trim code", "element shrink, 400 to 800 ps (ps)",
           "Shrink against trim code, drawn ring")


def width_plot(spec, path):
    """Mean element shrink of the reference pulse against its width."""
    folder = spec / "calibrate" / "typical"
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for run in sorted(folder.glob("ring*"), key=lambda item: int(item.name[4:])):
        code = int(run.name[4:])
        log = (run / f"{run.name}.log").read_text()
        trajectory = runs.ring_trajectory(code, REFERENCE_PS, run, log, CORNERS["typical"])

        # average the element shrink over each lap of 16 pairs
        elements, widths = trajectory.elements, trajectory.widths_ps
        step = np.diff(elements) == 2
        shrinks = (-np.diff(widths) / 2)[step]
        middles = ((widths[:-1] + widths[1:]) / 2)[step]
        laps = shrinks.size // 16
        if laps < 1:
            continue
        mean_shrink = shrinks[:16 * laps].reshape(laps, 16).mean(axis=1)
        mean_width = middles[:16 * laps].reshape(laps, 16).mean(axis=1)
        axes.plot(mean_width, mean_shrink, "o-", ms=3, label=f"trim {code}")
    finish(figure, axes, path, "pulse width (ps)", "element shrink, lap mean (ps)",
           "Shrink against pulse width, typical, drawn ring")


def agreement_plot(spec, path):
    """Model codes against transistor codes at the three corners."""
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    pattern = r"(\d+) ps: model ([\d.]+), transistors (\d+)"
    for corner, _, pairs in corner_findings(spec, pattern, "codes"):
        widths, model, circuit = (np.array([float(pair[index]) for pair in pairs]) for index in range(3))
        axes.plot(widths, model - circuit, "o-", label=corner)
    axes.axhline(2, color="gray", ls="--", lw=0.8)
    axes.axhline(-2, color="gray", ls="--", lw=0.8)
    finish(figure, axes, path, "input width (ps)", "model code - transistor code",
           "Model against the converter at the calibrated trim")


if __name__ == "__main__":
    # the spec folder of a sign-off run, e.g. build/signoff/digit/spec
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/digit/spec"
    linearity_plot(spec, ROOT / "doc/linearity.png")
    trim_plot(spec, ROOT / "doc/trim.png")
    width_plot(spec, ROOT / "doc/width.png")
    agreement_plot(spec, ROOT / "doc/agreement.png")
