"""Sampler energy from switched capacitance"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure, runs, spice  # noqa: E402

TRIM_CODE = int(os.environ.get("DIGIT_TRIM", "50"))
WIDTH_PS = 1000.0

# The calibrate bench's read time, so that both take the same windows
READ_NS = 46.0
CLEAR_NS = 10.0

# Take the resting current after the code has settled. In the half
# nanosecond before start_n falls the sampler still settles from the first
# clear and draws about 4 uA at typical, against 0.6 uA at rest.
REST_NS = 5.0

BLOCKS = ("sampler", "counter")
CELLS = ("sampler", "latch_rise", "latch_fall", "counter", "counter_stage", "counter_flag")
INPUTS = {"latch_rise": {"tapin", "clr", "q2", "q3", "enable"}, "latch_fall": {"tapin", "clr", "q2", "q3", "enable"},
          "counter_stage": {"clk", "clr"}, "counter_flag": {"clk", "clr"}, "sampler": {"set15", "set31"}}
WIRE_CELLS = {"", "sampler"}
SUPPLY_NETS = {"vdd", "0"}

# Every neighbour of a probed node is held by an ideal source, so that the
# reading at 1 GHz is the node's own capacitance with no gain behind it,
# and the conduction of the devices stays in the real part.
FREQUENCIES_HZ = (1e9, 10e9)
SWING = (0.0, 0.5, 1.0)


def devices():
    """Devices of the sampler, the counter and their wires, flattened as in
    a deck of their own and as inside the converter, in the same order."""
    definitions = spice.cell_definitions(CELLS)
    ports, elements = spice.core_netlist()
    chosen = [element for element in elements
              if spice.instance_of(element) in BLOCKS or spice.instance_of(element) is None]
    alone = spice.flatten(definitions, chosen, "", {"vss": "0"})
    inside = spice.flatten(definitions, chosen, "xcore", {port: port for port in ports} | {"vss": "0"})
    for device, twin in zip(alone, inside):
        device["core_flat"] = twin["flat"]
    return alone


def switching_nodes(found):
    """Every net that a cell of the sampler or the counter drives, once,
    with its name alone and inside the converter."""
    nodes, seen = [], set()
    for device in found:
        cell = device["cell"]
        if cell in WIRE_CELLS and spice.instance_of(device["element"]) is None:
            continue
        if cell not in INPUTS:
            raise spice.SimulationError(f"{device['path']} is a {cell}, whose inputs are not listed")
        for local, net, core_net in zip(device["nets"], device["flat"], device["core_flat"]):
            if local in INPUTS[cell] or net in SUPPLY_NETS or net in seen:
                continue
            seen.add(net)
            nodes.append({"path": device["path"], "kind": cell, "local": local, "net": net, "core_net": core_net})
    return nodes


def idle_hints():
    """Latches and counter stages cleared, with clr low and the clocks low."""
    latches = " ".join(f"v(xsampler.xl{k}.y)={{vdd}} v(xsampler.xl{k}.qn)={{vdd}} v(q{k})=0" for k in range(runs.TAPS))
    stages = " ".join(f"v(xcounter.{stage}.qn)={{vdd}}" for stage in ("xs0", "xs1", "xs2", "xs3", "xhalf", "xovf"))
    outputs = " ".join(f"v({name})=0" for name in ("cnt0", "cnt1", "cnt2", "cnt3", "half", "ovf"))
    return f".nodeset {latches}\n.nodeset {stages}\n.nodeset {outputs}"


def idle_deck(nets, header, netlist):
    """Sampler and counter at rest after a clear, taps at their idle levels,
    and the level of every net."""
    taps = [f"vtap{k} tap{k} 0 {{vdd}}" if k % 2 == 0 else f"vtap{k} tap{k} 0 0" for k in range(runs.TAPS)]
    body = "\n".join([
        runs.supply_sources(["vdd"]),
        "vclr clr 0 0",
        *taps,
        runs.core_lines(BLOCKS, wires=True),
        idle_hints(),
        ".control",
        "op",
        *(f"let level{index} = v({net})" for index, net in enumerate(nets)),
        *(f"print level{index}" for index in range(len(nets))),
        ".endc",
    ])
    return spice.deck("sampler and counter at rest", body, header, netlist)


def idle_levels(log, nets, vdd):
    """Level of every net, after checking that the latches rest cleared
    with y and qn high and q low."""
    values = spice.figures(log)
    missing = [net for index, net in enumerate(nets) if f"level{index}" not in values]
    if missing:
        raise measure.MeasureError(f"the operating point gave no level of {missing[:4]}")
    levels = {net: values[f"level{index}"] for index, net in enumerate(nets)}
    for k in range(runs.TAPS):
        checks = {f"xsampler.xl{k}.y": 1, f"xsampler.xl{k}.qn": 1, f"q{k}": 0}
        found = measure.logic_bits([levels[net] for net in checks], vdd)
        if list(found) != list(checks.values()):
            raise measure.MeasureError(f"latch {k} does not rest cleared")
    return levels


def hold_name(net):
    return "hold_" + net.replace(".", "_")


def probe_deck(nodes, found, levels, header, netlist, vdd):
    """For every node at three levels of its swing, a copy of the devices on
    it, with every other net held at its resting level and the node driven
    by an AC source."""
    lines, held = [], set()
    for index, node in enumerate(nodes):
        touching = [device for device in found if node["net"] in device["flat"]]
        for step, share in enumerate(SWING):
            probe = f"probe{index}_{step}"
            lines.append(f"vprobe{index}_{step} {probe} 0 dc {share * vdd:.6g} ac 1")
            for number, device in enumerate(touching):
                element = device["element"]
                if any("{" in token for token in element):
                    raise spice.SimulationError(f"{element[0]} of {device['cell']} takes parameters")
                nets = []
                for net in device["flat"]:
                    if net == node["net"]:
                        nets.append(probe)
                    elif net in SUPPLY_NETS:
                        nets.append(net)
                    else:
                        nets.append(hold_name(net))
                        held.add(net)
                rest = element[1 + len(nets):]
                lines.append(" ".join([f"{element[0]}_{index}_{step}_{number}", *nets, *rest]))
    sources = [f"v{hold_name(net)} {hold_name(net)} 0 {levels[net]:.9g}" for net in sorted(held)]
    readings = []
    for point, frequency in enumerate(FREQUENCIES_HZ):
        readings += [f"ac lin 1 {frequency:g} {frequency:g}"]
        for index in range(len(nodes)):
            for step in range(len(SWING)):
                name = f"{index}_{step}_{point}"
                readings += [f"let real{name} = -real(i(vprobe{index}_{step}))",
                             f"let imag{name} = -imag(i(vprobe{index}_{step}))",
                             f"print real{name}", f"print imag{name}"]
        readings.append("destroy all")
    body = "\n".join([runs.supply_sources(["vdd"]), *sources, *lines, ".control", *readings, ".endc"])
    return spice.deck("own capacitance of the sampler and counter nodes", body, header, netlist)


def capacitances(log, nodes):
    """Mean capacitance of every node over its swing, and the largest change
    of a reading from the first frequency to the last."""
    values = spice.figures(log)
    spread = 0.0
    for index, node in enumerate(nodes):
        readings = []
        for point, frequency in enumerate(FREQUENCIES_HZ):
            at_frequency = []
            for step in range(len(SWING)):
                name = f"{index}_{step}_{point}"
                if f"real{name}" not in values or f"imag{name}" not in values:
                    raise measure.MeasureError(f"no AC reading of {node['net']} at step {step}")
                at_frequency.append(measure.node_capacitance_f(frequency, complex(values[f"real{name}"],
                                                                                  values[f"imag{name}"])))
            readings.append(at_frequency)
        node["capacitance_f"] = measure.swing_capacitance_f(*readings[0])
        node["ends_f"] = (readings[0][0], readings[0][-1])
        spread = max(spread, abs(measure.swing_capacitance_f(*readings[-1]) / node["capacitance_f"] - 1))
    return spread


def activity(nodes, raw, vdd, windows):
    """Upward travel and mid-supply crossings of every node in the windows."""
    time = raw.get("time")
    if time is None:
        raise measure.MeasureError("the activity record has no time")
    for node in nodes:
        signal = raw.get(node["core_net"])
        if signal is None:
            raise measure.MeasureError(f"the activity record has no {node['core_net']}")
        node["rise_v"] = measure.rise_v(time, signal, windows)
        node["rising"], node["falling"] = measure.edge_counts(time, signal, vdd / 2, windows)
        node["energy_j"] = node["capacitance_f"] * vdd * node["rise_v"]
        node["full_swing_j"] = node["capacitance_f"] * vdd ** 2 * node["rising"]


def print_table(nodes, vdd):
    """One line a node of each cell, over the instances of the cell."""
    print(f"{'cell':14} {'node':5} {'count':>5} {'C fF':>6} {'C range fF':>13} {'at 0 V':>6} {'at vdd':>6} "
          f"{'rises':>5} {'falls':>5} {'swings':>6} {'energy fJ':>9}")
    groups = {}
    for node in nodes:
        groups.setdefault((node["kind"], node["local"]), []).append(node)
    for (kind, local), members in groups.items():
        capacitance = np.array([member["capacitance_f"] for member in members]) * 1e15
        low = np.median([member["ends_f"][0] for member in members]) * 1e15
        high = np.median([member["ends_f"][1] for member in members]) * 1e15
        swings = np.median([member["rise_v"] / vdd for member in members])
        print(f"{kind:14} {local:5} {len(members):5d} {np.median(capacitance):6.2f} "
              f"{capacitance.min():5.2f} to {capacitance.max():5.2f} {low:6.2f} {high:6.2f} "
              f"{int(np.median([member['rising'] for member in members])):5d} "
              f"{int(np.median([member['falling'] for member in members])):5d} {swings:6.2f} "
              f"{sum(member['energy_j'] for member in members) * 1e15:9.1f}", flush=True)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = devices()
    nodes = switching_nodes(found)
    print(f"{len(nodes)} switching nodes on {len(found)} devices of the sampler and the counter", flush=True)

    # resting levels
    nets = sorted({net for device in found for net in device["flat"]} - SUPPLY_NETS)
    levels = idle_levels(spice.run(idle_deck(nets, header, netlist), folder / "idle", "idle"), nets, vdd)

    # own capacitance of every node
    text = probe_deck(nodes, found, levels, header, netlist, vdd)
    spread = capacitances(spice.run(text, folder / "capacitance", "capacitance"), nodes)
    print(f"largest change of a node's capacitance from {FREQUENCIES_HZ[0] / 1e9:.0f} GHz to "
          f"{FREQUENCIES_HZ[-1] / 1e9:.0f} GHz: {spread * 100:.2f}%", flush=True)

    # one conversion with every node recorded
    print(f"converting {WIDTH_PS:.0f} ps at trim {TRIM_CODE}", flush=True)
    deck = runs.core_deck(TRIM_CODE, WIDTH_PS, READ_NS, header, netlist, record=[node["core_net"] for node in nodes])
    log = spice.run(deck, folder / "convert", "convert")
    result = runs.core_result(WIDTH_PS, folder / "convert", log, vdd, READ_NS)
    if not result["valid"]:
        raise measure.MeasureError(f"the conversion gave an invalid code {result['code']}")
    start = runs.START_NS * 1e-9
    rest = ((READ_NS - REST_NS) * 1e-9, READ_NS * 1e-9)
    if result["settled_s"] > rest[0]:
        raise measure.MeasureError(f"the code settled at {result['settled_s'] * 1e9:.2f} ns, after the rest began")
    windows = [(start, result["settled_s"]), (READ_NS * 1e-9, (READ_NS + CLEAR_NS) * 1e-9)]
    activity(nodes, measure.read_raw(folder / "convert" / "activity.raw"), vdd, windows)
    print(f"code {result['code']}, count {result['count']}, settled {result['settled_s'] * 1e9:.2f} ns", flush=True)

    # switched and simulated energy
    print_table(nodes, vdd)
    latches = [node for node in nodes if node["kind"].startswith("latch") and node["local"] == "q"]
    sets = [node["rising"] for node in latches]
    clears = [node["falling"] for node in latches]
    switched = sum(node["energy_j"] for node in nodes)
    full_swings = sum(node["full_swing_j"] for node in nodes)
    sampler = result["parts_a"]["sampler"]
    simulated = measure.energy_j(result["time"], sampler, vdd, windows)
    resting = measure.energy_j(result["time"], sampler, vdd, [rest]) / (rest[1] - rest[0])
    idle = resting * sum(stop - begin for begin, stop in windows)
    print(f"resting sampler power {resting * 1e6:.3f} uW", flush=True)
    print(f"latch_sets_min = {min(sets)}")
    print(f"latch_sets_max = {max(sets)}")
    print(f"latch_clears_min = {min(clears)}")
    print(f"latch_clears_max = {max(clears)}")
    print(f"full_swing_energy_pj = {full_swings * 1e12:.3f}")
    print(f"switched_energy_pj = {switched * 1e12:.3f}")
    print(f"idle_energy_pj = {idle * 1e12:.3f}")
    print(f"sampler_energy_pj = {simulated * 1e12:.3f}")


if __name__ == "__main__":
    main()
