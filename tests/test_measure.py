# ----------------------------------------------------------------------------
# test_measure.py    Known-answer tests of the bench measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import measure

PERIOD = 2e-3
OMEGA  = 2 * math.pi / PERIOD
IP     = 50e-6


def grid(stop, count, seed, breakpoints=()):
    # Random spacing stands in for the simulator's time steps.
    rng = np.random.default_rng(seed)
    points = np.concatenate(([0.0, stop], rng.uniform(0.0, stop, count), breakpoints))
    return np.unique(points)


def pulses(t, edges_at, rise=2e-6, high=1.8):
    """Gate waveform, high between each (on, off) pair of times."""
    v = np.zeros_like(t)
    for on, off in edges_at:
        v += high * np.clip((t - on) / rise, 0, 1) * np.clip((off + rise - t) / rise, 0, 1)
    return v


# ============================================================================
# wrdata files
# ============================================================================
WRDATA = """ time            v(vrect)        i(vsense)
 0.00000000e+00  1.50000000e+00 -1.00000000e-06
 1.00000000e-06  1.50100000e+00  2.50000000e-05
 3.00000000e-06  1.50200000e+00  5.00000000e-05
"""


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(WRDATA)
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(vrect)", "i(vsense)"]
    assert data["time"] == pytest.approx([0.0, 1e-6, 3e-6])
    assert data["i(vsense)"] == pytest.approx([-1e-6, 25e-6, 50e-6])


@pytest.mark.parametrize("text", [
    WRDATA.replace("1.50100000e+00", "1.501OOOOOe+00"),
    WRDATA.replace(" 2.50000000e-05", ""),
    WRDATA.split("\n", 1)[1],
    WRDATA.splitlines()[0] + "\n",
    WRDATA.replace("5.00000000e-05", "nan"),
    WRDATA + WRDATA,
    "",
])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(None)


# ============================================================================
# Windows
# ============================================================================
def test_whole_cycles():
    windows = measure.whole_cycles(4e-3, 1e-3, 3)
    assert len(windows) == 3
    assert windows[0] == pytest.approx((1e-3, 2e-3))
    assert windows[1] == pytest.approx((2e-3, 3e-3))
    assert windows[2][1] == 4e-3
    assert measure.whole_cycles(4e-3, 2e-3, 2)[0] == pytest.approx((0.0, 2e-3))


@pytest.mark.parametrize("t_end, period, count", [
    (4e-3, 1e-3, 0), (4e-3, 1e-3, 5), (4e-3, -1e-3, 2), (4e-3, 0.0, 2),
    (4e-3, 1e-3, 1.5), (float("nan"), 1e-3, 1), (None, 1e-3, 1),
])
def test_whole_cycles_rejects(t_end, period, count):
    with pytest.raises(ValueError):
        measure.whole_cycles(t_end, period, count)


@pytest.mark.parametrize("kind, side, expected", [
    ("forward", "a", (1.5e-3, 2.5e-3)),
    ("clamp",   "b", (1.5e-3, 2.5e-3)),
    ("forward", "b", (2.5e-3, 3.5e-3)),
    ("clamp",   "a", (2.5e-3, 3.5e-3)),
])
def test_trim_window(kind, side, expected):
    assert measure.trim_window(kind, side, 1e-3, PERIOD) == pytest.approx(expected)


@pytest.mark.parametrize("kind, side, period", [
    ("Forward", "a", PERIOD), ("clamp", "c", PERIOD), ("forward", "a", 0.0),
    (None, "a", PERIOD),
])
def test_trim_window_rejects(kind, side, period):
    with pytest.raises(ValueError):
        measure.trim_window(kind, side, 0.0, period)


# ============================================================================
# Rail settling
# ============================================================================
def test_rail_drift_of_rippled_ramp():
    # 3 mV a cycle under a 10 mV ripple at the cycle's own frequency
    t = grid(5 * PERIOD, 4000, 11)
    rail = 1.4 + 1.5 * t + 0.01 * np.sin(OMEGA * t)
    assert measure.rail_drift(t, rail, 4 * PERIOD, PERIOD) == pytest.approx(3e-3, rel=1e-3)
    assert measure.rail_drift(t, 1.5 - 1.5 * t, 4 * PERIOD, PERIOD) == pytest.approx(-3e-3, rel=1e-3)


