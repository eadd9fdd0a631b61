"""Block and converter runs for the command benches."""

import re

import numpy as np

from model import encoder, linearity, measure, shrink, spice

TAPS = 32
CLEAR_END_NS = 5.0
START_NS = 6.0
EDGE_PS = 40.0
COUNTER_LAPS = 15
ENTRY_AFTER_NS = 0.5
IBIAS_UA = 10.0

ODD_TAPS = tuple(range(1, TAPS, 2))
OUTPUTS = tuple(f"q{k}" for k in range(TAPS)) + ("cnt0", "cnt1", "cnt2", "cnt3", "half", "ovf")

# The engine's flow buffers every input port with this cell, so each macro
# output drives one before the synchroniser.
ENGINE_INPUT = "sg13g2_buf_1"
ENGINE_SUPPLY = "vdd_engine"


def trim_sources(code):
    """Static trim inputs, each through its driver's resistance."""
    lines = []
    for bit in range(6):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_drive 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_drive trim{bit} 1k")
    return "\n".join(lines)


def supply_sources(nodes):
    return "\n".join(f"{node} {node} 0 {{vdd}}" for node in nodes)


def stimulus(width_ps, read_ns=None, bench_supply="vdd"):
    """Bench current, clear from power-up, one start_n pulse and an optional
    clear after the read, all through driver resistance with real edges.
    The pulse is width_ps wide between the half-supply crossings of its
    edges, as the pin sees it."""
    if width_ps <= EDGE_PS:
        raise spice.SimulationError(f"a {width_ps:.0f} ps input is no wider than its {EDGE_PS:.0f} ps edges")
    edge = EDGE_PS * 1e-12
    start = START_NS * 1e-9
    stop = start + width_ps * 1e-12
    clear = f"0 {{vdd}} {CLEAR_END_NS}n {{vdd}} {CLEAR_END_NS * 1e-9 + edge:.6e} 0"
    if read_ns is not None:
        clear += f" {read_ns}n 0 {read_ns * 1e-9 + edge:.6e} {{vdd}}"
    return "\n".join([
        f"ibias_source {bench_supply} ibias_drive {IBIAS_UA}u",
        "ribias ibias_drive ibias 1k",
        f"vstart start_drive 0 pwl(0 {{vdd}} {start:.6e} {{vdd}} {start + edge:.6e} 0 {stop:.6e} 0 "
        f"{stop + edge:.6e} {{vdd}})",
        "rstart start_drive start_n 1k",
        f"vclear clear_drive 0 pwl({clear})",
        "rclear clear_drive clr 1k",
    ])


def operating_point_hints(prefix):
    """Idle tap levels and clear latches, so that the bistable loop's operating
    point does not wander into its metastable solution."""
    taps = " ".join(f"v({prefix}tap{k})={{vdd}}" if k % 2 == 0 else f"v({prefix}tap{k})=0" for k in range(TAPS))
    latches = " ".join(f"v(q{k})=0" for k in range(TAPS))
    return f".nodeset {taps}\n.nodeset {latches}"


def cleared_hints(prefix="xcore.", code=None):
    """Counter stages at zero and latches cleared, as a clear leaves them, and
    the bias lines near their levels. Without the latch hints the converter's
    operating point failed at fast with the revised latches, and without the
    bias hints gmin and source stepping failed at ff, 1.08 V, 105 C."""
    outputs = " ".join(f"v({name})=0" for name in ("cnt0", "cnt1", "cnt2", "cnt3", "half", "ovf"))
    stages = " ".join(f"v({prefix}xcounter.{stage}.qn)={{vdd}}" for stage in ("xs0", "xs1", "xs2", "xs3", "xhalf", "xovf"))
    latches = " ".join(f"v({prefix}xsampler.xl{k}.y)=0 v({prefix}xsampler.xl{k}.qn)={{vdd}}" for k in range(TAPS))
    return f".nodeset {outputs}\n.nodeset {stages}\n.nodeset {latches}\n{bias_hints(prefix, code)}"


