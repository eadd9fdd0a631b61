"""Hold after a conversion"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import encoder, measure, runs, spice  # noqa: E402

TRIM_CODE = 32
WIDTH_PS = 1000.0
SETTLED_NS = runs.START_NS + 40.0
HOLD_NS = float(os.environ.get("DIGIT_HOLD_NS", "5000"))
OUTPUTS = [f"q{k}" for k in range(runs.TAPS)] + ["cnt0", "cnt1", "cnt2", "cnt3", "half", "ovf"]

# The largest step is 1 ns for the whole run, since ngspice takes one step
# limit for a transient. While the ring runs, the truncation error keeps the
# steps at a few picoseconds, and over the hold 1 ns is far below the
# microsecond drift of a leaking node, so the hold costs about 5000 steps.
MAX_STEP_NS = 1.0

# Shunt every node with 1 Tohm rather than the global 1 Gohm, which alone
# would drain a floating 2 fF node by about 0.5 V/us and decide the result.
# With 1 Tohm the operating point at fast converged only from bias lines
# within a millivolt of their levels, so a first run finds them with a
# 10 Gohm shunt and the hold run starts from them.
RSHUNT = "1e12"
FIRST_RSHUNT = "1e10"
BIAS_LINES = ["ibias", "xcore.vbp", "xcore.vbn", "xcore.vbpx", "xcore.vbnx", "xcore.vref", "xcore.ix"]


def core_lines(bias_levels=None):
    hints = runs.cleared_hints().splitlines()
    if bias_levels:
        hints = [line for line in hints if "v(ibias)" not in line]
        hints.append(".nodeset " + " ".join(f"v({line})={level:.6g}" for line, level in bias_levels.items()))
    return runs.core_block(TRIM_CODE, WIDTH_PS, hints="\n".join(hints))


def bias_deck(header, netlist):
    names = [line.replace("xcore.", "") for line in BIAS_LINES]
    body = "\n".join([
        core_lines(),
        f".options rshunt={FIRST_RSHUNT}",
        ".control",
        "op",
        *(f"let {name}_op = v({line})" for name, line in zip(names, BIAS_LINES)),
        *(f"print {name}_op" for name in names),
        ".endc",
    ])
    return spice.deck("bias lines before a hold run", body, header, netlist)


def bias_levels(log):
    values = spice.figures(log)
    levels = {}
    for line in BIAS_LINES:
        name = line.replace("xcore.", "") + "_op"
        if name not in values:
            raise measure.MeasureError(f"the first run gave no {name}")
        levels[line] = values[name]
    return levels


def hold_deck(header, netlist, levels):
    stop_ns = SETTLED_NS + HOLD_NS
    body = "\n".join([
        core_lines(levels),
        f".options rshunt={RSHUNT}",
        ".control",
        "save " + " ".join(f"v({name})" for name in OUTPUTS),
        f"tran 10p {stop_ns}n 0 {MAX_STEP_NS}n",
        "wrdata bits.txt " + " ".join(f"v({name})" for name in OUTPUTS),
        ".endc",
    ])
    return spice.deck(f"hold of a {WIDTH_PS:.0f} ps conversion at trim {TRIM_CODE}", body, header, netlist)


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # find the bias lines
    levels = bias_levels(spice.run(bias_deck(header, netlist), folder / "bias", "bias", minutes=10))
    print("bias lines " + " ".join(f"{line} {level:.4f}" for line, level in levels.items()), flush=True)

    # convert and hold
    print(f"converting {WIDTH_PS:.0f} ps at trim {TRIM_CODE}, then holding {HOLD_NS:.0f} ns with clr low", flush=True)
    spice.run(hold_deck(header, netlist, levels), folder / "hold", "hold", minutes=120)
    time, signals = measure.read_wrdata(folder / "hold" / "bits.txt", len(OUTPUTS))
    signals = np.array(signals)

    # settled state after the conversion
    settled = measure.settled_time(time, signals, vdd / 2)
    if settled > SETTLED_NS * 1e-9:
        print(f"an output crossed mid-supply at {settled * 1e9:.1f} ns, during the hold", flush=True)
    converting = time < SETTLED_NS * 1e-9
    conversion_end = measure.settled_time(time[converting], signals[:, converting], vdd / 2)
    start = np.searchsorted(time, SETTLED_NS * 1e-9)
    levels = measure.logic_bits(signals[:, start], vdd)
    q, bits = levels[:runs.TAPS], levels[runs.TAPS:]
    count = int(bits[0] + 2 * bits[1] + 4 * bits[2] + 8 * bits[3])
    code, valid = encoder.encode(q, count, int(bits[4]), int(bits[5]))
    print(f"settled at {conversion_end * 1e9:.2f} ns: code {code} valid {int(valid)} count {count} "
          f"half {bits[4]} ovf {bits[5]} q {''.join(map(str, q))}", flush=True)
    if not valid:
        raise measure.MeasureError(f"the conversion gave an invalid pattern {''.join(map(str, q))}")

    # drift over the hold
    rails = np.where(levels == 1, vdd, 0.0)[:, None]
    drift = np.max(np.abs(signals[:, start:] - rails), axis=1)
    final = (signals[:, -1] > vdd / 2).astype(int)
    moved = [name for name, before, after in zip(OUTPUTS, levels, final) if before != after]
    worst = int(np.argmax(drift))
    print(f"held from {time[start] * 1e9:.1f} ns to {time[-1] * 1e9:.1f} ns; worst drift on {OUTPUTS[worst]}", flush=True)
    if moved:
        print("moved: " + " ".join(moved), flush=True)
    print(f"trim_code = {TRIM_CODE}")
    print(f"code = {code}")
    print(f"hold_ns = {(time[-1] - time[start]) * 1e9:.1f}")
    print(f"moved_outputs = {len(moved)}")
    print(f"worst_drift_v = {drift[worst]:.4g}")


if __name__ == "__main__":
    main()
