"""Linearity model"""

import numpy as np
import pytest

from model import linearity, measure, runs

TAPS = 32
GRID = linearity.GRID_PS


def make_ring(even=4.0, odd=None, factors=None, entry=(0.0, 0.0), injection=30.0, death=60.0):
    """Ring from parity shrinks (numbers or functions of width) and element factors."""
    odd = even if odd is None else odd
    curves = [curve(GRID) if callable(curve) else curve for curve in (even, odd)]
    parity = np.vstack([np.broadcast_to(curve, GRID.shape) for curve in curves])
    factors = np.ones(TAPS) if factors is None else np.asarray(factors, float)
    shrink = parity[np.arange(TAPS) % 2] * factors[:, None]
    return linearity.Ring(shrink, parity, np.array(entry, float), injection, death)


def stepped(ring, step_ps=0.05):
    """Transitions and first code over 0.3 to 1.2 ns, from the code of every input."""
    inputs = np.arange(300.0, 1200.0 + step_ps / 2, step_ps)
    found = linearity.codes(ring, inputs)
    return linearity.grid_transitions(inputs, found), int(found[0])


def record_of(ring, input_ps=1200.0, code=32):
    """Widths of a reference pulse stepped through the ring until it dies."""
    widths = [input_ps - ring.injection_ps]
    for position in range(1, 10000):
        k = (position - 1) % TAPS
        width = widths[-1] - ring.shrink(k, widths[-1]) - (ring.entry_ps[k] if position <= 2 else 0.0)
        if width < ring.death_ps:
            return linearity.Record(code, input_ps, np.array(widths))
        widths.append(float(width))


def test_uniform_ring_is_linear_with_the_known_step():
    ring = make_ring(4.0)
    edges, _ = stepped(ring)
    dnl, inl = linearity.linearity(edges)
    assert np.mean(np.diff(edges)) == pytest.approx(4.0, abs=0.005)
    assert np.max(np.abs(dnl)) < 0.02
    assert np.max(np.abs(inl)) < 0.02
    assert linearity.window_shrink_ps(ring) == pytest.approx(4.0, abs=0.001)
    # a pulse lives until it is narrower than the death width
    assert linearity.codes(ring, [800.0])[0] == (800 - 30 - 60) // 4


def test_one_element_at_1_8_times_nominal_gives_0_8_lsb():
    factors = np.ones(TAPS)
    # 1.8 times the mean element, which calibration makes the LSB
    factors[9] = 1.8 * (TAPS - 1) / (TAPS - 1.8)
    ring = make_ring(4.0, factors=factors)
    edges, first = stepped(ring)
    dnl, _ = linearity.linearity(edges)
    assert linearity.peaks(edges)[0] == pytest.approx(0.8, abs=0.02)
    # the bin of code n is the shrink of element n mod 32, where its pulse dies
    wide = (np.arange(dnl.size) + first + 1) % TAPS == 9
    assert dnl[wide] == pytest.approx(0.8, abs=0.02)
    assert np.max(np.abs(dnl[~wide] + 0.8 / (TAPS - 1))) < 0.02


def test_parity_split_gives_alternating_dnl():
    ring = make_ring(4.4, 3.6)
    edges, first = stepped(ring)
    dnl, _ = linearity.linearity(edges)
    even = (np.arange(dnl.size) + first + 1) % 2 == 0
    assert dnl[even] == pytest.approx(0.1, abs=0.015)
    assert dnl[~even] == pytest.approx(-0.1, abs=0.015)