BIAS_LINES = ("vbn", "vbp", "vbnx", "vbpx", "vref", "ix")

# Where a bench measures the bias lines at its corner (measure_bias_levels),
# and their levels by trim code; until a bench asks, the hints are fixed
# levels near those at slow.
_bias_source = {}
_bias_levels = {}


def bias_hints(prefix, code=None):
    """Bias lines near their levels, for gmin and source stepping."""
    if code is not None and _bias_source:
        levels = bias_levels(code)
        return ".nodeset " + " ".join([f"v(ibias)={levels['ibias']:.4f}"]
                                      + [f"v({prefix}{line})={levels[line]:.4f}" for line in BIAS_LINES])
    return (f".nodeset v(ibias)=0.33 v({prefix}vbn)=0.64 v({prefix}vbnx)=0.51 v({prefix}vref)=0.26 "
            f"v({prefix}vbp)={{vdd-0.72}} v({prefix}vbpx)={{vdd-0.56}} v({prefix}ix)={{vdd-0.56}}")


def bias_deck(code, header, netlist):
    """Operating point of the bias block and trim DAC alone at one code."""
    body = "\n".join([
        supply_sources(["vdd"]),
        f"ibias_source vdd ibias_drive {IBIAS_UA}u",
        "ribias ibias_drive ibias 1k",
        trim_sources(code),
        core_lines(("bias", "trim_dac")),
        ".control",
        "op",
        *(f"print v({line})" for line in ("ibias",) + BIAS_LINES),
        ".endc",
    ])
    return spice.deck(f"bias levels at trim {code}", body, header, netlist)


def measure_bias_levels(header, netlist, folder):
    """From now on, start the bias lines of every deck at their levels at
    this bench's corner, measured once a trim code from the bias block and
    trim DAC alone. Fixed hints made at slow were 0.1 to 0.3 V off at fast,
    where the ring block's operating point then fell back to a transient
    one."""
    _bias_source.update(header=header, netlist=netlist, folder=folder)
    _bias_levels.clear()


def bias_levels(code):
    """Levels of the bias lines at one trim code, measured on first use."""
    if code not in _bias_levels:
        folder = _bias_source["folder"] / f"bias{code}"
        log = spice.run(bias_deck(code, _bias_source["header"], _bias_source["netlist"]), folder, f"bias{code}",
                        minutes=5)
        values = {}
        for line in ("ibias",) + BIAS_LINES:
            match = re.search(rf"^v\({line}\) = ([-+0-9.eE]+)", log, re.MULTILINE)
            if match is None:
                raise spice.SimulationError(f"bias{code}: no level of {line} in the log")
            values[line] = float(match[1])
        _bias_levels[code] = values
    return _bias_levels[code]


# Blocks of digit_core by the supply that the converter deck gives them.
# The bench current is drawn from the bias supply.
SUPPLIES = {"ring": "vdd_ring", "sampler": "vdd_sampler", "counter": "vdd_sampler",
            "bias": "vdd_bias", "trim_dac": "vdd_bias"}
PARTS = {"ring": "vdd_ring", "sampler": "vdd_sampler", "bias": "vdd_bias"}
RING_BLOCKS = ("bias", "trim_dac", "ring", "sampler")


def core_lines(blocks, wires=False):
    """digit_core's instances of the given blocks, and its wire capacitors
    if asked, on the deck's own nodes, which carry the names of digit_core's
    ports and inner nets."""
    _, elements = spice.core_netlist()
    chosen = [element for element in elements
              if spice.instance_of(element) in blocks or (wires and spice.instance_of(element) is None)]
    missing = set(blocks) - {spice.instance_of(element) for element in chosen}
    if missing:
        raise spice.SimulationError(f"digit_core holds no instance of {sorted(missing)}")
    return "\n".join(" ".join("0" if token == "vss" else token for token in element) for element in chosen)


