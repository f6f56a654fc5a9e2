# ----------------------------------------------------------------------------
# test_block_runs.py    Block-run readings on waveforms of known answer
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import block_runs as br

RAIL = 1.5


def uneven(stop, count, seed):
    # ngspice time points are uneven, so the readings are tested on such
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / steps.sum()


def step(t, at, low, high, rise):
    return low + (high - low) * np.clip((t - at) / rise, 0.0, 1.0)


# ============================================================================
# Conventions
# ============================================================================
def test_opening_sign_and_gate_levels():
    assert br.opening_sign("forward") == -1
    assert br.opening_sign("clamp") == 1
    assert br.gate_levels("forward", RAIL) == (0.0, RAIL)
    assert br.gate_levels("clamp", RAIL) == (RAIL, 0.0)
    with pytest.raises(ValueError):
        br.opening_sign("Forward")
    with pytest.raises(ValueError):
        br.gate_levels(None, RAIL)


def test_rail_index():
    assert br.rail_index(1.1) == 0
    assert br.rail_index(1.5) == 8
    assert br.rail_index(1.9) == 16
    for rail in (1.52, 2.0, None, "1.5v"):
        with pytest.raises(ValueError):
            br.rail_index(rail)


# ============================================================================
# Crossings and the slow-ramp threshold
# ============================================================================
def test_crossings_of_a_triangle():
    t = np.linspace(0.0, 4.0, 401)
    v = 1.0 - np.abs((t % 2.0) - 1.0)
    assert br.crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.25], abs=1e-9)
    assert br.crossings(t, v, 0.25, -1) == pytest.approx([1.75, 3.75], abs=1e-9)
    assert br.crossings(t, v, 2.0, 1).size == 0


def test_crossings_rejects():
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        br.crossings(t, t[1:], 0.5, 1)
    with pytest.raises(ValueError):
        br.crossings(t, t, 0.5, 0)
    with pytest.raises(ValueError):
        br.crossings(t, np.where(t > 0.5, np.nan, t), 0.5, 1)
    with pytest.raises(ValueError):
        br.crossings(t[::-1], t, 0.5, 1)


@pytest.mark.parametrize("direction", [1, -1])
def test_ramp_threshold_reads_sensed_where_out_crosses(direction):
    # sensed falls 10 mV/ms through zero at 1 ms; out swings at 1.2 ms
    t = uneven(2e-3, 3000, 1)
    sensed = 10.0 * (1e-3 - t)
    out = 0.75 - direction * 0.7 * np.tanh((1.2e-3 - t) / 20e-6)
    assert br.ramp_threshold(t, sensed, out, 0.75, direction, 0.0) == pytest.approx(-2e-3, abs=1e-6)
    with pytest.raises(ValueError):
        br.ramp_threshold(t, sensed, out, 0.75, -direction, 0.0)
    with pytest.raises(ValueError):
        br.ramp_threshold(t, sensed, out, 0.75, direction, 1.5e-3)
    with pytest.raises(ValueError):
        br.ramp_threshold(t, sensed[:-1], out, 0.75, direction, 0.0)


# ============================================================================
# Lines and edges
# ============================================================================
def test_line_before_ignores_a_dense_kick():
    t = np.concatenate((np.linspace(0.0, 50e-6, 101), np.linspace(50.001e-6, 50.02e-6, 200),
                        np.linspace(50.5e-6, 100e-6, 100)))
    sensed = 5e-3 - 230.0 * t
    kicked = np.where((t > 50e-6) & (t < 50.03e-6), -0.03, sensed)
    slope, value = br.line_before(t, kicked, 90e-6, 60e-6)
    assert slope == pytest.approx(-230.0, rel=2e-2)
    assert value == pytest.approx(5e-3 - 230.0 * 90e-6, abs=5e-5)

    steady = ~((t > 50e-6) & (t < 50.03e-6))
    slope, value = br.line_before(t, kicked, 90e-6, 60e-6, steady)
    assert slope == pytest.approx(-230.0, rel=1e-9)
    assert value == pytest.approx(5e-3 - 230.0 * 90e-6, abs=1e-12)


def test_line_before_rejects():
    t = np.linspace(0.0, 1e-4, 101)
    v = t.copy()
    with pytest.raises(ValueError):
        br.line_before(t, v, 5e-5, 0.0)
    with pytest.raises(ValueError):
        br.line_before(t, v, 5e-5, 6e-5)
    with pytest.raises(ValueError):
        br.line_before(t, v, 5e-5, 2e-5, np.ones(100, dtype=bool))
    with pytest.raises(ValueError):
        br.line_before(t, v, 5e-5, 2e-5, np.zeros(101, dtype=bool))
    with pytest.raises(ValueError):
        br.line_before(t, v, 5e-5, 2e-5, np.ones(101))


