# ----------------------------------------------------------------------------
# test_offset_bench.py    Core fixture readings, ramps, trim and offset figures
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import core_fixture as cf
from benches import offset_bench

RATE = cf.RATED_RATE


# ============================================================================
# Tester ramp
# ============================================================================
@pytest.mark.parametrize("kind, base, sign", [("forward", 1.5, 1.0), ("clamp", 0.0, -1.0)])
def test_ramp_lifts_the_terminal_then_falls_at_the_rate(kind, base, sign):
    points = cf.ramp_points(kind, 1.5, 30e-6, 20e-6, -5e-6)
    times, volts = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) > 0)
    forced = sign * (volts - base) / cf.TESTER_RESISTOR
    assert forced[0] == pytest.approx(-10e-6)
    assert forced[2:] == pytest.approx([30e-6, 30e-6, 20e-6, -5e-6])
    # 25 uA at the rated 0.157 uA/us, not twice or half as fast
    assert times[5] - times[4] == pytest.approx(25e-6 / RATE)
    assert (forced[4] - forced[5]) / (times[5] - times[4]) == pytest.approx(0.1571e-6 / 1e-6, rel=1e-3)
    assert cf.ramp_start(points) == times[4] and cf.ramp_end(points) == times[5]


def test_ramp_rejects_a_rising_or_garbled_current():
    with pytest.raises(ValueError):
        cf.ramp_points("forward", 1.5, 10e-6, 20e-6, -5e-6)
    with pytest.raises(ValueError):
        cf.ramp_points("forward", 1.5, 30e-6, -5e-6, -5e-6)
    with pytest.raises(ValueError):
        cf.ramp_points("forward", 1.5, 30e-6, 20e-6, None)
    with pytest.raises(ValueError):
        cf.ramp_points("clamp", 1.5, 30e-6, 20e-6, -5e-6, rate=-RATE)
    with pytest.raises(ValueError):
        cf.ramp_points("Forward", 1.5, 30e-6, 20e-6, -5e-6)


# ============================================================================
# Opening reading
# ============================================================================
def edge_run(value, slope, edge=200e-6, dip=0.0, pmos=True):
    """Sensed voltage on a straight line that passes value at the gate's
    half-way point, a gate edge of 20 ns there, and a rail dip of the given
    size in the last 30 ns before the gate moves."""
    time = np.unique(np.concatenate((np.linspace(0.0, 300e-6, 3001), edge + np.linspace(-60e-9, 60e-9, 121))))
    line = value + slope * (time - edge)
    kick = np.where((time > edge - 40e-9) & (time <= edge - 9.99e-9), dip, 0.0)
    closed = 1.0 - np.clip((time - edge + 10e-9) / 20e-9, 0.0, 1.0)
    gate = 1.5 * (1.0 - closed) if pmos else 1.5 * closed
    return time, line + kick, closed, gate


@pytest.mark.parametrize("value, slope", [(0.6e-3, -90.0), (-0.08e-3, 75.0), (14e-3, -90.0)])
def test_opening_reads_the_line_at_the_half_way_point(value, slope):
    time, sensed, closed, _ = edge_run(value, slope, dip=0.3e-3)
    reading = cf.opening(time, sensed, closed, 100e-6)
    assert reading.time == pytest.approx(200e-6, abs=1e-9)
    assert reading.value == pytest.approx(value, abs=2e-6)
    assert reading.slope == pytest.approx(slope, rel=1e-6)
    # the last closed sample sits in the dip; the line does not
    assert reading.last == pytest.approx(value + 0.3e-3 + slope * (reading.time - 200e-6) - slope * 10e-9, abs=5e-6)


def test_opening_takes_the_first_edge_after_the_start():
    time, sensed, closed, _ = edge_run(1e-3, -90.0)
    later = np.where(time > 250e-6, 1.0, closed)
    reading = cf.opening(time, sensed, later, 100e-6)
    assert reading.time == pytest.approx(200e-6, abs=1e-9)
    with pytest.raises(ValueError):
        cf.opening(time, sensed, closed, 210e-6)


