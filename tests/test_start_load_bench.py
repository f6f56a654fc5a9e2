# ----------------------------------------------------------------------------
# test_start_load_bench.py    Held-rail run down to the sleep level
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import start_load_bench
from benches.typical_post import PERIOD

STEP  = 1e-6
NAMES = ("forward_a", "forward_b", "clamp_a", "clamp_b")


# ============================================================================
# Waveforms
# ============================================================================
def held_run(rise=4e-3, fall=15e-3, stop=15.2e-3, missing=None):
    """Rail up to 1.05 V, then down 10 V/s from 4 ms; ready high from rise
    to fall, every gate closing once a half cycle while ready is high.
    missing = (name, cycle) leaves one closing out."""
    time = np.arange(0, stop, STEP)
    rail = np.where(time < 4e-3, 1.05, 1.05 - 10.0 * (time - 4e-3))
    high = (time > rise) & (time < fall)
    data = {"time": time, "v(vrect)": rail, "i(vsense_a)": 50e-6 * np.sin(2 * np.pi * time / PERIOD),
            "v(xdut.ready)": np.where(high, rail, 0.0)}
    phase = (time / PERIOD) % 1.0
    cycle = np.floor(time / PERIOD)
    for name in NAMES:
        if name in ("forward_a", "clamp_b"):
            closed = (phase > 0.1) & (phase < 0.4)
        else:
            closed = (phase > 0.6) & (phase < 0.9)
        closed &= high
        if missing is not None and missing[0] == name:
            closed &= cycle != missing[1]
        data[f"v(xdut.gate_{name})"] = np.where(closed, 0.0, rail)
    return data


# ============================================================================
# Ramp
# ============================================================================
def test_ramp_passes_the_wake_then_falls_through_the_span():
    points, stop = start_load_bench.sleep_ramp(0.95)
    values = [float(value) for value in points.split()]
    levels = values[1::2]
    assert max(levels) == pytest.approx(1.00)
    assert levels[-1] == pytest.approx(0.70)
    assert stop == pytest.approx(34e-3)
    assert values[-2] == pytest.approx(stop)


# ============================================================================
# Down to the sleep level
# ============================================================================
def test_sleep_level_and_cycles_before_the_fall():
    result = start_load_bench.down_to_sleep(held_run())
    # ready falls at 15 ms on a rail of 1.05 - 10 x 11 ms
    assert result["sleep_v"] == pytest.approx(0.94, abs=1e-3)
    # cycles count from 5 ms to the last three-quarter point before 15 ms, 13.5 ms
    assert result["cycles"] == 4
    assert result["edges_min"] == 2 and result["edges_max"] == 2
    assert result["ok"]


def test_a_missed_closing_before_the_fall_fails():
    result = start_load_bench.down_to_sleep(held_run(missing=("clamp_a", 5)))
    assert result["edges_min"] < 2
    assert not result["ok"]


def test_cycles_after_the_fall_are_left_out():
    # the gate of forward_b misses cycle 7 (14 to 16 ms), after the fall
    result = start_load_bench.down_to_sleep(held_run(fall=13.2e-3, stop=17e-3, missing=("forward_b", 7)))
    assert result["ok"]
    assert result["sleep_v"] == pytest.approx(0.958, abs=1e-3)


def test_ready_that_never_rises_or_falls_fails():
    with pytest.raises(ValueError):
        start_load_bench.down_to_sleep(held_run(rise=20e-3))
    with pytest.raises(ValueError):
        start_load_bench.down_to_sleep(held_run(fall=20e-3))


def test_garbled_run_fails():
    data = held_run()
    data["v(xdut.ready)"][100] = np.nan
    with pytest.raises(ValueError):
        start_load_bench.down_to_sleep(data)
    data = held_run()
    del data["v(vrect)"]
    with pytest.raises(ValueError):
        start_load_bench.down_to_sleep(data)