def forward_opening(delay):
    """Forward switch under the tester ramp: in minus vrect falls at
    230 V/s through a static threshold of 2.6 mV at 150 us, and the gate
    rises from the rail's low side the given delay later, with the
    terminal kicked and chattering after the edge."""
    t = uneven(300e-6, 4000, 2)
    crossing = 150e-6
    edge = crossing + delay
    sensed = 2.6e-3 - 230.0 * (t - crossing)
    sensed = np.where(t > edge, 0.2 + 0.05 * np.sin(t * 1e7), sensed)
    gate = step(t, edge - 0.1e-6, 0.0, RAIL, rise=0.2e-6)
    return t, sensed, gate, edge


@pytest.mark.parametrize("delay", [11.4e-6, 0.3e-6, -4.5e-6])
def test_edge_reading_of_a_forward_opening(delay):
    t, sensed, gate, edge = forward_opening(delay)
    result, slope, value = br.edge_reading(t, sensed, 2.6e-3, -1, gate, 0.0, 0.75, 100e-6, 30e-6)
    assert result == pytest.approx(delay, abs=0.02e-6)
    assert slope == pytest.approx(-230.0, rel=1e-3)
    assert value == pytest.approx(2.6e-3 - 230.0 * (edge - 150e-6), abs=10e-6)


def test_edge_reading_rejects_swapped_edges_and_directions():
    t, sensed, gate, _ = forward_opening(11.4e-6)
    # a ramp running away from the threshold
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 2.6e-3, 1, gate, 0.0, 0.75, 100e-6, 30e-6)
    # a gate resting high has no rising edge to give
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 2.6e-3, -1, gate, RAIL, 0.75, 100e-6, 30e-6)
    # no ramp before the edge, no edge after the time, level at rest
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 2.6e-3, -1, gate, 0.0, 0.75, 150e-6, 30e-6)
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 2.6e-3, -1, gate, 0.0, 0.75, 200e-6, 30e-6)
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 2.6e-3, -1, gate, 0.0, 0.0, 100e-6, 30e-6)
    # a threshold far outside the fitted ramp
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, 0.1, -1, gate, 0.0, 0.75, 100e-6, 30e-6)
    with pytest.raises(ValueError):
        br.edge_reading(t, sensed, None, -1, gate, 0.0, 0.75, 100e-6, 30e-6)


def test_edge_reading_of_a_clamp_closing():
    # in falls 20 mV/us through -1 mV at 35 us, the gate rises 0.7 us later
    t = uneven(60e-6, 2000, 3)
    sensed = np.where(t < 35.7e-6, -1e-3 - 2e4 * (t - 35e-6), -0.5e-3)
    gate = step(t, 35.7e-6 - 0.05e-6, 0.0, RAIL, rise=0.1e-6)
    delay, slope, _ = br.edge_reading(t, sensed, -1e-3, -1, gate, 0.0, 0.75, 30e-6, 2e-6)
    assert delay == pytest.approx(0.7e-6, abs=0.01e-6)
    assert slope == pytest.approx(-2e4, rel=1e-3)


# ============================================================================
# On-resistance and idle current
# ============================================================================
def test_on_resistance_of_a_sweep():
    drop = np.array([37.1e-3, 18.3e-3, 14.34e-3])
    assert br.on_resistance(drop, np.full(3, 30e-6)) == pytest.approx([1236.667, 610.0, 478.0], rel=1e-6)
    assert br.on_resistance(-drop, np.full(3, -30e-6)) == pytest.approx([1236.667, 610.0, 478.0], rel=1e-6)


@pytest.mark.parametrize("drop, current", [
    ([18.3e-3, -0.1e-3], [30e-6, 30e-6]),
    ([18.3e-3], [-30e-6]),
    ([18.3e-3, 18.0e-3], [30e-6, 0.0]),
    ([18.3e-3, 18.0e-3], [30e-6]),
    ([], []),
    (None, [30e-6]),
    (["18 mV"], [30e-6]),
])
def test_on_resistance_rejects(drop, current):
    with pytest.raises(ValueError):
        br.on_resistance(drop, current)


def test_window_mean():
    t = uneven(2e-3, 5000, 4)
    current = 0.8e-6 + 0.3e-6 * np.sin(2 * np.pi * t / 0.25e-3)
    assert br.window_mean(t, current, 0.5e-3, 1.5e-3) == pytest.approx(0.8e-6, rel=1e-4)
    assert br.window_mean(t, 1e-6 * t / 2e-3, 0.5e-3, 1.5e-3) == pytest.approx(0.5e-6, rel=1e-9)
    with pytest.raises(ValueError):
        br.window_mean(t, current, 1.5e-3, 0.5e-3)
    with pytest.raises(ValueError):
        br.window_mean(t, current, 0.5e-3, 2.5e-3)


