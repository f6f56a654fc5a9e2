# ----------------------------------------------------------------------------
# test_rectifier_model.py    Known answers of the loss model and its trim
# ----------------------------------------------------------------------------
import math

import pytest

from model import rectifier_model as rm
from model import trim

LSB = 2e-3


def comparator(offset=0.0, off_delay=0.0, on_delay=0.0):
    # linear code to threshold, code 8 at offset, earlier with the code
    return rm.Comparator(tuple(offset + LSB * (code - 8) for code in range(16)), off_delay, on_delay)


def parameters(resistance=600.0, quiescent=0.0, comparators=None, clamp=None):
    return rm.Parameters(
        rails=(1.0, 2.0),
        forward_ohm=(resistance, resistance),
        clamp_ohm=(clamp if clamp is not None else resistance,) * 2,
        quiescent_rails=(1.0, 2.0),
        quiescent_a=(quiescent, quiescent),
        comparators=comparators or {core: comparator() for core in rm.CORES},
    )


CODES = {core: 8 for core in rm.CORES}


# ============================================================================
# Trip point and delay per code
# ============================================================================
def test_opening_current_takes_each_codes_own_delay():
    source = rm.Source()
    delays = tuple(1e-6 * code for code in range(16))
    part = rm.Comparator((1.2e-3,) * 16, delays, 0.0)
    # 1.2 mV over 600 ohm is 2 uA, less 0.157 uA/us for 3 us or for 15 us
    assert rm.opening_current(part, 3, 600.0, source) == pytest.approx(2e-6 - source.zero_slope * 3e-6, rel=1e-9)
    assert rm.opening_current(part, 15, 600.0, source) == pytest.approx(2e-6 - source.zero_slope * 15e-6, rel=1e-9)
    assert rm.opening_current(part, 15, 600.0, source) < 0 < rm.opening_current(part, 3, 600.0, source)


def test_one_delay_serves_every_code():
    part = rm.Comparator((0.0,) * 16, 5e-6, 0.0)
    assert part.delay(0) == part.delay(15) == 5e-6


def test_delays_must_match_the_codes():
    with pytest.raises(ValueError):
        rm.Comparator((0.0,) * 16, (1e-6,) * 15, 0.0).delay(3)
    with pytest.raises(ValueError):
        rm.Comparator((0.0,) * 16, (1e-6,) * 16, 0.0).delay(16)


# ============================================================================
# Source and half cycle
# ============================================================================
def test_charges_of_the_rated_source():
    source = rm.Source()
    assert rm.source_charge(source) == pytest.approx(31.83e-9, rel=1e-3)
    assert rm.swing_charge(source, 1.48) == pytest.approx(5.92e-9, rel=1e-9)


def test_mean_square_current_of_the_rated_point():
    source = rm.Source()
    start = rm.conduction_start(source, 1.48)
    assert start == pytest.approx(math.acos(1 - 2 * 2e-9 * 1.48 * source.omega / 50e-6))
    assert rm.mean_square_current(source, start) == pytest.approx(0.436 * 50e-6 ** 2, rel=5e-3)
    # no swing: a full rectified sine
    assert rm.mean_square_current(source, 0.0) == pytest.approx(0.5 * 50e-6 ** 2)


def test_source_that_cannot_swing_fails():
    with pytest.raises(ValueError):
        rm.conduction_start(rm.Source(peak=1e-6), 1.5)


def test_resistor_charge_of_a_long_conduction():
    # rail near zero: no swing, Vrect over Rp for the whole half cycle
    source = rm.Source()
    rail = 1e-6
    assert rm.resistor_charge(source, rail, 0.0) == pytest.approx(rail * math.pi / (source.omega * 1e6))


# ============================================================================
# Turn-off and turn-on
# ============================================================================
@pytest.mark.parametrize("threshold, expected", [(+3e-3, +5e-6), (-3e-3, -5e-6)])
def test_opening_current_follows_the_threshold_sign(threshold, expected):
    source = rm.Source()
    part = rm.Comparator((threshold,), 0.0, 0.0)
    assert rm.opening_current(part, 0, 600.0, source) == pytest.approx(expected)
    late = rm.Comparator((threshold,), 2e-6, 0.0)
    assert rm.opening_current(late, 0, 600.0, source) == pytest.approx(expected - 2e-6 * source.zero_slope)


def test_tail_charge_is_the_triangle_under_the_zero():
    source = rm.Source()
    current = 5.7e-6
    duration = current / source.zero_slope
    assert rm.tail_charge(current, source) == pytest.approx(0.5 * current * duration)
    assert rm.tail_charge(-current, source) == rm.tail_charge(current, source)


def test_overshoot_from_delay_and_threshold():
    part = rm.Comparator((5e-3, -50e-3), 0.0, 2e-6)
    assert rm.overshoot(part, 0, 20e3) == pytest.approx(45e-3)
    assert rm.overshoot(part, 1, 20e3) == 0.0


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        comparator().threshold(16)