@pytest.mark.parametrize("t_end, period", [(0.5 * PERIOD, PERIOD), (6 * PERIOD, PERIOD), (4 * PERIOD, 0.0), (None, PERIOD)])
def test_rail_drift_rejects(t_end, period):
    t = grid(5 * PERIOD, 100, 12)
    with pytest.raises(ValueError):
        measure.rail_drift(t, np.ones_like(t), t_end, period)


def test_secant_finds_root_of_line_from_either_side():
    line = lambda x: -0.07 * (x - 1.46)
    assert measure.secant(1.5, line(1.5), 1.3, line(1.3)) == pytest.approx(1.46)
    assert measure.secant(1.3, line(1.3), 1.5, line(1.5)) == pytest.approx(1.46)
    assert measure.secant(1.2, line(1.2), 1.4, line(1.4)) == pytest.approx(1.46)


def test_secant_rejects_flat_and_missing():
    with pytest.raises(ValueError):
        measure.secant(1.3, 1e-3, 1.5, 1e-3)
    with pytest.raises(ValueError):
        measure.secant(1.3, None, 1.5, 1e-3)


# ============================================================================
# Energy and efficiency
# ============================================================================
def test_energy_of_sines():
    t = grid(4e-3, 40000, seed=1)
    v = 2.0 * np.sin(OMEGA * t)
    i = IP * np.sin(OMEGA * t)
    assert measure.energy(t, v, i, 0.3e-3, 2.3e-3) == pytest.approx(2.0 * IP * PERIOD / 2, rel=1e-6)
    assert measure.energy(t, v, i, 0.0, PERIOD / 2) == pytest.approx(2.0 * IP * PERIOD / 4, rel=1e-6)

    rail = np.full_like(t, 1.5)
    assert measure.energy(t, rail, i, 0.0, PERIOD / 2) == pytest.approx(1.5 * IP * PERIOD / math.pi, rel=1e-6)


def test_efficiency_of_resistor_and_ramped_rail():
    resistance = 72e3
    load       = 60e3
    c_rail     = 470e-9
    v_start    = 1.4
    slope      = 50.0
    t0, t1     = 0.5e-3, 2.5e-3

    t = grid(4e-3, 40000, seed=2)
    i = IP * np.sin(OMEGA * t)
    v_ina = 0.75 + 0.5 * resistance * i
    v_inb = 0.75 - 0.5 * resistance * i
    v_rect = v_start + slope * t
    i_load = v_rect / load

    energy_in = resistance * IP ** 2 / 2 * (t1 - t0)
    rail_0, rail_1 = v_start + slope * t0, v_start + slope * t1
    energy_load = (rail_1 ** 3 - rail_0 ** 3) / (3 * slope * load)
    energy_stored = 0.5 * c_rail * (rail_1 ** 2 - rail_0 ** 2)
    expected = 100 * (energy_load + energy_stored) / energy_in
    assert 60 < expected < 100

    result = measure.efficiency_pct(t, v_ina, v_inb, i, -i, v_rect, i_load, c_rail, t0, t1)
    assert result == pytest.approx(expected, rel=1e-5)


def test_efficiency_rejects_no_input_energy():
    t = grid(4e-3, 1000, seed=3)
    zero = np.zeros_like(t)
    rail = np.full_like(t, 1.5)
    with pytest.raises(ValueError):
        measure.efficiency_pct(t, zero, zero, zero, zero, rail, rail / 60e3, 470e-9, 0.0, 2e-3)


# ============================================================================
# Conduction
# ============================================================================
DIP_A = 3e-6
DIP_S = 200e-6
DIP_AT = 1.3e-3


def rail_current(t):
    phase = np.mod(t, PERIOD)
    forward = np.where(phase < PERIOD / 2, IP * np.sin(OMEGA * phase), 0.0)
    inside = (phase >= DIP_AT) & (phase <= DIP_AT + DIP_S)
    dip = np.where(inside, -DIP_A * np.sin(math.pi * (phase - DIP_AT) / DIP_S), 0.0)
    return forward + dip


