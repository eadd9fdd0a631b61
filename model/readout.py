"""Codes from the read-outs in a simulation log."""

from model import encoder, measure, spice

TAPS = 32
COUNTER = ("cnt0", "cnt1", "cnt2", "cnt3", "half", "ovf")
step_ps = measure.step_ps


def read_bits(values, names, vdd):
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"log lacks {', '.join(missing[:4])}")
    return measure.logic_bits([values[name] for name in names], vdd)


def code_from_log(log, read, vdd):
    """Code of the read-out named by suffix read, which must not have moved
    since its early read."""
    values = spice.figures(log)
    names = [f"q{k}" for k in range(TAPS)] + list(COUNTER)
    final = read_bits(values, [f"{name}_{read}" for name in names], vdd)
    early = read_bits(values, [f"{name}_early_{read}" for name in names], vdd)
    if list(final) != list(early):
        moved = [name for name, a, b in zip(names, early, final) if a != b]
        raise measure.MeasureError(f"read-out {read} was still moving: {', '.join(moved[:6])}")
    q = final[:TAPS]
    count = int(sum(int(bit) << index for index, bit in enumerate(final[TAPS:TAPS + 4])))
    half, overflow = int(final[TAPS + 4]), int(final[TAPS + 5])
    code, valid = encoder.encode(q, count, half, overflow)
    if not valid:
        pattern = "".join(str(int(bit)) for bit in q)
        raise measure.MeasureError(f"read-out {read} is invalid: q {pattern}, count {count}, half {half}, "
                                   f"overflow {overflow}")
    return code