def ring_block(code, width_ps):
    """Stimulus, trim inputs, bias, trim DAC, ring and its sampler load."""
    return "\n".join([
        supply_sources(["vdd"]),
        stimulus(width_ps),
        trim_sources(code),
        core_lines(RING_BLOCKS),
    ])


def split_core():
    """digit_core with its one vdd port replaced by a supply port a part,
    each instance on the supply of its block, and the instance line."""
    ports, elements = spice.core_netlist()
    if ports.count("vdd") != 1:
        raise spice.SimulationError(f"digit_core has ports {ports}")
    at = ports.index("vdd")
    split_ports = ports[:at] + list(PARTS.values()) + ports[at + 1:]
    lines = [".subckt digit_core_split " + " ".join(split_ports)]
    for element in elements:
        if "vdd" in element[1:]:
            block = spice.instance_of(element)
            if block not in SUPPLIES:
                raise spice.SimulationError(f"{element[0]} of digit_core is on vdd and has no supply part")
            element = [SUPPLIES[block] if token == "vdd" else token for token in element]
        lines.append(" ".join(element))
    lines.append(".ends digit_core_split")
    nodes = ["0" if port == "vss" else port for port in split_ports]
    return "\n".join(lines), f"xcore {' '.join(nodes)} digit_core_split"


def counter_load():
    """The lap counter and its clock wires, as the top level places them."""
    return core_lines(("counter",), wires=True)


def loaded_ring_block(code, width_ps):
    """The ring block with the lap counter on latches 31 and 15, started from
    the hints of a cleared converter. Without the counter a 1.2 ns reference
    left its eighth lap 1 ps wider than in the converter at typical and
    passed one element more."""
    return "\n".join([ring_block(code, width_ps), counter_load(), operating_point_hints(""), cleared_hints("", code)])


def idle_stop(activity, most_ns, idle_ns, vdd):
    """Control lines of a transient that halts every nanosecond and stops once
    the activity has stayed below half the supply for idle_ns, or at most_ns,
    since the reference's life varies threefold over trim and corners."""
    return [
        f"let checked = {CHECK_FROM_NS}e-9",
        "stop when time > $&checked",
        f"tran 10p {most_ns}n 0 50p",
        f"while checked < {most_ns - 1}e-9",
        f"  let active = {activity}",
        f"  meas tran active_until when active={vdd / 2} cross=LAST",
        "  let now = length(time) - 1",
        f"  let idle = (active[now] lt {vdd / 2}) * (time[now] - active_until)",
        f"  if idle > {idle_ns}e-9",
        "    break",
        "  end",
        "  let checked = checked + 1e-9",
        "  delete all",
        "  stop when time > $&checked",
        "  resume",
        "end",
        "delete all",
    ]


def ring_deck(code, width_ps, most_ns, header, netlist, vdd):
    """Ring with bias, trim DAC, sampler and lap counter, odd taps recorded,
    stopped once the odd taps have been idle for RING_IDLE_NS."""
    activity = " + ".join(f"abs(v(tap{k}))" for k in ODD_TAPS)
    body = "\n".join([
        loaded_ring_block(code, width_ps),
        ".control",
        "save v(start_n) " + " ".join(f"v(tap{k})" for k in ODD_TAPS) + " "
        + " ".join(f"v(q{k})" for k in range(TAPS)),
        *idle_stop(activity, most_ns, RING_IDLE_NS, vdd),
        "wrdata taps.txt " + " ".join(f"v(tap{k})" for k in ODD_TAPS),
        f"wrdata {PIN_RECORD} v(start_n)",
        "let final = time[length(time) - 1] - 10e-12",
        *(f"meas tran q{k}_end find v(q{k}) at=$&final" for k in range(TAPS)),
        ".endc",
    ])
    return spice.deck(f"ring block run at trim {code}", body, header, netlist)