def test_charges_of_sine_with_reverse_dip():
    breakpoints = [PERIOD, 1.5 * PERIOD, PERIOD + DIP_AT, PERIOD + DIP_AT + DIP_S]
    t = grid(2 * PERIOD, 40000, seed=4, breakpoints=breakpoints)
    i = rail_current(t)

    forward, reverse = measure.charges(t, i, PERIOD, 2 * PERIOD)
    assert forward == pytest.approx(IP * PERIOD / math.pi, rel=1e-3)
    assert reverse == pytest.approx(2 * DIP_A * DIP_S / math.pi, rel=1e-3)

    expected_pct = 100 * (2 * DIP_A * DIP_S) / (IP * PERIOD)
    assert measure.reverse_pct(t, i, PERIOD, 2 * PERIOD) == pytest.approx(expected_pct, rel=1e-3)


def test_charges_split_at_zero_crossing():
    # The crossings fall between samples, which plain clipping would miss.
    forward, reverse = measure.charges([0.0, 1.0, 2.0], [1.0, -1.0, 1.0], 0.0, 2.0)
    assert forward == pytest.approx(0.5)
    assert reverse == pytest.approx(0.5)
    forward, reverse = measure.charges([0.0, 1.0, 2.0], [-1.0, 3.0, 3.0], 0.0, 2.0)
    assert forward == pytest.approx(3.0 + 1.5 * 0.75)
    assert reverse == pytest.approx(0.125)


def test_reverse_pct_rejects_no_forward_charge():
    with pytest.raises(ValueError):
        measure.reverse_pct([0.0, 1.0, 2.0], [-1.0, -1.0, 0.0], 0.0, 2.0)


# ============================================================================
# Reverse charge by conduction path
# ============================================================================
LEAK_A  = 0.3e-6
PULSE_A = 2e-6
PULSE_S = 40e-6


def bridge_currents(t):
    """Forward a conducts in the first half cycle and forward b in the
    second. Forward a leaks LEAK_A back from the rail for the middle
    0.4 period of forward b's conduction, and clamp b carries a backward
    pulse after its half cycle."""
    phase = np.mod(t, PERIOD)
    first = phase < PERIOD / 2
    half = IP * np.abs(np.sin(OMEGA * phase))
    leak = (phase >= 0.55 * PERIOD) & (phase < 0.95 * PERIOD)
    forward_a = np.where(first, half, np.where(leak, -LEAK_A, 0.0))
    forward_b = np.where(first, 0.0, half)
    clamp_b = np.where(first, -half, 0.0)
    pulse = (phase >= PERIOD / 2) & (phase < PERIOD / 2 + PULSE_S)
    clamp_b = np.where(pulse, PULSE_A, clamp_b)
    return forward_a, forward_b, clamp_b


def bridge_grid():
    marks = [PERIOD, 1.5 * PERIOD, 1.5 * PERIOD + PULSE_S, 1.55 * PERIOD, 1.95 * PERIOD]
    return grid(2 * PERIOD, 40000, seed=6, breakpoints=marks)


def test_leak_under_the_other_forward_current_is_counted():
    t = bridge_grid()
    forward_a, forward_b, clamp_b = bridge_currents(t)
    rail = forward_a + forward_b
    # the pin nets the leak against forward b and never goes negative
    assert measure.charges(t, rail, PERIOD, 2 * PERIOD)[1] == 0.0
    paths = {"forward_a": [(1, [forward_a])], "forward_b": [(1, [forward_b])]}
    total, split = measure.reverse_split_pct(t, rail, paths, PERIOD, 2 * PERIOD)
    forward = 2 * IP * PERIOD / math.pi - LEAK_A * 0.4 * PERIOD
    assert split["forward_a"] == pytest.approx(100 * LEAK_A * 0.4 * PERIOD / forward, rel=1e-3)
    assert split["forward_b"] == 0.0
    assert total == pytest.approx(split["forward_a"])


def test_backward_pulse_of_a_clamp_gives_its_charge():
    # a clamp's forward current leaves the device into the terminal, so its
    # own half cycle counts nothing and the pulse into it counts in full
    t = bridge_grid()
    _, _, clamp_b = bridge_currents(t)
    charge = measure.backward_charge(t, -1, [clamp_b], PERIOD, 2 * PERIOD)
    assert charge == pytest.approx(PULSE_A * PULSE_S, rel=1e-3)
    assert measure.backward_charge(t, 1, [clamp_b], PERIOD, 2 * PERIOD) == pytest.approx(IP * PERIOD / math.pi, rel=1e-3)