@pytest.mark.parametrize("first, second", [(0.82e-6, 0.79e-6), (0.79e-6, 0.82e-6)])
def test_idle_current_takes_the_larger_state(first, second):
    t = uneven(2e-3, 4000, 5)
    held_a = t < 1e-3
    supply = np.where(held_a, first - 0.05e-6, second + 0.02e-6)
    terminal = np.where(held_a, 0.05e-6, -0.02e-6)
    windows = [(0.5e-3, 1e-3 - 1e-6), (1.5e-3, 2e-3)]
    states, larger = br.idle_current(t, supply, terminal, windows)
    assert states == pytest.approx([first, second], rel=1e-9)
    assert larger == pytest.approx(max(first, second), rel=1e-9)


def test_idle_current_rejects():
    t = uneven(2e-3, 400, 6)
    flat = np.full_like(t, 1e-6)
    with pytest.raises(ValueError):
        br.idle_current(t, flat, flat, [])
    with pytest.raises(ValueError):
        br.idle_current(t, flat, flat, [(0.5e-3,)])
    with pytest.raises(ValueError):
        br.idle_current(t, flat, flat[:-1], [(0.5e-3, 1e-3)])


# ============================================================================
# Noise
# ============================================================================
FREQUENCY = np.logspace(0, 7, 141)


def test_integrated_noise_of_known_spectra():
    white = np.full_like(FREQUENCY, 140e-9)
    assert br.integrated_noise(FREQUENCY, white, 1.0, 1e7) == pytest.approx(140e-9 * math.sqrt(1e7 - 1), rel=1e-9)
    assert br.integrated_noise(FREQUENCY, white, 10.0, 1e5) == pytest.approx(140e-9 * math.sqrt(1e5 - 10), rel=1e-9)

    # 1/f: 6 uV/rtHz at 1 Hz gives 6 uV times the root of ln(high / low)
    flicker = 6e-6 / np.sqrt(FREQUENCY)
    assert br.integrated_noise(FREQUENCY, flicker, 1.0, 1e7) == pytest.approx(6e-6 * math.sqrt(math.log(1e7)), rel=1e-9)
    assert br.integrated_noise(FREQUENCY, flicker, 3.0, 3e3) == pytest.approx(6e-6 * math.sqrt(math.log(1e3)), rel=1e-9)

    # both: the powers add
    both = np.sqrt(white ** 2 + flicker ** 2)
    expected = math.sqrt((140e-9) ** 2 * (1e7 - 1) + (6e-6) ** 2 * math.log(1e7))
    assert br.integrated_noise(FREQUENCY, both, 1.0, 1e7) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("low, high", [(0.5, 1e7), (1.0, 2e7), (1e5, 1e3), (0.0, 1e3), (1.0, None)])
def test_integrated_noise_rejects_band(low, high):
    with pytest.raises(ValueError):
        br.integrated_noise(FREQUENCY, np.full_like(FREQUENCY, 1e-7), low, high)


def test_noise_rejects_garbled_spectra():
    density = np.full_like(FREQUENCY, 1e-7)
    with pytest.raises(ValueError):
        br.integrated_noise(FREQUENCY[::-1], density, 1.0, 1e7)
    with pytest.raises(ValueError):
        br.integrated_noise(FREQUENCY, density[:-1], 1.0, 1e7)
    with pytest.raises(ValueError):
        br.integrated_noise(FREQUENCY, -density, 1.0, 1e7)
    with pytest.raises(ValueError):
        br.density_at(FREQUENCY, np.where(FREQUENCY > 1e3, 0.0, density), 1e3)
    with pytest.raises(ValueError):
        br.density_at(FREQUENCY, density, 2e7)
    with pytest.raises(ValueError):
        br.density_at(None, density, 1e3)


def test_density_at_on_log_scales():
    flicker = 6e-6 / np.sqrt(FREQUENCY)
    assert br.density_at(FREQUENCY, flicker, 1e3) == pytest.approx(6e-6 / math.sqrt(1e3), rel=1e-9)
    assert br.density_at(FREQUENCY, flicker, 1234.0) == pytest.approx(6e-6 / math.sqrt(1234.0), rel=1e-9)