def entry_deck(code, width_ps, header, netlist, loaded=True):
    """The same block run, stopped once a fresh pulse has left tap 31; with
    loaded=False the ring block of tap_deck, without the lap counter."""
    stop_ns = START_NS + (EDGE_PS + width_ps) * 1e-3 + ENTRY_AFTER_NS
    block = (loaded_ring_block(code, width_ps) if loaded else
             "\n".join([ring_block(code, width_ps), operating_point_hints(""), bias_hints("", code)]))
    body = "\n".join([
        block,
        ".control",
        "save v(tap31) v(start_n)",
        f"tran 10p {stop_ns:.3f}n 0 50p",
        "wrdata entry.txt v(tap31)",
        f"wrdata {PIN_RECORD} v(start_n)",
        ".endc",
    ])
    return spice.deck(f"entry of {width_ps:.0f} ps at trim {code}", body, header, netlist)


def entry_width(code, width_ps, folder, vdd):
    """Width of the input at start_n and of its pulse at tap 31 in one entry
    run, the latter read as the reference's widths are read."""
    time, (signal,) = measure.read_wrdata(folder / "entry.txt", 1)
    starts, widths = measure.pulse_widths(time, signal, vdd / 2, high=True)
    found = widths[starts > START_NS * 1e-9]
    if found.size != 1:
        raise measure.MeasureError(f"trim {code}: {found.size} pulses left tap 31 for a {width_ps:.0f} ps input")
    return pin_width(width_ps, folder, vdd), float(found[0] * 1e12)


# The driver's resistance and the pin's load may move an edge, but never by
# more than this.
PIN_TOLERANCE_PS = 1.0
PIN_RECORD = "pin.txt"


def pin_width(width_ps, folder, vdd):
    """Width of the input at the start_n pin between its half-supply
    crossings, which must lie close to the width asked for."""
    time, (signal,) = measure.read_wrdata(folder / PIN_RECORD, 1)
    return float(measure.input_widths(time, signal, vdd / 2, [width_ps], PIN_TOLERANCE_PS)[0])


def engine_inputs():
    """The engine's input buffer on every macro output. The buffers have a
    supply of their own, so that only the charge of their inputs counts in
    the macro's energy."""
    ports, elements = spice.kit_cell(ENGINE_INPUT)
    if sorted(port.upper() for port in ports) != ["A", "VDD", "VSS", "X"]:
        raise spice.SimulationError(f"{ENGINE_INPUT} has ports {ports}")
    lines = [f".subckt {ENGINE_INPUT} {' '.join(ports)}", *(" ".join(element) for element in elements), ".ends"]
    for output in OUTPUTS:
        nodes = {"A": output, "X": f"engine_{output}", "VDD": ENGINE_SUPPLY, "VSS": "0"}
        lines.append(f"xengine_{output} {' '.join(nodes[port.upper()] for port in ports)} {ENGINE_INPUT}")
    return "\n".join(lines)


def core_block(code, width_ps, read_ns=None, hints=None):
    """Stimulus, trim inputs and the whole converter, a supply for each part,
    the engine's input on every output, with its operating-point hints, by
    default those of a cleared converter."""
    definition, instance = split_core()
    return "\n".join([
        definition,
        supply_sources(PARTS.values()),
        supply_sources([ENGINE_SUPPLY]),
        engine_inputs(),
        stimulus(width_ps, read_ns, bench_supply=PARTS["bias"]),
        trim_sources(code),
        instance,
        operating_point_hints("xcore."),
        hints or cleared_hints(code=code),
    ])