def test_opening_needs_a_falling_edge_and_a_ramp_before_it():
    time, sensed, closed, _ = edge_run(1e-3, -90.0)
    with pytest.raises(ValueError):
        cf.opening(time, sensed, 1.0 - closed, 100e-6)
    with pytest.raises(ValueError):
        cf.opening(time, sensed, closed, 190e-6)
    with pytest.raises(ValueError):
        cf.opening(time, sensed[:-1], closed, 100e-6)
    with pytest.raises(ValueError):
        cf.opening(time, np.where(time > 150e-6, np.nan, sensed), closed, 100e-6)
    with pytest.raises(ValueError):
        cf.opening(None, sensed, closed, 100e-6)


def test_sensed_closed_and_pin_current_follow_the_core_type():
    time, _, closed, gate = edge_run(1e-3, -90.0)
    data = {"time": time, "v(vrect)": np.full_like(time, 1.5),
            "v(in_forward_a)": np.full_like(time, 1.5012), "v(gate_forward_a)": gate,
            "i(vpin_forward_a)": np.full_like(time, 2e-6),
            "v(in_clamp_b)": np.full_like(time, -0.0008), "v(gate_clamp_b)": 1.5 - gate,
            "i(vpin_clamp_b)": np.full_like(time, -3e-6)}
    assert cf.sensed(data, ("forward", "a")) == pytest.approx(1.2e-3)
    assert cf.sensed(data, ("clamp", "b")) == pytest.approx(-0.8e-3)
    assert cf.closed(data, ("forward", "a")) == pytest.approx(closed)
    assert cf.closed(data, ("clamp", "b")) == pytest.approx(closed)
    # forward conduction reads positive on both pins
    assert cf.pin_current(data, ("forward", "a"))[0] == pytest.approx(2e-6)
    assert cf.pin_current(data, ("clamp", "b"))[0] == pytest.approx(3e-6)
    with pytest.raises(KeyError):
        cf.sensed(data, ("clamp", "a"))
    with pytest.raises(ValueError):
        cf.pin_current(data, ("clamp", "c"))


# ============================================================================
# Trim decision
# ============================================================================
def pin_run(dip):
    """Forced current falling at the rated slope to zero at 200 us, where
    the switch opens, then a dip of the given size for 10 us."""
    time = np.linspace(0.0, 300e-6, 3001)
    current = np.where(time < 200e-6, RATE * (200e-6 - time), 0.0)
    current = np.where((time >= 200e-6) & (time < 210e-6), dip, current)
    return time, current


def test_reads_late_on_a_reverse_dip_only():
    assert cf.reads_late(*pin_run(-2e-6), 100e-6)
    assert not cf.reads_late(*pin_run(-0.3e-6), 100e-6)
    # a 20 ns spike of -50 uA does not pass the meter's 2 us average
    time = np.unique(np.concatenate((np.linspace(0.0, 300e-6, 3001), [250.00e-6, 250.01e-6, 250.02e-6])))
    spike = np.interp(time, *pin_run(0.0))
    spike[np.argmin(np.abs(time - 250.01e-6))] = -50e-6
    assert not cf.reads_late(time, spike, 100e-6)


def test_reads_late_ignores_a_dip_before_the_start_and_needs_data():
    time, current = pin_run(-2e-6)
    assert not cf.reads_late(time, current, 250e-6)
    with pytest.raises(ValueError):
        cf.reads_late(time, current[:10], 100e-6)
    with pytest.raises(ValueError):
        cf.reads_late(time, current, 400e-6)


# ============================================================================
# Delay
# ============================================================================
def test_delay_from_the_trip_point_to_the_opening():
    # forward: drop falls at 90 V/s, trip at +1.0 mV, opens at +0.6 mV
    assert cf.delay(0.6e-3, 1.0e-3, -90.0) == pytest.approx(4.444e-6, rel=1e-3)
    # clamp: drop rises at 75 V/s through its trip at -0.046 mV
    assert cf.delay(0.082e-3, -0.046e-3, 75.0) == pytest.approx(1.707e-6, rel=1e-3)
    # an opening before the trip point is a negative delay, not a positive one
    assert cf.delay(1.2e-3, 1.0e-3, -90.0) < 0
    for bad in ((0.6e-3, 1e-3, 0.0), (None, 1e-3, -90.0), (0.6e-3, "x", -90.0)):
        with pytest.raises(ValueError):
            cf.delay(*bad)