# ============================================================================
# Tester source
# ============================================================================
def test_tester_currents_meet_the_static_threshold():
    # forward opens at +2.6 mV over 650 ohm (4 uA), clamp at -6.5 mV over
    # 500 ohm (13 uA); a late forward code meets the current below zero
    assert br.tester_currents("forward", 2.6e-3, 650.0) == pytest.approx((20e-6, -6e-6), rel=1e-9)
    assert br.tester_currents("clamp", -6.5e-3, 500.0) == pytest.approx((23e-6, 3e-6), rel=1e-9)
    assert br.tester_currents("forward", -13e-3, 650.0) == pytest.approx((20e-6, -30e-6), rel=1e-9)
    assert br.tester_currents("forward", -40e-3, 650.0) == pytest.approx((20e-6, -60e-6), rel=1e-9)
    with pytest.raises(ValueError):
        br.tester_currents("forward", 2.6e-3, 0.0)
    with pytest.raises(ValueError):
        br.tester_currents("forward", None, 650.0)


@pytest.mark.parametrize("kind, base, sign", [("forward", RAIL, 1.0), ("clamp", 0.0, -1.0)])
def test_tester_points_rise_past_the_rail_and_fall_at_the_source_rate(kind, base, sign):
    start, stop = 33e-6, -7e-6
    points = br.tester_points(kind, RAIL, start, stop)
    times, volts = points[0::2], points[1::2]
    assert volts[0] == pytest.approx(base - sign * 0.1)
    assert volts[2] == pytest.approx(base + sign * 0.33)
    assert volts[4] == pytest.approx(base - sign * 0.07)
    assert (volts[2] - volts[1]) / (times[2] - times[1]) == pytest.approx(sign * 20e3)
    # 0.157 uA/us through the 10 kohm tester resistor
    assert (volts[3] - volts[4]) / (times[4] - times[3]) == pytest.approx(sign * 1570.8, rel=1e-4)
    rise_start, risen, lead, end = br.tester_times(start, stop)
    assert (rise_start, risen, lead) == pytest.approx(times[1:4])
    assert end == pytest.approx(times[4] + br.TESTER_TAIL)
    with pytest.raises(ValueError):
        br.tester_times(stop, start)


# ============================================================================
# Printed names
# ============================================================================
def blocks():
    kind = {
        "on_resistance_ohm": [600.0] * 17,
        "threshold_mv": [float(code) for code in range(16)],
        "static_threshold_mv": [2.0 * code for code in range(16)],
        "turn_off_delay_us": 11.0, "turn_on_delay_us": 1.1,
        "turn_off_slope_v_per_s": -230.0, "turn_on_slope_v_per_s": 19e3,
        "turn_off_delay_us_code": [11.0] * 16, "turn_on_delay_us_code": [1.1] * 16,
        "noise_uv": 440.0, "noise_decision_uv": 40.0, "noise_density_nv": 266.0,
        "trip_threshold_mv": [0.5 * code for code in range(16)], "trip_delay_us": [4.0 + 0.1 * code for code in range(16)],
    }
    return {"on_resistance_rails_v": list(br.RESISTANCE_RAILS), "forward": dict(kind),
            "clamp": dict(kind), "quiescent_rails_v": [1.2, 1.5, 1.8], "quiescent_ua": [0.76, 0.82, 0.87]}


def test_flat_names():
    lines = dict(br.flat(blocks()))
    assert lines["forward_on_resistance_ohm_1v50"] == 600.0
    assert lines["clamp_threshold_mv_15"] == 15.0
    assert lines["forward_static_threshold_mv_8"] == 16.0
    assert lines["clamp_turn_off_delay_us"] == 11.0
    assert lines["quiescent_ua_1v8"] == 0.87
    assert lines["forward_trip_threshold_mv_6"] == 3.0
    assert lines["clamp_trip_delay_us_10"] == pytest.approx(5.0)
    assert len(lines) == 2 * (17 + 6 * 16 + 7) + 3


def test_flat_rejects_missing_codes_and_values():
    short = blocks()
    short["clamp"]["threshold_mv"] = short["clamp"]["threshold_mv"][:15]
    with pytest.raises(ValueError):
        br.flat(short)
    short = blocks()
    short["forward"]["trip_delay_us"] = short["forward"]["trip_delay_us"][1:]
    with pytest.raises(ValueError):
        br.flat(short)
    missing = blocks()
    missing["forward"]["noise_uv"] = None
    with pytest.raises(ValueError):
        br.flat(missing)
    with pytest.raises(KeyError):
        br.flat({"forward": {}})


def test_decision_gain_from_output_over_input_density():
    frequency = np.array([1.0, 10.0, 100.0])
    density = np.array([2e-7, 1e-7, 1e-7])
    output = np.array([2e-5, 5e-6, 1e-6])
    assert br.decision_gain(frequency, output, density) == pytest.approx(100.0)
    assert br.decision_gain(frequency, density, output) == pytest.approx(0.01)
    with pytest.raises(ValueError):
        br.decision_gain(frequency, output[:2], density)
    with pytest.raises(ValueError):
        br.decision_gain(frequency, -output, density)
