# ----------------------------------------------------------------------------
# test_trim_bench.py    Trim procedure on a bench with known thresholds
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, trim_bench, trim_pins

PERIOD = trim_bench.PERIOD


class FakeBench:
    """Stands in for the simulator: a comparator is late while its code is
    below its boundary. Reverse current needs both switches of a conducting
    pair closed after the current zero, so a pair whose forward and clamp
    are both late puts a 20 us dip of -3 uA into the vrect pin current just
    after the zero of its own half cycle."""

    def __init__(self, boundaries, spike=False):
        self.boundaries = boundaries
        self.spike = spike
        self.codes = None
        self.conditions = []

    def set_condition(self, temp, rail):
        self.conditions.append((temp, rail))

    def set_codes(self, codes, rail):
        self.codes = dict(codes)

    def run(self, cycles):
        time = np.linspace(0, cycles * PERIOD, 20001)
        current = 20e-6 * np.abs(np.sin(2 * np.pi * time / PERIOD))
        late = {core: self.codes[core] < boundary for core, boundary in self.boundaries.items()}
        for forward, clamp, zero in ((("forward", "a"), ("clamp", "b"), PERIOD / 2), (("forward", "b"), ("clamp", "a"), PERIOD)):
            if late[forward] and late[clamp]:
                current = np.where((time > zero) & (time < zero + 2e-5), -3e-6, current)
        if self.spike:
            # a 1 ns gate coupling spike in the first window reads early
            current = np.where((time > 0.6e-3) & (time < 0.6e-3 + 1e-9), -56e-6, current)
        return {"time": time, "i(vsense_r)": current}


def test_trim_finds_lowest_early_code_of_each_comparator():
    boundaries = {("forward", "a"): 11, ("forward", "b"): 3, ("clamp", "a"): 7, ("clamp", "b"): 14}
    bench = FakeBench(boundaries)
    codes, history = trim_bench.trim(bench)
    assert codes == boundaries
    assert len(history) == 16
    assert bench.conditions == [(trim_bench.TRIM_TEMP, trim_bench.TRIM_RAIL)]


def test_partner_at_code_zero_does_not_steer_the_forward_pass():
    # clamp b shares forward a's half cycle; in the forward pass both clamps
    # sit at code 0 and read late, but only forward a's own dip may count
    boundaries = {("forward", "a"): 5, ("forward", "b"): 9, ("clamp", "a"): 3, ("clamp", "b"): 2}
    codes, _ = trim_bench.trim(FakeBench(boundaries))
    assert codes == boundaries


def test_comparator_late_at_every_code_ends_at_fifteen():
    boundaries = {("forward", "a"): 16, ("forward", "b"): 1, ("clamp", "a"): 1, ("clamp", "b"): 1}
    codes, _ = trim_bench.trim(FakeBench(boundaries))
    assert codes[("forward", "a")] == 15
    assert codes[("forward", "b")] == 1


def test_clamp_pass_reads_early_when_its_forward_is_never_late():
    # with forward a early even at code 0, no reverse current can flow in
    # its half cycle, so clamp b ends on the lowest tested code
    boundaries = {("forward", "a"): 0, ("forward", "b"): 6, ("clamp", "a"): 9, ("clamp", "b"): 12}
    codes, _ = trim_bench.trim(FakeBench(boundaries))
    assert codes[("clamp", "b")] == 1
    assert codes[("clamp", "a")] == 9


def test_coupling_spike_is_not_read_as_reverse_current():
    boundaries = {core: 4 for core in trim_bench.CORES}
    codes, _ = trim_bench.trim(FakeBench(boundaries, spike=True))
    assert codes == boundaries


def test_decks_hold_sixteen_trim_pins_and_the_right_load():
    rated = trim_bench.deck("rated", "header.spice", "cells.spice")
    held = trim_bench.deck("efficiency", "header.spice", "cells.spice")
    assert rated.count("vtrim_") == 16 and held.count("vtrim_") == 16
    assert "rload" in rated and "vhold" not in rated
    assert "vhold" in held and "rload" not in held