# ============================================================================
# Ramp placement
# ============================================================================
def reading(value, slope=-90.0):
    return cf.Opening(1.0, value, slope, value)


def test_prediction_from_nominal_then_from_readings():
    core = ("forward", "a")
    guess, spread = cf.predicted(core, 15, {})
    assert guess == pytest.approx(cf.NOMINAL_MID["forward"] + 7 * cf.NOMINAL_STEP["forward"])
    assert spread == cf.FIRST_SPREAD
    readings = {(core, 0): reading(-14e-3), (core, 8): reading(1e-3)}
    guess, spread = cf.predicted(core, 4, readings)
    assert guess == pytest.approx(-6.5e-3)
    assert spread == pytest.approx(cf.SPREAD + 4 * cf.SPREAD_CODE)
    guess, _ = cf.predicted(core, 10, readings)
    assert guess == pytest.approx(1e-3 + 2 * cf.NOMINAL_STEP["forward"])


def test_prediction_of_a_clamp_is_early_positive():
    core = ("clamp", "b")
    readings = {(core, 0): reading(10e-3, 75.0), (core, 15): reading(-10e-3, 75.0)}
    guess, _ = cf.predicted(core, 6, readings)
    assert guess == pytest.approx(-10e-3 + 20e-3 * 6 / 15)
    assert cf.resistance(core, readings) == pytest.approx(75.0 / RATE)
    assert cf.resistance(("clamp", "a"), readings) == cf.NOMINAL_OHM["clamp"]


def test_rated_window_spans_the_lead_and_the_spread():
    high, slow, low = cf.rated_window(6e-3, 2e-3, 600.0)
    assert slow == pytest.approx((6e-3 + 2e-3 + cf.LEAD) / 600.0)
    assert high == pytest.approx(slow + cf.CLOSE_ABOVE)
    assert low == pytest.approx((6e-3 - 2e-3) / 600.0 - cf.END_BELOW)
    # a late threshold still closes the switch on a forward current
    high, slow, low = cf.rated_window(-14e-3, 2e-3, 600.0)
    assert slow == cf.LEAST_CURRENT and low < -14e-3 / 600.0 < slow


def test_static_window_lead_moves_the_start_only():
    _, slow, low = cf.static_window(2e-3, 500.0)
    _, wide_slow, wide_low = cf.static_window(2e-3, 500.0, cf.STATIC_WIDE_LEAD)
    assert wide_slow - slow == pytest.approx((cf.STATIC_WIDE_LEAD - cf.STATIC_LEAD) / 500.0)
    assert wide_low == pytest.approx(low)


def test_static_window_closes_on_forward_current_at_a_late_trip_point():
    high, slow, low = cf.static_window(5e-3, 500.0)
    assert slow == pytest.approx((5e-3 + cf.STATIC_LEAD) / 500.0)
    assert low == pytest.approx((5e-3 - cf.STATIC_SPREAD) / 500.0) and high == pytest.approx(slow + cf.CLOSE_ABOVE)
    high, slow, low = cf.static_window(-14e-3, 600.0)
    assert high == pytest.approx(cf.LEAST_CURRENT + cf.CLOSE_ABOVE)
    assert low < -14e-3 / 600.0 < slow < 0 < high


# ============================================================================
# Trim procedure
# ============================================================================
class FakeSample:
    """Fixtures whose switches read late below a fixed code each."""

    def __init__(self, edges):
        self.cores = list(edges)
        self.edges = edges
        self.readings = {}
        self.steps = []

    def rated(self, codes, wide=()):
        self.steps.append(dict(codes))
        self.wide = list(wide)
        for core, code in codes.items():
            self.readings[(core, code)] = reading(1e-3 * (code - self.edges[core]))
        return {core: code < self.edges[core] for core, code in codes.items()}


