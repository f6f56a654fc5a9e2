# ----------------------------------------------------------------------------
# test_offset_bench.py    Tester ramp, threshold readings and offset figures
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import core_trim_bench, offset_bench, tester
from benches.trim_bench import CORES


# ============================================================================
# Tester ramp
# ============================================================================
@pytest.mark.parametrize("rail, sign", [(1.5, 1.0), (0.0, -1.0)])
def test_ramp_rises_past_the_rail_then_falls_through_it(rail, sign):
    points = tester.ramp_points(rail, sign)
    times, volts = np.array(points[0::2]), np.array(points[1::2])
    assert np.all(np.diff(times) >= 0)
    beyond = sign * (volts - rail)
    assert beyond[0] == pytest.approx(-0.1) and beyond.max() == pytest.approx(0.2)
    assert beyond[-1] == pytest.approx(-0.6)
    # 20 mV/us rise, then 0.8 V over 200 us through 10 kohm: 0.4 uA/us
    assert (volts[2] - volts[1]) / (times[2] - times[1]) == pytest.approx(sign * 20e3)
    slope = abs(volts[4] - volts[3]) / (times[4] - times[3]) / tester.RESISTOR
    assert slope == pytest.approx(0.4e-6 / 1e-6)


# ============================================================================
# Core fixture readings
# ============================================================================
def fixture_run(threshold, dip):
    """Forced current falling through zero at 0.4 uA/us after the lead, a
    600 ohm switch that opens where its drop reaches the threshold, and a
    reverse dip of the given size after the opening."""
    time = np.linspace(0, tester.RUN_TIME, 32001)
    current = 20e-6 - 0.4 * np.clip(time - tester.RAMP_LEAD, 0, None)
    drop = 600 * current
    opens = time[np.argmax(drop < threshold)]
    gate = 1.5 * np.clip((time - opens) / 20e-9, 0, 1)
    pin = np.where(time < opens, current, 0.0)
    pin = np.where((time > opens) & (time < opens + 10e-6), dip, pin)
    return {"time": time, "v(in)": 1.5 + drop, "v(vrect)": np.full_like(time, 1.5),
            "v(gate)": gate, "i(vsense_r)": pin}


@pytest.mark.parametrize("threshold", [1.2e-3, -2.4e-3])
def test_core_threshold_is_the_drop_at_the_opening(threshold):
    assert core_trim_bench.threshold(fixture_run(threshold, 0.0)) == pytest.approx(threshold, abs=2e-5)


def test_core_reads_late_on_a_reverse_dip_only():
    assert core_trim_bench.reads_late(fixture_run(-2.4e-3, -3e-6))
    assert not core_trim_bench.reads_late(fixture_run(1.2e-3, -0.3e-6))


def test_core_reading_needs_an_opening():
    run = fixture_run(1.2e-3, 0.0)
    run["v(gate)"] = np.zeros_like(run["time"])
    with pytest.raises(ValueError):
        core_trim_bench.threshold(run)


# ============================================================================
# Offset figures
# ============================================================================
def readings(offsets, trimmed, first=True):
    """Readings from early-positive offsets at codes 0, 8 and 15, with a
    forward switch's threshold of the same sign and a clamp's opposite."""
    table = {}
    for core in CORES:
        sign = offset_bench.early_sign(core)
        for code, value in zip((0, 8, 15), offsets[core]):
            table[(core, code)] = (sign * value, first, "source")
        table[(core, 5)] = (trimmed[core], first, "source")
    return table


OFFSETS = {core: (-16e-3 + shift, 1e-3 + shift, 16e-3 + shift)
           for core, shift in zip(CORES, (0.0, 2e-3, -1e-3, 3e-3))}


def test_offset_figures_of_known_readings():
    trimmed = dict(zip(CORES, (0.8e-3, -1.9e-3, 2.6e-3, -0.4e-3)))
    result = offset_bench.figures({core: 5 for core in CORES}, readings(OFFSETS, trimmed))
    assert result["offset_max_mv"] == pytest.approx(2.6)
    assert result["pre_mv_forward_b"] == pytest.approx(3.0)
    assert result["pre_mv_clamp_a"] == pytest.approx(0.0)
    assert result["range_mv_forward_a"] == pytest.approx(16.0)
    assert result["pre_ratio_clamp_b"] == pytest.approx(4.0 / 16.0)


def test_offset_figures_reject_a_partner_first_reading_and_a_reversed_range():
    trimmed = {core: 0.0 for core in CORES}
    with pytest.raises(ValueError):
        offset_bench.figures({core: 5 for core in CORES}, readings(OFFSETS, trimmed, first=False))
    reversed_range = dict(OFFSETS)
    reversed_range[("clamp", "a")] = (16e-3, 1e-3, -16e-3)
    with pytest.raises(ValueError):
        offset_bench.figures({core: 5 for core in CORES}, readings(reversed_range, trimmed))
