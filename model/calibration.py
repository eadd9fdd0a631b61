"""Model calibration from ring block runs."""

from model import measure, runs, shrink, spice

FIT_CODES = (0, 16, 32, 48, 63)
REFERENCE_PS = 1200.0
RING_STOP_NS = 56.0
TARGET_PS = 4.0


def ring_trajectories(codes, header, netlist, folder, vdd):
    jobs = [(runs.ring_deck(code, REFERENCE_PS, RING_STOP_NS, header, netlist), folder / f"ring{code}", f"ring{code}")
            for code in codes]
    logs = spice.run_all(jobs)
    return [runs.ring_trajectory(code, REFERENCE_PS, folder / f"ring{code}", log, vdd)
            for code, log in zip(codes, logs)]


def calibrate(header, netlist, folder, vdd):
    """Fit shrink against trim, pick the code for the target step and return
    the fit, the code and the ring model at that code."""
    trajectories = ring_trajectories(FIT_CODES, header, netlist, folder, vdd)
    models = [shrink.RingModel(trajectory) for trajectory in trajectories]
    shrinks = [model.window_shrink_ps() for model in models]
    for code, value in zip(FIT_CODES, shrinks):
        print(f"trim {code}: window shrink {value:.3f} ps", flush=True)
    fit = shrink.fit_trim(FIT_CODES, shrinks)
    chosen = fit.code_for(TARGET_PS)
    print(f"fit: scale {fit.scale:.3f} ps, knee {fit.knee:.1f} units, floor {fit.floor:.3f} ps; code {chosen}", flush=True)
    known = dict(zip(FIT_CODES, models))
    model = known.get(chosen) or shrink.RingModel(ring_trajectories([chosen], header, netlist, folder, vdd)[0])
    return fit, chosen, model, dict(zip(FIT_CODES, shrinks))


def conversions(code, widths_ps, read_ns, header, netlist, folder, vdd):
    jobs = [(runs.core_deck(code, width, read_ns, header, netlist), folder / f"core{width:.0f}", f"core{width:.0f}")
            for width in widths_ps]
    logs = spice.run_all(jobs)
    results = []
    for width, log in zip(widths_ps, logs):
        result = runs.core_result(folder / f"core{width:.0f}", log, vdd, read_ns)
        print(f"{width:.0f} ps: code {result['code']} valid {result['valid']} count {result['count']} "
              f"settled {result['settled_s'] * 1e9:.2f} ns", flush=True)
        if not result["valid"]:
            raise measure.MeasureError(f"{width:.0f} ps gave an invalid code")
        results.append(result)
    return results
