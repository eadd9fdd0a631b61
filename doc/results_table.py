"""Results table for the README"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow", "fast")

# what each bench simulates
SOURCES = {
    "convert": "transistors, extracted ring",
    "ring": "transistors, extracted ring",
    "startup": "transistors, extracted ring",
    "calibrate": "transistors, extracted ring",
    "linearity": "model, block runs of the extracted ring",
    "sampler": "transistors, schematic",
    "jitter": "estimate, schematic",
    "engine": "logic in Icarus",
    "flow": "routed logic",
    "calibrate.code_error_lsb": "model against transistors",
    "calibrate.inl_lsb": "model with transistor conversions",
}


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "printed only"


def worst(row, values):
    """The sample nearest to failing its row."""
    numbers = [float(value) for value in values]
    return min(numbers) if "min" in row and "max" not in row else max(numbers)


def main(values_path, run_name):
    limits = tomllib.loads((ROOT / "signoff/digit.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/digit.toml").read_text())
    rows = limits["spec"] + config.get("spec", [])

    # figures of the run, by row and corner, every sample kept
    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found.setdefault(record["row"], {}).setdefault(corner, []).append(record["value"])

    # one line a row
    print(f"Figures from {run_name}. Rows with mismatch samples give the worst of their samples.")
    print("A dash means the row was not measured at that corner; the list of open items says why.")
    print()
    print("| row | limit | unit | typical | slow | fast | simulated |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            values = found.get(row["name"], {}).get(corner)
            cells.append(f"{worst(row, values):.4g}" if values else "-")
        stretch = " (stretch)" if row.get("stretch") else ""
        source = SOURCES.get(row["figure"], SOURCES.get(row["figure"].split(".")[0], ""))
        print(f"| {row['name']}{stretch} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
              + f" | {source} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/results_table.py VALUES_CSV RUN_NAME")
    main(sys.argv[1], sys.argv[2])
