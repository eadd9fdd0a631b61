"""Model calibration from ring block runs."""

import numpy as np

from model import engine, linearity, measure, runs, shrink, spice

# Three codes fix the three terms of the trim fit. With 48 as a fourth, the
# fit at the three corners chose the same code and put 48 within 0.015 ps
# of its block run (development runs of the four-code bench), so that run
# was dropped to shorten the bench.
FIT_CODES = (16, 32, 63)
REFERENCE_PS = 1200.0
# closer at short inputs, where the injection shrink changes fastest
ENTRY_PS = (300.0, 350.0, 400.0, 450.0, 650.0, 900.0)
# The injection shrink's change with input width moves by about 0.1 ps from
# trim 16 to 63, so the entry runs are made at one code only.
ENTRY_CODE = 32
RING_STOP_NS = 60.0
TARGET_PS = 4.0


def ring_job(code, header, netlist, folder, vdd):
    return runs.ring_deck(code, REFERENCE_PS, RING_STOP_NS, header, netlist, vdd), folder / f"ring{code}", f"ring{code}"


def entry_name(code, width_ps):
    return f"entry{code}_{width_ps:.0f}"


def entry_jobs(code, header, netlist, folder):
    return [(runs.entry_deck(code, width, header, netlist), folder / entry_name(code, width), entry_name(code, width))
            for width in ENTRY_PS]


def entry_at_code(folder, vdd):
    """The entry runs at ENTRY_CODE and that code's reference injection shrink."""
    found = [runs.entry_width(ENTRY_CODE, width, folder / entry_name(ENTRY_CODE, width), vdd) for width in ENTRY_PS]
    inputs, widths = zip(*found)
    return shrink.Entry(inputs, widths)


def trajectory(code, log, folder, vdd):
    return runs.ring_trajectory(code, REFERENCE_PS, folder / f"ring{code}", log, vdd)


def ring_model(trajectory, entry, entry_injection_ps):
    """Ring model of one trim code from its reference run and the entry runs,
    moved by the difference of the two codes' reference injection shrinks."""
    code = trajectory.trim_code
    model = shrink.RingModel(trajectory, entry.moved(trajectory.injection_shrink_ps - entry_injection_ps))
    shown = ", ".join(f"{shrink_ps:.2f} ps at {width:.0f} ps"
                      for width, shrink_ps in zip(model.entry_inputs_ps, model.entry_shrinks_ps))
    print(f"trim {code}: {trajectory.passes} elements passed, injection shrink {shown}", flush=True)
    return model


def calibrate(header, netlist, folder, vdd):
    """Fit shrink against trim and pick the code for the target step; return
    the fit, the code and the ring models of the fit codes."""
    # One worker more than references takes the entry runs, which are short.
    if ENTRY_CODE not in FIT_CODES:
        raise measure.MeasureError(f"the entry runs' code {ENTRY_CODE} is not a fit code")
    jobs = [ring_job(code, header, netlist, folder, vdd) for code in FIT_CODES]
    jobs += entry_jobs(ENTRY_CODE, header, netlist, folder)
    logs = spice.run_all(jobs, workers=len(FIT_CODES) + 1)
    entry = entry_at_code(folder, vdd)
    trajectories = {code: trajectory(code, log, folder, vdd) for code, log in zip(FIT_CODES, logs)}
    entry_injection_ps = trajectories[ENTRY_CODE].injection_shrink_ps
    models = {code: ring_model(found, entry, entry_injection_ps) for code, found in trajectories.items()}
    shrinks = [model.window_shrink_ps() for model in models.values()]
    for code, value in zip(FIT_CODES, shrinks):
        print(f"trim {code}: window shrink {value:.3f} ps", flush=True)
    fit = shrink.fit_trim(FIT_CODES, shrinks)
    print(f"fit: scale {fit.scale:.3f} ps, knee {fit.knee:.1f} units, floor {fit.floor:.3f} ps; "
          f"nearest code {fit.code_for(TARGET_PS)}", flush=True)

    # engine search round the model
    codes_400, codes_800 = model_codes(fit, models)
    chosen, failed = engine.search(codes_400, codes_800, [False] * len(codes_800), folder / "engine")
    if failed:
        raise measure.MeasureError(f"the engine's search failed, ending at trim {chosen}")
    print(f"engine search: trim {chosen}, model difference {codes_800[chosen] - codes_400[chosen]:.1f} codes",
          flush=True)
    return fit, chosen, models, (entry, entry_injection_ps)


