"""Results table for the README"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("typical", "slow", "fast")


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts) or "printed only"


def main(values_path, run_name):
    limits = tomllib.loads((ROOT / "signoff/digit.limits.toml").read_text())
    config = tomllib.loads((ROOT / "signoff/digit.toml").read_text())
    rows = limits["spec"] + config.get("spec", [])

    # figures of the run, by row and corner
    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            found.setdefault(record["row"], {}).setdefault(record["where"], record["value"])

    # one line a row
    print(f"Figures from {run_name}, simulated on the schematic (no layout exists yet).")
    print("A dash means the row was not measured at that corner; the list of open items says why.")
    print()
    print("| row | limit | unit | typical | slow | fast |")
    print("|---|---|---|---|---|---|")
    for row in rows:
        cells = []
        for corner in CORNERS:
            value = found.get(row["name"], {}).get(corner, "")
            cells.append(f"{float(value):.4g}" if value else "-")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 doc/results_table.py VALUES_CSV RUN_NAME")
    main(sys.argv[1], sys.argv[2])