def test_trim_ends_on_the_lowest_early_code_of_each():
    edges = {("forward", "a"): 9, ("forward", "b"): 3, ("clamp", "a"): 15, ("clamp", "b"): 0}
    sample = FakeSample(edges)
    calls = []
    found, history = cf.trim(sample, lambda: calls.append(len(sample.steps)))
    assert found == {("forward", "a"): 9, ("forward", "b"): 3, ("clamp", "a"): 15, ("clamp", "b"): 1}
    assert calls == [1] and sample.steps[0] == {core: 8 for core in edges}
    assert len(history) == 16


def test_trim_fails_without_a_reading_at_the_kept_code():
    sample = FakeSample({("forward", "a"): 5})
    original = sample.rated

    def forgetful(codes, wide=()):
        decisions = original(codes, wide)
        sample.readings.pop((("forward", "a"), 5), None)
        return decisions

    sample.rated = forgetful
    with pytest.raises(ValueError):
        cf.trim(sample)


def test_a_missing_reading_is_taken_once_more_on_a_wide_ramp():
    sample = FakeSample({("forward", "a"): 5, ("clamp", "b"): 11})
    original = sample.rated
    skipped = []

    def once(codes, wide=()):
        decisions = original(codes, wide)
        if not skipped:
            skipped.append(True)
            sample.readings.pop((("clamp", "b"), 15))
        return decisions

    sample.rated = once
    codes = {("forward", "a"): 15, ("clamp", "b"): 15}
    sample.rated(codes)
    cf.read(sample, codes)
    assert len(sample.steps) == 2 and sample.wide == [("clamp", "b")]
    assert (("clamp", "b"), 15) in sample.readings


# ============================================================================
# Deck
# ============================================================================
def test_deck_holds_each_fixture_and_only_the_missing_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate\n.ends\n")
    text = cf.deck([("forward", "a"), ("clamp", "b")], "header.spice", netlist, 1.5)
    assert "cells/forward_driver.spice" in text and "cells/clamp_core.spice" in text
    assert "cells/forward_core.spice" not in text
    assert "xbias    vdd 0 en ready bias_forward_a bias_unused_1 bias_unused_2 bias_clamp_b bias" in text
    for label in ("forward_a", "clamp_b"):
        assert text.count(f"vtrim_{label}") == 4 and f"cterm_{label}" in text
    assert "xcore_clamp_b   in_clamp_b pgnd_clamp_b" in text
    with pytest.raises(ValueError):
        cf.deck([("forward", "a"), ("forward", "a")], "header.spice", netlist, 1.5)
    with pytest.raises(ValueError):
        cf.deck([("driver", "a")], "header.spice", netlist, 1.5)


# ============================================================================
# Offset figures
# ============================================================================
CORES = offset_bench.CORES


def table(offsets, trimmed, statics, code=5, steps=None):
    """Readings from early-positive offsets at codes 0, 8 and 15, at the
    trimmed code and at the code below it, in each core's own sign, with the
    drop's slope."""
    readings = {}
    static = {}
    for core in CORES:
        sign = cf.early_sign(core[0])
        slope = -90.0 if core[0] == "forward" else 75.0
        for each, value in zip((0, 8, 15), offsets[core]):
            readings[(core, each)] = reading(sign * value, slope)
        step = 1.3e-3 if steps is None else steps[core]
        readings[(core, code - 1)] = reading(sign * (trimmed[core] - step), slope)
        readings[(core, code)] = reading(sign * trimmed[core], slope)
        static[core] = reading(sign * statics[core], slope)
    return readings, static


OFFSETS = {core: (-16e-3 + shift, 1e-3 + shift, 16e-3 + shift) for core, shift in zip(CORES, (0.0, 2e-3, -1e-3, 3e-3))}
STATICS = dict(zip(CORES, (1.2e-3, -1.5e-3, 2.7e-3, -0.3e-3)))


