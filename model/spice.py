"""ngspice runs for command benches."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "cells" / "digit_core.spice"

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|^Undefined parameter|Unable to open input file", re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SimulationError(RuntimeError):
    pass


def fell_back(log):
    """True when ngspice fell back to a transient operating point, which can
    leave latches metastable, so that run must give no figures."""
    return "Transient op finished" in log


def signoff_files():
    """Header and netlist that signoff gave this command, and its run folder."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist, folder


def core_subcircuit():
    """The top level without its block includes, which the netlist already holds."""
    lines = CORE.read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(title, body, header, netlist, with_core=False):
    parts = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    if with_core:
        parts.append(core_subcircuit())
    parts += [body.rstrip(), ".end", ""]
    return "\n".join(parts)


def figures(text):
    """Every 'name = number' line of a log, as floats."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                continue
    return found


def run(text, folder, name, minutes=30):
    """Run one deck in its own folder; return the log. Any error voids the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    print(f"running {name}\n", end="", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran out of time") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3])}")
    if fell_back(log):
        raise SimulationError(f"{name}: the operating point fell back to a transient one")
    return log


def run_all(jobs, workers=3):
    """Run (text, folder, name) jobs side by side; one thread each."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))
