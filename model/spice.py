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


def subcircuit(text, name):
    """Ports and elements of one subcircuit, each element a list of tokens
    with its continuation lines joined and its comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SimulationError(f"a continuation line opens the text of {name}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    tokens = [line.split() for line in lines]
    opens = [index for index, line in enumerate(tokens)
             if line[0].lower() == ".subckt" and len(line) > 1 and line[1].lower() == name.lower()]
    if len(opens) != 1:
        raise SimulationError(f"found {len(opens)} definitions of subcircuit {name}")
    first = opens[0]
    ends = [index for index in range(first + 1, len(tokens)) if tokens[index][0].lower() == ".ends"]
    nested = [index for index in range(first + 1, len(tokens)) if tokens[index][0].lower() == ".subckt"]
    if not ends or (nested and nested[0] < ends[0]):
        raise SimulationError(f"subcircuit {name} has no .ends of its own")
    ports = tokens[first][2:]
    if not ports or any("=" in port for port in ports):
        raise SimulationError(f"subcircuit {name} has ports {ports}")
    elements = tokens[first + 1:ends[0]]
    for element in elements:
        if element[0].startswith("."):
            raise SimulationError(f"subcircuit {name} holds a {element[0]} line")
    return ports, elements


def kit_cell(name):
    """Ports and elements of one cell of the kit's standard-cell library."""
    try:
        root = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise SimulationError("PDK_ROOT is not set") from None
    path = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    return subcircuit(path.read_text(), name)


def core_netlist():
    """Ports and elements of the top level, digit_core."""
    return subcircuit(CORE.read_text(), "digit_core")


def cell_definitions(names):
    """Ports and elements of each named subcircuit, from cells/NAME.spice."""
    definitions = {}
    for name in names:
        path = ROOT / "cells" / f"{name}.spice"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        definitions[name] = subcircuit(path.read_text(), name)
    return definitions


def instance_of(element):
    """Subcircuit of an instance line, or None for another element."""
    if element[0][0].lower() != "x":
        return None
    names = [token for token in element[1:] if "=" not in token]
    if len(names) < 2:
        raise SimulationError(f"instance {element[0]} has no nodes")
    return names[-1].lower()


def element_nodes(element):
    """Nodes of an instance, a MOS device or a two-terminal element."""
    kind = element[0][0].lower()
    if kind == "x":
        return [token for token in element[1:] if "=" not in token][:-1]
    if kind == "m":
        return element[1:5]
    if kind in "rclvi":
        return element[1:3]
    raise SimulationError(f"element {element[0]} is of no kind that is read here")


def flatten(definitions, elements, path, ports, cell=""):
    """Every device below a list of elements, each an instance of no given
    definition, as a dict of the path and cell that hold it, its tokens and
    its nets, local and flattened. The ports map nets of the elements to
    their flattened names; other nets take the path as prefix, as ngspice
    names them."""
    def flat(net):
        if net in ports:
            return ports[net]
        if net == "0":
            return net
        return f"{path}.{net}" if path else net

    devices = []
    for element in elements:
        kind = instance_of(element)
        nodes = element_nodes(element)
        if kind not in definitions:
            devices.append({"path": path, "cell": cell, "element": element, "nets": nodes,
                            "flat": [flat(node) for node in nodes]})
            continue
        child_ports, child_elements = definitions[kind]
        if len(nodes) != len(child_ports):
            raise SimulationError(f"{element[0]} gives {len(nodes)} nodes to the {len(child_ports)} ports of {kind}")
        child = f"{path}.{element[0]}" if path else element[0]
        mapping = {port: flat(node) for port, node in zip(child_ports, nodes)}
        devices += flatten(definitions, child_elements, child, mapping, kind)
    return devices


def deck(title, body, header, netlist):
    return "\n".join([f"* {title}", f'.include "{header}"', f'.include "{netlist}"', body.rstrip(), ".end", ""])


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