def test_offset_figures_of_known_readings():
    trimmed = dict(zip(CORES, (0.8e-3, -1.9e-3, 2.6e-3, -0.4e-3)))
    readings, statics = table(OFFSETS, trimmed, STATICS)
    result = offset_bench.figures({core: 5 for core in CORES}, readings, statics)
    assert result["offset_max_mv"] == pytest.approx(2.6)
    assert result["pre_mv_forward_b"] == pytest.approx(3.0)
    assert result["pre_mv_clamp_a"] == pytest.approx(0.0)
    assert result["range_mv_forward_a"] == pytest.approx(16.0)
    assert result["pre_ratio_clamp_b"] == pytest.approx(4.0 / 16.0)
    assert result["trimmed_mv_clamp_a"] == pytest.approx(2.6)
    assert result["static_mv_forward_b"] == pytest.approx(-1.5)
    assert result["static_mv_clamp_b"] == pytest.approx(-0.3)
    # forward a: trip 0.4 mV earlier than the opening, drop falling at 90 V/s
    assert result["delay_us_forward_a"] == pytest.approx(0.4e-3 / 90.0 * 1e6)
    # clamp b: opening 0.1 mV later than its trip, drop rising at 75 V/s
    assert result["delay_us_clamp_b"] == pytest.approx(0.1e-3 / 75.0 * 1e6)


@pytest.mark.parametrize("order", [(0.8e-3, -2.9e-3), (-2.9e-3, 0.8e-3)])
def test_offset_max_is_the_largest_magnitude_in_either_order(order):
    trimmed = dict(zip(CORES, (order[0], 0.1e-3, order[1], -0.2e-3)))
    readings, statics = table(OFFSETS, trimmed, STATICS)
    result = offset_bench.figures({core: 5 for core in CORES}, readings, statics)
    assert result["offset_max_mv"] == pytest.approx(2.9)


def test_offset_figures_reject_missing_readings_and_a_reversed_range():
    trimmed = {core: 0.0 for core in CORES}
    readings, statics = table(OFFSETS, trimmed, STATICS)
    found = {core: 5 for core in CORES}
    short = dict(readings)
    del short[(("clamp", "b"), 15)]
    with pytest.raises(ValueError):
        offset_bench.figures(found, short, statics)
    with pytest.raises(ValueError):
        offset_bench.figures({**found, ("forward", "a"): 6}, readings, statics)
    with pytest.raises(ValueError):
        offset_bench.figures(found, readings, {core: value for core, value in statics.items() if core[0] == "forward"})
    reversed_range = dict(OFFSETS)
    reversed_range[("clamp", "a")] = (16e-3, 1e-3, -16e-3)
    with pytest.raises(ValueError):
        offset_bench.figures(found, *table(reversed_range, trimmed, STATICS))
    garbled = dict(readings)
    garbled[(("forward", "b"), 8)] = reading(math.nan)
    with pytest.raises(ValueError):
        offset_bench.figures(found, garbled, statics)


def test_step_at_the_trimmed_code_is_early_positive():
    trimmed = dict(zip(CORES, (0.8e-3, -1.9e-3, 2.6e-3, -0.4e-3)))
    steps = dict(zip(CORES, (1.1e-3, 2.4e-3, 0.7e-3, 0.9e-3)))
    readings, statics = table(OFFSETS, trimmed, STATICS, steps=steps)
    result = offset_bench.figures({core: 5 for core in CORES}, readings, statics)
    assert result["step_mv_forward_a"] == pytest.approx(1.1)
    assert result["step_mv_forward_b"] == pytest.approx(2.4)
    assert result["step_mv_clamp_a"] == pytest.approx(0.7)
    assert result["step_mv_clamp_b"] == pytest.approx(0.9)


def test_step_needs_the_reading_of_the_next_later_code():
    trimmed = {core: 0.0 for core in CORES}
    readings, statics = table(OFFSETS, trimmed, STATICS)
    del readings[(("clamp", "a"), 4)]
    with pytest.raises(ValueError):
        offset_bench.figures({core: 5 for core in CORES}, readings, statics)


def test_later_code_is_the_one_below_a_kept_code():
    assert offset_bench.later(1) == 0
    assert offset_bench.later(15) == 14
    for code in (0, 16, None, 2.5):
        with pytest.raises(ValueError):
            offset_bench.later(code)