@pytest.mark.parametrize("slope", [0.04, -0.04])
def test_width_dependent_shrink_bows_the_transfer(slope):
    # shrink = 4 ps * (1 + k (w - 750) / 450) gives a peak INL of 37.5 k LSB
    ring = make_ring(lambda width: 4.0 * (1 + slope * (width - 750.0) / 450.0), injection=0.0)
    edges, _ = stepped(ring)
    dnl, inl = linearity.linearity(edges)
    assert np.max(np.abs(inl)) == pytest.approx(150 * abs(slope) / 4.0, rel=0.06)
    # a shrink that grows with width widens the late bins, so the ends lie above the line
    sign = np.sign(slope)
    assert sign * inl[0] > 1.3 and sign * inl[-1] > 1.3
    assert sign * inl[inl.size // 2] == pytest.approx(-0.75, abs=0.08)
    assert sign * dnl[-1] == pytest.approx(0.04, abs=0.02)


def test_exact_transitions_agree_with_stepped_codes():
    factors = 1 + 0.05 * np.sin(np.arange(TAPS))
    ring = make_ring(lambda width: 3.5 + 300.0 / (width + 200.0), 3.8, factors=factors, entry=(-1.5, 0.8))
    edges, first = stepped(ring, step_ps=0.05)
    exact = linearity.transitions(ring, first + edges.size + 1)[first:first + edges.size]
    assert np.max(np.abs(exact - edges)) <= 0.05 + 1e-9
    assert linearity.peaks(exact) == pytest.approx(linearity.peaks(edges), abs=0.02)


@pytest.mark.parametrize("order", [(0.6, -0.3), (-0.3, 0.6), (0.3, -0.6), (-0.6, 0.3)])
def test_worst_dnl_is_picked_in_either_order(order):
    bins = np.full(40, 4.0)
    bins[10], bins[25] = 4.0 * (1 + order[0]), 4.0 * (1 + order[1])
    bins[30] = 4.0 * (1 - sum(order))
    edges = 300.0 + np.concatenate([[0.0], np.cumsum(bins)])
    assert linearity.peaks(edges, 250.0, 1250.0)[0] == pytest.approx(0.6)


@pytest.mark.parametrize("bow", [0.01, -0.01])
def test_worst_inl_is_picked_for_either_sign(bow):
    index = np.arange(101)
    edges = 300.0 + 4.0 * index + bow * (index - 50.0) ** 2
    _, inl = linearity.linearity(edges, 250.0, 1250.0)
    peak = linearity.peaks(edges, 250.0, 1250.0)[1]
    assert peak == pytest.approx(np.max(np.abs(inl)))
    # a parabola's ends lie a sixth of its rise above the best line
    assert peak == pytest.approx(abs(bow) * 100 ** 2 / 6 / 4.0, rel=0.03)


def test_yield_counts_rings_in_either_order():
    good = make_ring(4.0)
    wide = np.ones(TAPS)
    wide[3] = 2.0
    bad = make_ring(4.0, factors=wide)
    assert linearity.share_within([good, bad], 0.8, 2.5) == 0.5
    assert linearity.share_within([bad, good], 0.8, 2.5) == 0.5
    bowed = make_ring(lambda width: 4.0 * (1 + 0.1 * (width - 750.0) / 450.0))
    assert linearity.share_within([bowed, good], 0.8, 2.5) == 0.5


def test_drawn_rings_keep_the_measured_spread():
    generator = np.random.default_rng(5)
    factors = 1 + 0.05 * generator.standard_normal(TAPS)
    ring = make_ring(4.4, 3.6, factors=factors)
    (even, odd), parity = linearity.spread(ring)
    assert even == pytest.approx(4.4 * np.std(factors[0::2], ddof=1))
    assert parity == pytest.approx(4.4 * factors[0::2].mean() - 3.6 * factors[1::2].mean())
    rings = linearity.drawn(ring, 400, 1)
    drawn_even = np.array([linearity.element_shrinks_ps(one)[0::2] for one in rings])
    assert np.std(drawn_even) == pytest.approx(even, rel=0.06)
    assert np.mean(drawn_even) == pytest.approx(4.4, abs=0.02)
    again = linearity.drawn(ring, 3, 1)
    assert np.array_equal(again[2].shrink_ps, rings[2].shrink_ps)


def test_calibration_picks_the_code_nearest_the_target():
    low, high = make_ring(2.0), make_ring(6.0)
    assert linearity.calibrated(low, 16, high, 48)[0] == 32
    code, ring = linearity.calibrated(low, 16, high, 48, target_ps=3.0)
    assert code == 24
    assert linearity.window_shrink_ps(ring) == pytest.approx(3.0, abs=0.01)


def test_ring_is_recovered_from_its_record():
    offsets = np.zeros(TAPS)
    offsets[[0, 7, 30]] = [-0.8, 0.6, 5.0]
    truth = make_ring(lambda width: 4.0 + 400.0 / np.maximum(width, 50.0),
                      lambda width: 3.6 + 400.0 / np.maximum(width, 50.0),
                      entry=(-1.5, 0.8), injection=-40.0, death=90.0)
    truth.shrink_ps += offsets[:, None]
    ring = linearity.ring_from_record(record_of(truth))
    assert ring.injection_ps == pytest.approx(-40.0)
    assert truth.death_ps <= ring.death_ps < truth.death_ps + 15.0
    assert ring.entry_ps == pytest.approx([-1.5, 0.8], abs=0.05)
    for width in (300, 600, 1000):
        assert ring.shrink_ps[:, width] == pytest.approx(truth.shrink_ps[:, width], abs=0.03)
    assert linearity.peaks(stepped(ring, 0.1)[0]) == pytest.approx(linearity.peaks(stepped(truth, 0.1)[0]), abs=0.05)


def test_elements_that_widen_the_pulse_leave_missing_codes():
    ring = make_ring(8.0, -1.0)
    edges, _ = stepped(ring, 0.1)
    dnl, _ = linearity.linearity(edges)
    # the pulse can only die at an even element, so every other code is missing
    assert np.abs(dnl) == pytest.approx(1.0, abs=0.03)
    assert dnl[0] * dnl[1] < 0 and np.all(dnl[2:] == pytest.approx(dnl[:-2], abs=0.03))
    recovered = linearity.ring_from_record(record_of(ring))
    assert recovered.parity_ps[:, 500] == pytest.approx([8.0, -1.0], abs=0.01)


def test_garbled_records_fail():
    widths = 1200.0 - 4.0 * np.arange(200)
    with pytest.raises(linearity.ModelError):
        linearity.Record(32, 1200.0, widths[:80])
    with pytest.raises(linearity.ModelError):
        linearity.Record(32, 1200.0, np.where(np.arange(200) == 50, np.nan, widths))
    with pytest.raises(linearity.ModelError):
        linearity.Record(32, 1200.0, widths[::-1])
    with pytest.raises(linearity.ModelError):
        linearity.Record(32, 1200.0, widths - 1000.0)


def test_model_refuses_what_it_cannot_use():
    # an element whose transfer falls as its input widens
    steep = make_ring(lambda width: 4.0 + 1.5 * np.clip(width - 200.0, 0.0, 40.0))
    with pytest.raises(linearity.ModelError):
        linearity.transitions(steep, 300)
    with pytest.raises(linearity.ModelError):
        linearity.codes(make_ring(0.0), [500.0])
    with pytest.raises(linearity.ModelError):
        linearity.grid_transitions([1.0, 2.0, 3.0], [5, 4, 6])
    with pytest.raises(linearity.ModelError):
        linearity.linearity([310.0, 314.0])


# Tap waveforms of a known pulse, as the ring deck writes them

def tap_table(widths_ps, element_ps=60.0, edge_ps=30.0, tail_ns=2.0, skip=None, vdd=1.2):
    """wrdata table of all taps: position n is tap (n - 1) mod 32, tap 31 at 0."""
    leads = 6.2e-9 + element_ps * 1e-12 * np.arange(len(widths_ps))
    points = {tap: [] for tap in range(TAPS)}
    for position, (lead, width) in enumerate(zip(leads, widths_ps)):
        if position == skip:
            continue
        tap = (position - 1) % TAPS
        for time in (lead, lead + width * 1e-12):
            points[tap] += [time - edge_ps * 0.5e-12, time + edge_ps * 0.5e-12]
    end = leads[-1] + widths_ps[-1] * 1e-12 + tail_ns * 1e-9
    time = np.unique(np.concatenate([[0.0, end], *[np.array(found) for found in points.values()]]))
    columns = []
    for tap in range(TAPS):
        idle, active = (0.0, vdd) if tap % 2 else (vdd, 0.0)
        corners = np.array(points[tap]).reshape(-1, 4) if points[tap] else np.empty((0, 4))
        signal = np.full(time.shape, idle)
        for rise_start, rise_end, fall_start, fall_end in corners:
            ramp_up = np.clip((time - rise_start) / (rise_end - rise_start), 0, 1)
            ramp_down = np.clip((time - fall_start) / (fall_end - fall_start), 0, 1)
            signal += (active - idle) * (ramp_up - ramp_down)
        columns += [time, signal]
    return np.column_stack(columns)


TRIP_LOG = "\n".join(f"trip_{kind}{index} = 6.0e-01" for kind in ("even", "odd") for index in range(runs.REPLICAS))


def test_tap_widths_follow_the_pulse_round_the_ring(tmp_path):
    widths = list(600.0 - 5.0 * np.arange(109)) + [25.0]
    np.savetxt(tmp_path / "taps.txt", tap_table(widths))
    found, trips = runs.tap_widths(tmp_path, TRIP_LOG, 1.2)
    assert trips == {"even": pytest.approx(0.6), "odd": pytest.approx(0.6)}
    # the runt where the pulse dies is dropped
    assert found == pytest.approx(widths[:-1], abs=1e-6)


def test_tap_widths_fail_on_missing_or_garbled_input(tmp_path):
    widths = list(600.0 - 5.0 * np.arange(109))
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG, 1.2)
    np.savetxt(tmp_path / "taps.txt", tap_table(widths)[:, :40])
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG, 1.2)
    np.savetxt(tmp_path / "taps.txt", tap_table(widths))
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG.replace("trip_odd2", "trip_odd_two"), 1.2)
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG.replace("6.0e-01", "1.1e+00"), 1.2)
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG + "\nTransient op finished successfully", 1.2)
    np.savetxt(tmp_path / "taps.txt", tap_table(widths, skip=40))
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG, 1.2)
    np.savetxt(tmp_path / "taps.txt", tap_table(widths, tail_ns=0.2))
    with pytest.raises(measure.MeasureError):
        runs.tap_widths(tmp_path, TRIP_LOG, 1.2)