def core_deck(code, width_ps, read_ns, header, netlist, clear_after=True, record=()):
    """Whole converter, one conversion, then a 10 ns clear unless told not to.
    Nodes to record are written with the outputs to activity.raw."""
    bits = list(OUTPUTS)
    currents = " ".join(f"i({source})" for source in PARTS.values())
    recorded = [node for node in record if node not in bits]
    body = "\n".join([
        core_block(code, width_ps, read_ns if clear_after else None),
        ".control",
        f"save {currents} v(start_n) " + " ".join(f"v({bit})" for bit in bits),
        *("save " + " ".join(f"v({node})" for node in recorded[at:at + 16]) for at in range(0, len(recorded), 16)),
        f"tran 10p {read_ns + 10.5 if clear_after else read_ns}n 0 50p",
        *(f"meas tran {bit}_end find v({bit}) at={read_ns - 0.2}n" for bit in bits),
        f"wrdata bits.txt {currents} " + " ".join(f"v({bit})" for bit in bits),
        f"wrdata {PIN_RECORD} v(start_n)",
        *(["set filetype=binary", "write activity.raw"] if record else []),
        ".endc",
    ])
    return spice.deck(f"conversion of {width_ps:.0f} ps at trim {code}", body, header, netlist)


def final_bits(log, names, vdd):
    values = spice.figures(log)
    missing = [f"{name}_end" for name in names if f"{name}_end" not in values]
    if missing:
        raise measure.MeasureError(f"missing final values {missing[:4]}")
    return measure.logic_bits([values[f"{name}_end"] for name in names], vdd)


def ring_trajectory(code, width_ps, folder, log, vdd):
    """Widths at every odd tap and the reference code of one ring block run.

    Odd taps carry high pulses and are all read by even elements. Tap t of
    lap i lies 32 i + t + 1 elements after the injection at tap 31."""
    time, signals = measure.read_wrdata(folder / "taps.txt", len(ODD_TAPS))
    start = START_NS * 1e-9
    pulses = {}
    for tap, signal in zip(ODD_TAPS, signals):
        starts, widths = measure.pulse_widths(time, signal, vdd / 2, high=True)
        keep = starts > start
        pulses[tap] = (starts[keep], widths[keep] * 1e12)
    starts31 = pulses[TAPS - 1][0]
    laps = starts31.size
    if laps < 2:
        raise measure.MeasureError(f"trim {code}: the pulse made fewer than two laps")
    if time[-1] - max(found[0][-1] for found in pulses.values() if found[0].size) < 3e-9:
        raise measure.MeasureError(f"trim {code}: the pulse was still running at the end of the run")

    # element count of every recorded width
    elements, widths = [], []
    for tap, (_, found) in pulses.items():
        offset = 0 if tap == TAPS - 1 else tap + 1
        elements += [TAPS * lap + offset for lap in range(found.size)]
        widths += list(found)
    elements, widths = np.array(elements), np.array(widths)
    order = np.argsort(elements)
    elements, widths = elements[order], widths[order]

    # drop the runt the pulse leaves where it dies
    while widths.size > 2 and widths[-1] < 0.6 * widths[-2]:
        elements, widths = elements[:-1], widths[:-1]

    q = final_bits(log, [f"q{k}" for k in range(TAPS)], vdd)
    half = pulses[15][0].size % 2
    if laps <= COUNTER_LAPS:
        code_value, valid = encoder.encode(q, laps, half, 0)
    else:
        # Past the counter's range the reference only serves the trim fit,
        # which takes differences of codes, so its elements are counted here.
        code_value, valid = elements_passed(q, laps)
    if not valid:
        raise measure.MeasureError(f"trim {code}: invalid pattern {''.join(map(str, q))} after {laps} laps")
    delay = float(np.median(np.diff(starts31))) / TAPS * 1e12
    return shrink.Trajectory(code, pin_width(width_ps, folder, vdd), elements, widths, code_value, delay)


def elements_passed(q, laps):
    """Elements passed, from the lap count and the last set latch, for a
    pulse that laps more often than the counter can count."""
    ends = [k for k in range(TAPS) if q[k] and not q[(k + 1) % TAPS]]
    if len(ends) != 1 or sum(q) > 3:
        return 0, False
    return TAPS * (laps - 1) + (ends[0] + 1) % TAPS, True