@pytest.mark.parametrize("early", [("forward", "a"), ("clamp", "b")])
def test_first_switch_of_a_pair_to_open_sets_the_opening(early):
    comparators = {core: comparator(offset=-4e-3) for core in rm.CORES}
    comparators[early] = comparator(offset=+4e-3)
    model = parameters(comparators=comparators)
    half = rm.half_cycle(model, CODES, rm.Source(), 1.5, rm.PAIRS[0])
    assert half["opening_a"] == pytest.approx(4e-3 / 600.0)
    assert half["reverse_c"] == 0.0
    other = rm.half_cycle(model, CODES, rm.Source(), 1.5, rm.PAIRS[1])
    assert other["opening_a"] == pytest.approx(-4e-3 / 600.0)
    assert other["reverse_c"] > 0.0


# ============================================================================
# Operating points
# ============================================================================
def ideal():
    comparators = {core: rm.Comparator((0.0,) * 16, 0.0, 0.0) for core in rm.CORES}
    return parameters(resistance=1e-6, comparators=comparators)


def test_lossless_bridge_is_fully_efficient():
    point = rm.held_rail(ideal(), CODES, rm.Source(), 1.5)
    assert point["efficiency_pct"] == pytest.approx(100.0)
    assert point["reverse_pct"] == 0.0


def test_conduction_loss_scales_with_resistance():
    low = rm.held_rail(parameters(resistance=300.0), CODES, rm.Source(), 1.5)
    high = rm.held_rail(parameters(resistance=600.0), CODES, rm.Source(), 1.5)
    assert high["conduction_w"] == pytest.approx(2.0 * low["conduction_w"])
    assert high["efficiency_pct"] < low["efficiency_pct"]


def test_control_loss_is_rail_times_current():
    point = rm.held_rail(parameters(quiescent=1e-6), CODES, rm.Source(), 1.5)
    assert point["control_w"] == pytest.approx(1.5e-6)


def test_rail_under_a_resistive_load_matches_the_charge_balance():
    # no piezo resistance and no losses: V / R = 4 f (Ip / w - Cp V)
    source = rm.Source(resistance=math.inf)
    load = 60e3
    point = rm.resistive_load(ideal(), CODES, source, load)
    expected = 4 * source.frequency * source.peak / source.omega / (1 / load + 4 * source.frequency * source.capacitance)
    assert point["rail_v"] == pytest.approx(expected, rel=1e-6)
    assert point["efficiency_pct"] == pytest.approx(100.0)


def test_late_openings_lower_the_rail():
    late = {core: comparator(offset=-6e-3) for core in rm.CORES}
    trimmed = rm.resistive_load(parameters(), CODES, rm.Source(), 60e3)
    held = rm.resistive_load(parameters(comparators=late), CODES, rm.Source(), 60e3)
    assert held["rail_v"] < trimmed["rail_v"]
    assert held["reverse_pct"] > 0.0


def test_table_must_increase_in_rail():
    model = rm.Parameters((2.0, 1.0), (600.0, 600.0), (600.0, 600.0), (1.0, 2.0), (0.0, 0.0), {})
    with pytest.raises(ValueError):
        model.on_resistance("forward", 1.5)


# ============================================================================
# Trim on the model's signs
# ============================================================================
def test_metered_reverse_of_long_and_short_ramps():
    source = rm.Source()
    long_ramp = -3e-6
    assert trim.metered_reverse(long_ramp, source) == pytest.approx(3e-6 - source.zero_slope * 1e-6)
    short = -0.2e-6
    duration = 0.2e-6 / source.zero_slope
    assert trim.metered_reverse(short, source) == pytest.approx(0.2e-6 * duration / 4e-6)
    assert trim.metered_reverse(1e-6, source) == 0.0


@pytest.mark.parametrize("offset, expected", [(0.0, 8), (-5e-3, 11), (+5e-3, 6)])
def test_trim_lands_where_the_reverse_current_is_no_longer_read(offset, expected):
    comparators = {core: comparator(offset=offset) for core in rm.CORES}
    model = parameters(comparators=comparators)
    codes, history = trim.trim(model, rm.Source(), 1.5)
    assert len(history) == 16
    for core in rm.CORES:
        assert codes[core] == expected


def test_forward_pass_comes_first_with_clamps_at_zero():
    _, history = trim.trim(parameters(), rm.Source(), 1.5)
    kinds = [core[0] for core, _, _ in history]
    assert kinds == ["forward"] * 8 + ["clamp"] * 8


def test_misses_list_threshold_and_reverse():
    thresholds = {core: tuple(LSB * (code - 8) for code in range(16)) for core in rm.CORES}
    codes = dict(CODES)
    codes[("clamp", "a")] = 10
    assert [core for core, _, _ in trim.misses(codes, thresholds, 0.5)] == [("clamp", "a")]
    assert len(trim.misses(CODES, thresholds, 2.5)) == 4
    assert trim.misses(CODES, thresholds, 0.5) == []