def test_unprogrammed_deck_holds_every_pin_low_and_the_rail():
    text = trim_bench.deck("unprogrammed", "header.spice", "cells.spice")
    pins = [line for line in text.splitlines() if line.startswith("vtrim_")]
    assert len(pins) == 16 and all(line.endswith(" dc 0") for line in pins)
    assert "vhold" in text and "rload" not in text


def test_deck_saves_the_ammeters():
    probes = ["i(v.xdut.xforward_a.vprobe_x112)", "i(v.xdut.xcold.vprobe_xgnda)"]
    text = trim_bench.deck("efficiency", "header.spice", "probed.spice", probes=probes)
    save = [line for line in text.splitlines() if line.startswith(".save")][0]
    assert all(probe in save.split() for probe in probes)
    assert ".include probed.spice" in text


def test_deck_adds_terminal_capacitances_only_when_asked():
    plain = trim_bench.deck("fixed", "header.spice", "cells.spice")
    loaded = trim_bench.deck("fixed", "header.spice", "cells.spice", (10e-12, 12e-12))
    assert "cterm_a" not in plain
    assert "cterm_a  ina 0 1e-11" in loaded and "cterm_b  inb 0 1.2e-11" in loaded
    assert "rload" in loaded


class RailBench:
    """Rail with the rated load's time constant: a preset v drifts by
    (settled - v) (1 - exp(-T / tau)) in its second cycle."""

    def __init__(self, settled, gain=1.0):
        self.settled = settled
        self.gain = gain
        self.rail = None
        self.presets = []

    def set_rail(self, rail):
        self.rail = rail
        self.presets.append(rail)

    def run(self, cycles):
        tau = trim_bench.RATED_LOAD * trim_bench.RAIL_CAP
        time = np.linspace(0, cycles * PERIOD, 2001)
        rail = self.settled + (self.rail - self.settled) * np.exp(-self.gain * time / tau)
        return {"time": time, "v(vrect)": rail + 5e-3 * np.sin(2 * np.pi * time / PERIOD)}


@pytest.mark.parametrize("settled, start", [(1.455, 1.5), (1.62, 1.5), (1.31, 1.2)])
def test_settle_lands_on_the_rail_the_load_holds(settled, start):
    rail, history = trim_bench.settle(RailBench(settled), start)
    assert rail == pytest.approx(settled, abs=3e-3)
    assert abs(history[-1][1]) < trim_bench.DRIFT_LIMIT
    assert history[0][0] == start


def test_settle_converges_when_the_time_constant_is_off():
    # a load twice as fast as the rated one: the first step overshoots
    bench = RailBench(1.44, gain=2.0)
    rail, history = trim_bench.settle(bench, 1.5)
    assert rail == pytest.approx(1.44, abs=3e-3)
    assert len(history) <= 2 + trim_bench.SECANT_STEPS


# ============================================================================
# Pin decoding
# ============================================================================
def test_every_pin_low_is_mid_code():
    assert trim_pins.code([0.0] * 4, 1.5) == 8
    assert trim_pins.levels(8, 1.5) == [0.0] * 4


def test_code_ends_keep_their_meaning():
    # code 0 (latest) raises bit 3's pin alone, code 15 (earliest) the other three
    assert trim_pins.levels(0, 1.8) == [1.8, 0.0, 0.0, 0.0]
    assert trim_pins.levels(15, 1.8) == [0.0, 1.8, 1.8, 1.8]
    assert trim_pins.levels(9, 1.8) == [0.0, 0.0, 0.0, 1.8]


def test_levels_and_code_are_inverse():
    for value in range(16):
        assert trim_pins.code(trim_pins.levels(value, 1.2), 1.2) == value


@pytest.mark.parametrize("value", [-1, 16, 8.0, True, None, "8"])
def test_levels_rejects_bad_code(value):
    with pytest.raises(ValueError):
        trim_pins.levels(value, 1.5)


@pytest.mark.parametrize("levels", [None, [0.0] * 3, [0.0, 0.0, 0.7, 0.0]])
def test_code_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        trim_pins.code(levels, 1.5)
