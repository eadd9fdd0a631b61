"""Datasheet plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import runs  # noqa: E402

VDD = 1.2


def trajectory_plot(calibrate, path):
    """Pulse width against elements passed, at the fitted trim codes."""
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for folder in sorted(calibrate.glob("ring*"), key=lambda item: int(item.name[4:])):
        code = int(folder.name[4:])
        log = (folder / f"{folder.name}.log").read_text()
        trajectory = runs.ring_trajectory(code, 1200.0, folder, log, VDD)
        axes.plot(trajectory.elements, trajectory.widths_ps, label=f"trim {code}")
    axes.set_xlabel("elements passed")
    axes.set_ylabel("pulse width at odd taps (ps)")
    axes.set_title("Reference pulse of 1.2 ns, typical, schematic")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


def agreement_plot(agreement, path):
    """Model codes against transistor codes from the agreement bench log."""
    text = (agreement / "command.log").read_text()
    pairs = re.findall(r"(\d+) ps: model ([\d.]+), transistors (\d+)", text)
    if not pairs:
        raise SystemExit(f"no codes in {agreement / 'command.log'}")
    widths, model, circuit = (np.array([float(pair[index]) for pair in pairs]) for index in range(3))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=110, sharex=True,
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(widths, circuit, "o", label="transistors")
    upper.plot(widths, model, "-", label="model")
    upper.set_ylabel("code")
    upper.set_title("Converter at the calibrated trim, typical, schematic")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.bar(widths, model - circuit, width=40)
    lower.axhline(2, color="gray", linestyle="--")
    lower.axhline(-2, color="gray", linestyle="--")
    lower.set_xlabel("input width (ps)")
    lower.set_ylabel("model - circuit")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    # the spec folder of a sign-off run, e.g. build/signoff/digit/spec
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/digit/spec"
    trajectory_plot(spec / "calibrate/typical", ROOT / "doc/trajectory.png")
    agreement_plot(spec / "agreement/typical", ROOT / "doc/agreement.png")
