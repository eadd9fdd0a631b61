"""Fine transistor sweep"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import linearity, measure, runs, spice  # noqa: E402

TRIM_CODE = 30
FIRST_CODE, LAST_CODE = 29, 62
COARSE_STEP_PS = 10.0
COARSE_PS = np.arange(240.0, 470.0, COARSE_STEP_PS)
BATCH_STEPS = 12
MOST_COARSE_BATCHES = 4
STEP_PS = 1.0
READ_NS = 18.0
REFERENCE_PS = 1200.0
LOW_CODE, HIGH_CODE = 24, 56
MOST_NS = 60.0
WORKERS = 3
QUARTER_LSB = 0.25
MODEL_MARGIN_PS = 60.0


def conversion_jobs(inputs, header, netlist, folder, tag):
    return [(runs.core_deck(TRIM_CODE, width, READ_NS, header, netlist, clear_after=False),
             folder / f"{tag}{index}", f"{tag}{index}") for index, width in enumerate(inputs)]


def conversion_results(inputs, logs, folder, vdd, tag):
    results = []
    for index, (width, log) in enumerate(zip(inputs, logs)):
        if spice.fell_back(log):
            raise spice.SimulationError(f"{tag}{index}: the operating point fell back to a transient one")
        result = runs.core_result(width, folder / f"{tag}{index}", log, vdd, READ_NS)
        print(f"{width:8.2f} ps: code {result['code']:3d} valid {int(result['valid'])} "
              f"count {result['count']} half {result['half']} q {''.join(map(str, result['q']))}", flush=True)
        results.append(result)
    return results


def coarse_span(inputs, results, below_only=False):
    """Last valid input below the first code and the first valid one past
    the last code after it, or None while the pass does not reach them."""
    codes = np.array([result["code"] for result in results])
    valid = np.array([result["valid"] for result in results])
    below = np.nonzero(valid & (codes < FIRST_CODE))[0]
    if not below.size:
        return None
    if below_only:
        return inputs[below[-1]], None
    above = np.nonzero(valid & (codes > LAST_CODE) & (np.arange(codes.size) > below[-1]))[0]
    if not above.size:
        return None
    return inputs[below[-1]], inputs[above[0]]


def first_reaching(inputs, found, codes):
    """First input of a rising grid whose code is at least each of codes, or
    nan where the grid never reaches it. A code that falls back for one step
    near a runt does not move the transition."""
    highest = np.maximum.accumulate(np.asarray(found))
    index = np.searchsorted(highest, codes)
    edges = np.full(len(codes), np.nan)
    inside = index < len(inputs)
    edges[inside] = np.asarray(inputs, float)[index[inside]]
    return edges


def main():
    header, netlist, folder = spice.signoff_files()
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"fine sweep at trim {TRIM_CODE}, {WORKERS} ngspice runs at a time", flush=True)

    # reference runs and coarse pass together
    coarse_jobs = conversion_jobs(COARSE_PS, header, netlist, folder, "coarse")
    trims = (LOW_CODE, HIGH_CODE)
    references = runs.reference_jobs(trims, REFERENCE_PS, MOST_NS, header, netlist, folder, vdd)
    logs = spice.run_all(references + coarse_jobs, workers=WORKERS)
    low, high = runs.reference_rings(trims, REFERENCE_PS, logs[:2], folder, vdd)
    ring = linearity.between(low, high, (TRIM_CODE - LOW_CODE) / (HIGH_CODE - LOW_CODE))
    coarse_inputs = COARSE_PS
    coarse = conversion_results(coarse_inputs, logs[2:], folder, vdd, "coarse")

    # extend the coarse pass until it brackets the codes
    for batch in range(MOST_COARSE_BATCHES + 1):
        span = coarse_span(coarse_inputs, coarse)
        if span is not None:
            break
        if batch == MOST_COARSE_BATCHES:
            codes = [result["code"] for result in coarse]
            raise RuntimeError(f"coarse codes {codes} do not bracket codes {FIRST_CODE} to {LAST_CODE}")
        if coarse_span(coarse_inputs, coarse, below_only=True) is None:
            more = coarse_inputs[0] - COARSE_STEP_PS * np.arange(BATCH_STEPS, 0, -1)
            more = more[more > 0]
        else:
            more = coarse_inputs[-1] + COARSE_STEP_PS * np.arange(1, BATCH_STEPS + 1)
        print(f"coarse batch {batch + 1}: {more[0]:.0f} to {more[-1]:.0f} ps", flush=True)
        tag = f"coarse{batch + 1}_"
        logs = spice.run_all(conversion_jobs(more, header, netlist, folder, tag), workers=WORKERS)
        more_results = conversion_results(more, logs, folder, vdd, tag)
        order = np.argsort(np.concatenate([coarse_inputs, more]))
        coarse_inputs = np.concatenate([coarse_inputs, more])[order]
        coarse = [(coarse + more_results)[index] for index in order]
    inputs = np.arange(span[0], span[1] + STEP_PS / 2, STEP_PS)
    print(f"fine pass over {inputs[0]:.0f} to {inputs[-1]:.0f} ps in {inputs.size} steps", flush=True)

    # fine pass
    logs = spice.run_all(conversion_jobs(inputs, header, netlist, folder, "fine"), workers=WORKERS)
    fine = conversion_results(inputs, logs, folder, vdd, "fine")
    found = np.array([result["code"] for result in fine])
    lines = ["input_ps,code,valid"] + [f"{width:.1f},{result['code']},{int(result['valid'])}"
                                       for width, result in zip(inputs, fine)]
    (folder / "fine_codes.csv").write_text("\n".join(lines) + "\n")

    # transistor bins of every code crossed completely
    steps = np.diff(found)
    invalid = sum(not result["valid"] for result in fine)
    bad_steps = int(np.sum((steps != 0) & (steps != 1)))
    binned = np.arange(found[0] + 1, found[-1])
    edges = first_reaching(inputs, found, np.append(binned, binned[-1] + 1))
    transistor = np.diff(edges)

    # model bins on the same input grid, and exact ones
    grid = np.arange(inputs[0] - MODEL_MARGIN_PS, inputs[-1] + MODEL_MARGIN_PS + STEP_PS / 2, STEP_PS)
    model_edges = first_reaching(grid, linearity.codes(ring, grid), np.append(binned, binned[-1] + 1))
    model = np.diff(model_edges)
    exact = linearity.exact_transitions(ring, grid[-1])
    exact_edges = np.interp(np.append(binned, binned[-1] + 1), np.arange(1, exact.size + 1), exact)
    exact_bins = np.diff(exact_edges)

    # comparison in transistor LSB
    lsb = float(np.mean(transistor))
    difference = (transistor - model) / lsb
    over = np.abs(difference) > QUARTER_LSB
    lines = ["code,transistor_ps,model_ps,model_exact_ps,difference_lsb"]
    lines += [f"{code},{a:.1f},{b:.1f},{c:.3f},{d:.3f}"
              for code, a, b, c, d in zip(binned, transistor, model, exact_bins, difference)]
    (folder / "bins.csv").write_text("\n".join(lines) + "\n")

    print(f"trim_code = {TRIM_CODE}")
    print(f"sweep_points = {inputs.size}")
    print(f"first_input_ps = {inputs[0]:.1f}")
    print(f"last_input_ps = {inputs[-1]:.1f}")
    print(f"invalid_codes = {invalid}")
    print(f"bad_steps = {bad_steps}")
    print(f"first_bin_code = {binned[0]}")
    print(f"last_bin_code = {binned[-1]}")
    for code, a, b, c, d in zip(binned, transistor, model, exact_bins, difference):
        print(f"bin_{code}_transistor_ps = {a:.1f}")
        print(f"bin_{code}_model_ps = {b:.1f}")
        print(f"bin_{code}_model_exact_ps = {c:.3f}")
        print(f"bin_{code}_difference_lsb = {d:.3f}")
    print(f"lsb_ps = {lsb:.4f}")
    print(f"model_lsb_ps = {np.nanmean(model):.4f}")
    print(f"even_bin_ps = {np.mean(transistor[binned % 2 == 0]):.4f}")
    print(f"odd_bin_ps = {np.mean(transistor[binned % 2 == 1]):.4f}")
    print(f"transition_offset_ps = {np.nanmean(edges - model_edges):.3f}")
    print(f"worst_difference_lsb = {np.nanmax(np.abs(difference)):.3f}")
    print(f"bins_over_quarter_lsb = {int(np.sum(over))}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, linearity.ModelError) as error:
        sys.exit(f"fine sweep failed: {error}")