def core_result(width_ps, folder, log, vdd, read_ns):
    """Code, input width at start_n, settle time, overflow and supply current
    record of one conversion, the current in total and by part."""
    names = list(OUTPUTS)
    bits = final_bits(log, names, vdd)
    q, count, half, ovf = bits[:TAPS], int(bits[32] + 2 * bits[33] + 4 * bits[34] + 8 * bits[35]), int(bits[36]), int(bits[37])
    code_value, valid = encoder.encode(q, count, half, ovf)
    time, columns = measure.read_wrdata(folder / "bits.txt", len(PARTS) + len(names))
    parts = {part: -column for part, column in zip(PARTS, columns)}
    signals = columns[len(PARTS):]
    before_read = time < (read_ns - 0.2) * 1e-9
    settled = measure.settled_time(time[before_read], [signal[before_read] for signal in signals], vdd / 2)
    return {"code": code_value, "valid": bool(valid), "ovf": ovf, "settled_s": settled,
            "input_ps": pin_width(width_ps, folder, vdd),
            "time": time, "supply_a": sum(parts.values()), "parts_a": parts, "q": q, "count": count, "half": half}


# Replica elements for the trip points. Each has its side input high and its
# input tied to its output, so it settles at its trip point without a sweep.
# Four of each type are averaged, so that one replica's own mismatch does
# not move the widths of a whole parity.
REPLICA_PORTS = "{node} vdd {node} vbn vbp vbnx vbpx vdd 0"
REPLICAS = 4
CHECK_FROM_NS = 12.0
IDLE_NS = 1.5
# Past the 3 ns that the trajectory needs after the last leading edge, and
# past the sampler's settle timer, which shows the latches on their pins
# about 3 ns after the last rise of a lap clock at slow.
RING_IDLE_NS = 5.0


def replica_lines():
    """The schematic elements under names of their own, and their replicas.
    An extracted ring holds no element subcircuits, and a trip point is a DC
    figure that wire capacitance does not move."""
    lines = []
    for kind in ("even", "odd"):
        text = (spice.ROOT / "cells" / f"ring_{kind}.spice").read_text()
        found = re.search(rf"(?ims)^\.subckt\s+ring_{kind}\b(.*?)^\.ends\b", text)
        if not found:
            raise spice.SimulationError(f"cells/ring_{kind}.spice holds no subcircuit ring_{kind}")
        lines += [f".subckt replica_{kind}{found[1]}.ends replica_{kind}"]
        for index in range(REPLICAS):
            node = f"trip_{kind}{index}"
            lines.append(f"xreplica_{kind}{index} {REPLICA_PORTS.format(node=node)} replica_{kind}")
    return "\n".join(lines)


def tap_deck(code, width_ps, most_ns, header, netlist, vdd):
    """Ring with bias, trim DAC and sampler as load, every tap recorded, and
    the trip points of both element types from replicas in the same deck.
    The run stops once the ring has been idle for IDLE_NS, or at most_ns."""
    replicas = [f"trip_{kind}{index}" for kind in ("even", "odd") for index in range(REPLICAS)]
    activity = " + ".join(f"abs(v(tap{k}) - {vdd})" if k % 2 == 0 else f"abs(v(tap{k}))" for k in range(TAPS))
    body = "\n".join([
        ring_block(code, width_ps),
        replica_lines(),
        operating_point_hints(""),
        bias_hints("", code),
        ".control",
        "save v(start_n) " + " ".join(f"v({node})" for node in replicas) + " "
        + " ".join(f"v(tap{k})" for k in range(TAPS)),
        *idle_stop(activity, most_ns, IDLE_NS, vdd),
        *(f"meas tran {node} find v({node}) at=1n" for node in replicas),
        "wrdata taps.txt " + " ".join(f"v(tap{k})" for k in range(TAPS)),
        f"wrdata {PIN_RECORD} v(start_n)",
        ".endc",
    ])
    return spice.deck(f"ring block run at trim {code}, every tap", body, header, netlist)