def test_fingers_of_one_switch_are_summed_before_the_sign():
    # one finger 3 uA forward and the other 1 uA back: the switch conducts 2 uA
    t = np.linspace(0.0, 1e-3, 101)
    charge = measure.backward_charge(t, 1, [np.full_like(t, 3e-6), np.full_like(t, -1e-6)], 0.0, 1e-3)
    assert charge == 0.0
    charge = measure.backward_charge(t, 1, [np.full_like(t, 1e-6), np.full_like(t, -3e-6)], 0.0, 1e-3)
    assert charge == pytest.approx(2e-9)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_split_sums_unequal_paths_in_either_order(order):
    t = np.linspace(0.0, 1e-3, 101)
    rail = np.full_like(t, 10e-6)
    values = {"small": [(1, [np.full_like(t, -0.1e-6)])], "large": [(-1, [np.full_like(t, 0.4e-6)])]}
    total, split = measure.reverse_split_pct(t, rail, {name: values[name] for name in order}, 0.0, 1e-3)
    assert split["small"] == pytest.approx(1.0)
    assert split["large"] == pytest.approx(4.0)
    assert total == pytest.approx(5.0)


@pytest.mark.parametrize("case", ["no paths", "empty path", "no finger", "sign 2", "sign bool",
                                  "missing current", "short current", "nan current", "no forward"])
def test_reverse_split_rejects_bad_input(case):
    t = np.linspace(0.0, 1e-3, 101)
    rail = np.full_like(t, 10e-6)
    current = np.full_like(t, -1e-7)
    paths = {
        "no paths": {},
        "empty path": {"forward_a": []},
        "no finger": {"forward_a": [(1, [])]},
        "sign 2": {"forward_a": [(2, [current])]},
        "sign bool": {"forward_a": [(True, [current])]},
        "missing current": {"forward_a": [(1, [None])]},
        "short current": {"forward_a": [(1, [current[:-1]])]},
        "nan current": {"forward_a": [(1, [np.where(t > 5e-4, np.nan, current)])]},
        "no forward": {"forward_a": [(1, [current])]},
    }[case]
    if case == "no forward":
        rail = -rail
    with pytest.raises(ValueError):
        measure.reverse_split_pct(t, rail, paths, 0.0, 1e-3)


# ============================================================================
# Trim decision
# ============================================================================
def notch(t, center, depth, width=10e-6):
    return -depth * np.clip(1 - np.abs(t - center) / width, 0, None)


def late_case_grid():
    return grid(2 * PERIOD, 20000, seed=5, breakpoints=[PERIOD / 2, PERIOD, 1.5 * PERIOD])


def test_reads_late_dip_inside_window():
    t = late_case_grid()
    i = IP * np.abs(np.sin(OMEGA * t)) + notch(t, PERIOD / 2, 2e-6)
    t0, t1 = measure.trim_window("forward", "a", 0.0, PERIOD)
    assert measure.reads_late(t, i, t0, t1) is True


def test_reads_late_floor_reads_early():
    t = late_case_grid()
    i = IP * np.abs(np.sin(OMEGA * t)) - 0.3e-6
    t0, t1 = measure.trim_window("forward", "a", 0.0, PERIOD)
    assert measure.reads_late(t, i, t0, t1) is False
    assert measure.reads_late(t, i, t0, t1, limit=-0.2e-6) is True


def test_reads_late_ignores_other_half_cycle():
    t = late_case_grid()
    i = IP * np.abs(np.sin(OMEGA * t)) + notch(t, PERIOD, 2e-6)
    own = measure.trim_window("forward", "a", 0.0, PERIOD)
    other = measure.trim_window("forward", "b", 0.0, PERIOD)
    assert measure.reads_late(t, i, *own) is False
    assert measure.reads_late(t, i, *other) is True


def test_reads_late_needs_two_samples():
    t = [0.0, 1e-3, 2e-3]
    i = [0.0, -5e-6, 0.0]
    with pytest.raises(ValueError):
        measure.reads_late(t, i, 0.2e-3, 0.8e-3)
    assert measure.reads_late(t, i, 0.0, 1e-3) is True


# ============================================================================
# Gate edges and thresholds
# ============================================================================
def gate_grid():
    return grid(2 * PERIOD, 20000, seed=6)


