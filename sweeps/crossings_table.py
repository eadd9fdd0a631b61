"""Crossings table"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import spice  # noqa: E402

CORNERS = ("fast_cold", "slow_hot", "fast_hot_low", "sf", "fs")
FIGURES = {
    "ring": ("loop_delay_ns", "trim_low_ratio", "trim_high_ratio", "td_ps"),
    "convert": ("code_400", "code_800", "step_mid_ps"),
    "startup": ("idle_toggles", "wrong_taps"),
    "sampler": ("r1_errors", "min_width_rise_ps", "min_width_fall_ps"),
    "bias": ("static_ua", "settle_ns"),
}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def figures(folder):
    """Figures printed by one run, from its deck log and its post log."""
    found, fell_back = {}, False
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            text = path.read_text()
            fell_back |= spice.fell_back(text)
            found.update(FIGURE.findall(text))
    return found, fell_back


def latest(build, bench, corner):
    """Run folder of a bench at a crossing, the newest of its --out folders."""
    folders = [path / "spec" / bench / corner for path in build.glob(f"*_{bench}_{corner}")]
    folders = [folder for folder in folders if (folder / "run.log").is_file()]
    return max(folders, key=lambda folder: (folder / "run.log").stat().st_mtime) if folders else build / "none"


def main(build):
    print("| bench | figure | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for bench, names in FIGURES.items():
        runs = {corner: figures(latest(build, bench, corner)) for corner in CORNERS}
        for name in names:
            cells = []
            for corner in CORNERS:
                found, fell_back = runs[corner]
                value = found.get(name)
                if value is None:
                    cells.append("no DC operating point" if fell_back else "no run")
                else:
                    cells.append(f"{float(value):.4g}" + (" (transient op)" if fell_back else ""))
            print(f"| {bench} | {name} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build")