def model_codes(fit, models):
    """Model codes of the 400 ps and 800 ps references at every trim code.

    The offset width W0 holds across trim, so a code (W - W0) / S scales
    with the fitted shrink from the nearest block-run code."""
    fitted = np.array(sorted(models))
    codes_400, codes_800 = [], []
    for code in range(64):
        nearest = int(fitted[np.argmin(np.abs(fitted - code))])
        # a shrink at or below zero never lets a pulse die, which reads as overflow
        scale = fit.shrink_ps(nearest) / max(float(fit.shrink_ps(code)), 1e-3)
        codes_400.append(models[nearest].code(400.0) * scale)
        codes_800.append(models[nearest].code(800.0) * scale)
    return codes_400, codes_800


def conversion_job(code, width_ps, read_ns, header, netlist, folder):
    name = f"core{width_ps:.0f}"
    return runs.core_deck(code, width_ps, read_ns, header, netlist), folder / name, name


def conversion_result(width_ps, log, folder, vdd, read_ns, must_be_valid=True):
    result = runs.core_result(width_ps, folder / f"core{width_ps:.0f}", log, vdd, read_ns)
    print(f"{width_ps:.0f} ps ({result['input_ps']:.1f} ps at start_n): code {result['code']} "
          f"valid {result['valid']} count {result['count']} settled {result['settled_s'] * 1e9:.2f} ns", flush=True)
    if must_be_valid and not result["valid"]:
        raise measure.MeasureError(f"{width_ps:.0f} ps gave an invalid code")
    return result


def model_and_conversions(code, models, entry, widths_ps, read_ns, header, netlist, folder, vdd, may_fail_ps=()):
    """The ring model at the code, with its reference run beside the
    converter runs when the fit did not make it, and the converter results.
    Only the inputs in may_fail_ps may give an invalid code."""
    jobs = [conversion_job(code, width, read_ns, header, netlist, folder) for width in widths_ps]
    if code not in models:
        jobs.append(ring_job(code, header, netlist, folder, vdd))
    logs = spice.run_all(jobs, workers=len(jobs))
    results = [conversion_result(width, log, folder, vdd, read_ns, width not in may_fail_ps)
               for width, log in zip(widths_ps, logs)]
    model = models[code] if code in models else ring_model(trajectory(code, logs[len(widths_ps)], folder, vdd), *entry)
    return model, results


def transfer_inl(model, inputs_ps, codes, low_ps=linearity.RANGE_PS[0], high_ps=linearity.RANGE_PS[1]):
    """Peak INL of the model's transfer over the range, and the INL of each
    converter code against that transfer's line, in LSB.

    The model's code is the code expected on average, so its transitions
    lie where it passes whole numbers. The line is the least-squares line
    through them, input against code, as for the linearity rows."""
    inputs, codes = np.asarray(inputs_ps, float), np.asarray(codes, float)
    if inputs.shape != codes.shape or inputs.size == 0 or not np.all(np.isfinite(codes)):
        raise measure.MeasureError("converter inputs and codes differ in length, are empty or not numbers")
    grid = np.arange(low_ps, high_ps + 0.5, 1.0)
    expected = np.asarray(model.code(grid), float)
    if np.any(np.diff(expected) <= 0):
        raise measure.MeasureError("the model's code does not rise with the input")
    whole = np.arange(np.ceil(expected[0]), np.floor(expected[-1]) + 1)
    if whole.size < 3:
        raise measure.MeasureError(f"only {whole.size} transitions lie between {low_ps:.0f} and {high_ps:.0f} ps")
    slope, offset, model_inl = linearity.fitted_line(np.interp(whole, expected, grid))
    converter_inl = codes - whole[0] - (inputs - offset) / slope
    return float(np.max(np.abs(model_inl))), converter_inl