def test_edges_per_cycle_two_and_four():
    t = gate_grid()
    windows = measure.whole_cycles(2 * PERIOD, PERIOD, 2)
    clean = pulses(t, [(0.6e-3, 1.2e-3), (2.6e-3, 3.2e-3)])
    glitch = pulses(t, [(0.6e-3, 1.2e-3), (1.5e-3, 1.6e-3),
                        (2.6e-3, 3.2e-3), (3.5e-3, 3.6e-3)])
    assert measure.edges_per_cycle(t, clean, 0.9, windows) == [2, 2]
    assert measure.edges_per_cycle(t, glitch, 0.9, windows) == [4, 4]
    assert measure.edges(t, glitch, 0.9, 0.5e-3, 0.9e-3) == 1


def test_edges_touch_is_not_an_edge():
    assert measure.edges([0.0, 1.0, 2.0], [0.0, 0.9, 0.0], 0.9, 0.0, 2.0) == 0
    assert measure.edges([0.0, 1.0, 2.0], [0.0, 0.9, 1.8], 0.9, 0.0, 2.0) == 1


def test_edges_per_cycle_rejects_bad_windows():
    t = gate_grid()
    with pytest.raises(ValueError):
        measure.edges_per_cycle(t, np.zeros_like(t), 0.9, [])
    with pytest.raises(ValueError):
        measure.edges_per_cycle(t, np.zeros_like(t), 0.9, [(0.0, 1e-3, 2e-3)])


def opening_waveforms(dut_open, partner_open):
    dense = np.concatenate([np.linspace(edge - 1e-7, edge + 1e-7, 201) for edge in (dut_open, partner_open)])
    t = grid(2e-3, 20000, seed=8, breakpoints=dense)
    rail = np.full_like(t, 1.5)
    # PMOS gate rising over 40 ns at dut_open, NMOS partner falling
    gate = 1.5 * np.clip((t - dut_open) / 40e-9 + 0.5, 0, 1)
    partner = 1.5 * (1 - np.clip((t - partner_open) / 40e-9 + 0.5, 0, 1))
    # sensed drop falling through zero at 0.1 mV/us, 1.3 mV at 1 ms
    drop = 1.3e-3 - 100.0 * (t - 1e-3)
    return t, drop, measure.closed_fraction(gate, rail, True), measure.closed_fraction(partner, rail, False)


def test_opening_reading_of_first_switch_to_open():
    t, drop, own, partner = opening_waveforms(1e-3, 1.05e-3)
    moment, value, partner_on = measure.opening_reading(t, drop, own, partner, 0.1e-3)
    # 90 % closed is 4 ns into a 40 ns edge centred on 1 ms
    assert moment == pytest.approx(1e-3 - 16e-9, abs=1e-10)
    # read just before the edge, 20 ns ahead of its centre
    assert value == pytest.approx(1.302e-3, abs=1e-6)
    assert partner_on


def test_opening_reading_ignores_the_terminal_jump_in_the_gate_edge():
    t, drop, own, partner = opening_waveforms(1e-3, 1.05e-3)
    jumped = np.where(own < 0.95, drop - 0.35, drop)
    _, value, _ = measure.opening_reading(t, jumped, own, partner, 0.1e-3)
    assert value == pytest.approx(1.302e-3, abs=1e-6)


def test_opening_reading_flags_a_partner_that_opened_first():
    t, drop, own, partner = opening_waveforms(1.05e-3, 1e-3)
    moment, value, partner_on = measure.opening_reading(t, drop, own, partner, 0.1e-3)
    assert moment == pytest.approx(1.05e-3 - 16e-9, abs=1e-10)
    assert value == pytest.approx(-3.698e-3, abs=1e-6)
    assert not partner_on