def test_replicas_fit_the_element_ports():
    lines = runs.replica_lines().splitlines()
    for kind in ("even", "odd"):
        ports = next(line for line in lines if line.startswith(f".subckt replica_{kind} ")).split()[2:]
        instances = [line.split()[1:-1] for line in lines if line.startswith(f"xreplica_{kind}")]
        assert len(instances) == runs.REPLICAS
        assert all(len(nodes) == len(ports) for nodes in instances)
        # input and output are the same node, the side input is held high
        wiring = dict(zip(ports, instances[0]))
        assert wiring["in"] == wiring["out"] and wiring.get("side", "vdd") == "vdd"


def test_width_dependent_injection_bends_the_transfer():
    # an injection shrink that falls by 60 ps from 300 to 450 ps and is flat above
    table = np.interp(GRID, [300.0, 450.0], [20.0, -40.0])
    ring = make_ring(4.0, injection=table)
    assert ring.injection([300.0, 1000.0]) == pytest.approx([20.0, -40.0])
    assert ring.inputs_for(ring.injection([375.0]) * -1 + 375.0) == pytest.approx([375.0])
    edges, _ = stepped(ring)
    exact = linearity.exact_transitions(ring)
    inside = (exact > 300.0) & (exact <= 1200.0)
    assert exact[inside] == pytest.approx(edges, abs=0.06)
    # bins are 4 ps / 1.4 between 300 and 450 ps and 4 ps above
    bins = np.diff(edges)
    assert np.median(bins[edges[1:] < 440.0]) == pytest.approx(4.0 / 1.4, abs=0.1)
    assert np.median(bins[edges[:-1] > 460.0]) == pytest.approx(4.0, abs=0.02)
    assert linearity.peaks(edges)[1] > 5.0


def test_entry_runs_set_the_injection_table():
    truth = make_ring(4.0, injection=-40.0)
    record = record_of(truth)
    ring = linearity.ring_from_record(record, [300.0, 450.0], [280.0, 490.0])
    assert ring.injection([300.0, 375.0, 450.0, 1200.0, 1500.0]) == pytest.approx([20.0, -10.0, -40.0, -40.0, -40.0])
    assert ring.injection([200.0]) == pytest.approx([20.0])
    with pytest.raises(linearity.ModelError):
        linearity.ring_from_record(record, [300.0, 1200.0], [280.0, 1240.0])
    with pytest.raises(linearity.ModelError):
        linearity.ring_from_record(record, [300.0], [-5.0])