def trip_points(log, vdd):
    """Mean trip point of the even and of the odd replicas."""
    values = spice.figures(log)
    trips = {}
    for kind in ("even", "odd"):
        names = [f"trip_{kind}{index}" for index in range(REPLICAS)]
        missing = [name for name in names if name not in values]
        if missing:
            raise measure.MeasureError(f"missing trip points {missing}")
        level = float(np.mean([values[name] for name in names]))
        if not 0.25 * vdd < level < 0.75 * vdd:
            raise measure.MeasureError(f"{kind} trip point {level:.3f} V lies far from mid-supply")
        trips[kind] = level
    return trips


def tap_widths(folder, log, vdd):
    """Widths of the reference pulse at every tap it reached, in the order it
    reached them, each read at the trip point of the element it drives.

    Odd taps carry high pulses into even elements, even taps low pulses into
    odd elements. Position 0 is tap 31 at injection, and position n >= 1 is
    tap (n - 1) mod 32, driven by element (n - 1) mod 32."""
    if spice.fell_back(log):
        raise measure.MeasureError("the operating point fell back to a transient one")
    trips = trip_points(log, vdd)
    time, signals = measure.read_wrdata(folder / "taps.txt", TAPS)
    start = START_NS * 1e-9
    positions, leads, widths = [], [], []
    for tap, signal in enumerate(signals):
        odd = tap % 2 == 1
        found_leads, found = measure.pulse_widths(time, signal, trips["even" if odd else "odd"], high=odd)
        keep = found_leads > start
        offset = 0 if tap == TAPS - 1 else tap + 1
        positions += [TAPS * lap + offset for lap in range(np.count_nonzero(keep))]
        leads += list(found_leads[keep])
        widths += list(found[keep] * 1e12)
    if len(positions) < 2 * TAPS:
        raise measure.MeasureError(f"the pulse reached only {len(positions)} taps")
    order = np.argsort(positions)
    positions, leads, widths = np.array(positions)[order], np.array(leads)[order], np.array(widths)[order]
    if np.any(np.diff(positions) != 1) or positions[0] != 0:
        raise measure.MeasureError("a tap was skipped or passed twice in a lap")
    if np.any(np.diff(leads) <= 0):
        raise measure.MeasureError("the taps were not reached in ring order")
    if time[-1] - np.max(leads + widths * 1e-12) < IDLE_NS * 1e-9 / 2:
        raise measure.MeasureError("the pulse was still running at the end of the run")

    # drop the runt the pulse leaves where it dies
    while widths.size > 2 and widths[-1] < 0.6 * widths[-2]:
        widths = widths[:-1]
    return widths, trips


def reference_jobs(codes, width_ps, most_ns, header, netlist, folder, vdd):
    """Ring block runs of one reference pulse at each trim code, every tap recorded."""
    return [(tap_deck(code, width_ps, most_ns, header, netlist, vdd), folder / f"ring{code}", f"ring{code}")
            for code in codes]


def reference_rings(codes, width_ps, logs, folder, vdd, entry=None):
    """Element model of each reference run, with a line of progress each.
    entry, if given, is (code, input widths, widths at tap 31) of entry runs
    at one of the codes; the other code's entry widths are moved by the
    difference of the two references' injection shrinks."""
    records, trip_points = [], []
    for code, log in zip(codes, logs):
        widths, trips = tap_widths(folder / f"ring{code}", log, vdd)
        records.append(linearity.Record(code, pin_width(width_ps, folder / f"ring{code}", vdd), widths))
        trip_points.append(trips)
    rings = []
    for record, trips in zip(records, trip_points):
        inputs, entered = (), ()
        if entry is not None:
            entry_code, inputs, entered = entry
            base = next(found for found in records if found.trim_code == entry_code)
            entered = np.asarray(entered, float) - (base.widths_ps[0] - record.widths_ps[0])
        rings.append(linearity.ring_from_record(record, inputs, entered))
        widths = record.widths_ps
        print(f"trim {record.trim_code}: {widths.size - 1} elements passed, narrowest width {widths[-1]:.1f} ps, "
              f"trip points {trips['even']:.4f} V even and {trips['odd']:.4f} V odd", flush=True)
    return rings