def test_closed_fraction_by_switch_type():
    assert measure.closed_fraction([0.0, 1.5], [1.5, 1.5], True) == pytest.approx([1.0, 0.0])
    assert measure.closed_fraction([0.0, 1.5], [1.5, 1.5], False) == pytest.approx([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.closed_fraction([0.0, 1.5], [1.5, 0.0], True)
    with pytest.raises(ValueError):
        measure.closed_fraction([0.0, 1.5], [1.5], True)


def test_opening_reading_skips_the_start_and_needs_an_opening():
    t, drop, own, partner = opening_waveforms(1e-3, 1.05e-3)
    start = np.where(t < 1e-6, 0.0, own)
    start[:5] = 1.0
    assert measure.opening_reading(t, drop, start, partner, 0.1e-3)[0] == pytest.approx(1e-3 - 16e-9, abs=1e-10)
    with pytest.raises(ValueError):
        measure.opening_reading(t, drop, own, partner, 1.2e-3)
    with pytest.raises(ValueError):
        measure.opening_reading(t, drop, np.ones_like(t), partner, 0.1e-3)
    with pytest.raises(ValueError):
        measure.opening_reading(t, drop, own, partner, 0.1e-3, level=1.0)
    with pytest.raises(ValueError):
        measure.opening_reading(t, drop, np.minimum(own, 0.95), partner, 0.1e-3)


def test_opening_times_of_two_pulses():
    t = gate_grid()
    closed = pulses(t, [(0.6e-3, 1.2e-3), (2.6e-3, 3.2e-3)], high=1.0)
    times = measure.opening_times(t, closed, 0.1e-3)
    assert times == pytest.approx([1.2e-3 + 0.2e-6, 3.2e-3 + 0.2e-6], abs=1e-9)
    assert measure.opening_times(t, closed, 2e-3) == pytest.approx([3.2e-3 + 0.2e-6], abs=1e-9)
    assert measure.opening_times(t, np.zeros_like(t), 0.0).size == 0
    with pytest.raises(ValueError):
        measure.opening_times(t, closed[1:], 0.0)


@pytest.mark.parametrize("shift", [5e-9, -5e-9])
def test_nearest_lags_in_either_order(shift):
    partner = np.array([1e-3, 3e-3, 5e-3])
    lags = measure.nearest_lags(partner[1:] + shift, partner)
    assert lags == pytest.approx([shift, shift], abs=1e-15)
    assert measure.nearest_lags([3.0003e-3], partner) == pytest.approx([0.3e-6], abs=1e-15)
    with pytest.raises(ValueError):
        measure.nearest_lags([1e-3], [])
    with pytest.raises(ValueError):
        measure.nearest_lags([float("nan")], partner)


def test_held_at_requests_counts_only_a_closed_switch():
    t = gate_grid()
    request = pulses(t, [(1.0e-3, 1.5e-3), (3.0e-3, 3.5e-3)], rise=0.1e-6, high=1.5)
    # closed through the first request, open well before the second
    closed = pulses(t, [(0.5e-3, 1.0e-3 + 0.3e-6), (2.5e-3, 2.8e-3)], rise=0.1e-6, high=1.0)
    assert measure.held_at_requests(t, request, closed, 0.75, 0.1e-3) == 1
    assert measure.held_at_requests(t, request, closed, 0.75, 2e-3) == 0
    assert measure.held_at_requests(t, np.zeros_like(t), closed, 0.75, 0.0) == 0
    with pytest.raises(ValueError):
        measure.held_at_requests(t, request, closed, None, 0.0)


# ============================================================================
# Trim search
# ============================================================================
def run_search(boundary):
    """Search against a comparator that reads early from code boundary up."""
    search = measure.TrimSearch()
    for _ in range(4):
        search.record(search.trial() < boundary)
    return search


def test_trim_search_steps():
    search = run_search(6)
    assert search.history == [(8, False), (4, True), (6, False), (5, True)]
    assert search.final() == 6


@pytest.mark.parametrize("boundary", range(1, 16))
def test_trim_search_finds_boundary(boundary):
    assert run_search(boundary).final() == boundary


def test_trim_search_ends():
    assert run_search(0).final() == 1
    assert run_search(16).final() == 15


def test_trim_search_order():
    search = measure.TrimSearch()
    with pytest.raises(RuntimeError):
        search.record(True)
    with pytest.raises(RuntimeError):
        search.final()
    search.trial()
    with pytest.raises(ValueError):
        search.record("late")
    search = run_search(3)
    with pytest.raises(RuntimeError):
        search.trial()
    with pytest.raises(RuntimeError):
        search.record(False)


# ============================================================================
# Worst cases
# ============================================================================
@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0), ([-2.0, 3.0], 3.0),
])
def test_largest_abs_keeps_sign(values, expected):
    assert measure.largest_abs(values) == expected


@pytest.mark.parametrize("values", [[1.0, 5.0], [5.0, 1.0]])
def test_largest_and_smallest(values):
    assert measure.largest(values) == 5.0
    assert measure.smallest(values) == 1.0


@pytest.mark.parametrize("values", [None, [], [1.0, float("nan")], ["x"]])
def test_worst_rejects(values):
    with pytest.raises(ValueError):
        measure.largest_abs(values)


# ============================================================================
# Bad input
# ============================================================================
T = [0.0, 1.0, 2.0, 3.0]
Y = [1.0, 2.0, -1.0, 1.0]

CALLS = {
    "energy":        lambda t, y, t0, t1: measure.energy(t, y, y, t0, t1),
    "charges":       lambda t, y, t0, t1: measure.charges(t, y, t0, t1),
    "reverse_pct":   lambda t, y, t0, t1: measure.reverse_pct(t, y, t0, t1),
    "reads_late":    lambda t, y, t0, t1: measure.reads_late(t, y, t0, t1),
    "edges":         lambda t, y, t0, t1: measure.edges(t, y, 0.5, t0, t1),
    "efficiency":    lambda t, y, t0, t1: measure.efficiency_pct(
        t, y, y, y, y, y, y, 1e-9, t0, t1),
    "reading":       lambda t, y, t0, t1: measure.opening_reading(t, y, y, y, t0),
}

BAD = {
    "missing t":      (None, Y, 0.0, 3.0),
    "missing y":      (T, None, 0.0, 3.0),
    "empty":          ([], [], 0.0, 3.0),
    "non-finite":     (T, [1.0, float("inf"), 1.0, 1.0], 0.0, 3.0),
    "non-monotonic":  ([0.0, 2.0, 1.0, 3.0], Y, 0.0, 3.0),
    "repeated time":  ([0.0, 1.0, 1.0, 3.0], Y, 0.0, 3.0),
    "length":         (T, Y[:3], 0.0, 3.0),
    "garbled":        (T, ["1", "two", "3", "4"], 0.0, 3.0),
    "window before":  (T, Y, -0.5, 2.0),
    "window after":   (T, Y, 1.0, 3.5),
    "window reverse": (T, Y, 2.0, 1.0),
    "window nan":     (T, Y, float("nan"), 2.0),
}


# opening_reading takes a start time, not a window
PAIRS = [(name, case) for name in CALLS for case in BAD
         if not (name == "reading" and case.startswith("window"))]


@pytest.mark.parametrize("name, case", PAIRS)
def test_rejects_bad_input(name, case):
    with pytest.raises(ValueError):
        CALLS[name](*BAD[case])


# ============================================================================
# Moving average
# ============================================================================
def test_moving_average_of_constant_is_constant():
    t = np.linspace(0, 1e-3, 1001)
    out = measure.moving_average(t, np.full_like(t, -3e-6), 2e-6)
    assert np.allclose(out, -3e-6)


def test_moving_average_spreads_a_pulse_over_its_width():
    # a 1 ns pulse of -56 uA carries 56 fC; over 2 us it reads -28 nA
    t = np.concatenate((np.linspace(0, 3e-6, 31), [3e-6 + 1e-12, 3.001e-6, 3.001e-6 + 1e-12], np.linspace(3.1e-6, 8e-6, 50)))
    i = np.where((t > 3e-6) & (t < 3.001e-6 + 1e-13), -56e-6, 0.0)
    out = measure.moving_average(t, i, 2e-6)
    assert out.min() == pytest.approx(-28e-9, rel=0.02)
    assert measure.reads_late(t, out, 0, 8e-6) is False
    assert measure.reads_late(t, i, 0, 8e-6) is True


def test_moving_average_lags_a_step():
    t = np.linspace(0, 10e-6, 1001)
    i = np.where(t >= 5e-6, -2e-6, 0.0)
    out = measure.moving_average(t, i, 2e-6)
    assert out[np.searchsorted(t, 6e-6)] == pytest.approx(-1e-6, rel=0.02)
    assert out[-1] == pytest.approx(-2e-6, rel=1e-6)


@pytest.mark.parametrize("width", [0, -1e-6, None])
def test_moving_average_rejects_bad_width(width):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        measure.moving_average(t, np.zeros_like(t), width)


def test_moving_average_rejects_missing_values():
    with pytest.raises(ValueError):
        measure.moving_average(np.linspace(0, 1e-6, 11), None, 1e-7)
