# ----------------------------------------------------------------------------
# test_trim_steps.py    Trim step readings, summary and log reader
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from benches import trim_steps

# ============================================================================
# Threshold crossing
# ============================================================================
SWEEP = np.arange(-5e-3, 5.01e-3, 0.5e-3)


@pytest.mark.parametrize("gain", [100.0, -100.0])
def test_crossing_of_a_straight_transfer(gain):
    # 0.1 V/mV through half the rail at +1.23 mV, either way up
    out = 0.75 + gain * (SWEEP - 1.23e-3)
    assert trim_steps.crossing(SWEEP, out, 0.75) == pytest.approx(1.23e-3, abs=1e-9)


def test_crossing_needs_exactly_one_pass():
    with pytest.raises(ValueError):
        trim_steps.crossing(SWEEP, np.full(SWEEP.shape, 1.4), 0.75)
    bump = 0.75 + 0.2 * np.cos(2e3 * SWEEP)
    with pytest.raises(ValueError):
        trim_steps.crossing(SWEEP, bump, 0.75)
    garbled = 0.75 + 100.0 * SWEEP
    garbled[3] = math.nan
    with pytest.raises(ValueError):
        trim_steps.crossing(SWEEP, garbled, 0.75)
    with pytest.raises(ValueError):
        trim_steps.crossing(SWEEP[:-1], 0.75 + 100.0 * SWEEP, 0.75)


# ============================================================================
# Steps and summary
# ============================================================================
def test_steps_are_differences_of_adjacent_codes():
    thresholds = np.array([np.arange(16) * 1.3e-3 - 10e-3, np.arange(16) * 0.8e-3 + 2e-3])
    thresholds[0, 8:] += 0.9e-3
    steps = trim_steps.steps(thresholds)
    assert steps.shape == (2, 15)
    assert steps[0, 7] == pytest.approx(2.2e-3)
    assert steps[0, 6] == pytest.approx(1.3e-3)
    assert steps[1] == pytest.approx(np.full(15, 0.8e-3))
    with pytest.raises(ValueError):
        trim_steps.steps(thresholds[:, :15])
    thresholds[1, 4] = math.inf
    with pytest.raises(ValueError):
        trim_steps.steps(thresholds)


def copies(wide, narrow):
    """Four copies: step wide at 2 mV +- 0.4 mV, step narrow at 2.5 mV
    +- 0.1 mV, the rest at 1 mV +- 0.2 mV."""
    rows = np.tile([0.8e-3, 1.2e-3, 0.8e-3, 1.2e-3], (15, 1)).T.copy()
    rows[:, wide] = [1.6e-3, 2.4e-3, 1.6e-3, 2.4e-3]
    rows[:, narrow] = [2.4e-3, 2.6e-3, 2.4e-3, 2.6e-3]
    return rows


@pytest.mark.parametrize("wide, narrow", [(7, 3), (3, 7)])
def test_summary_picks_the_largest_bound_in_either_order(wide, narrow):
    result = trim_steps.summary({"forward": copies(wide, narrow)})["forward"]
    sigma = 0.4e-3 * math.sqrt(4 / 3)       # sample sigma of four copies at +-0.4 mV
    assert result["mean"][wide] == pytest.approx(2e-3)
    assert result["sigma"][wide] == pytest.approx(sigma)
    # 2 mV + 4.5 sigma beats 2.5 mV + 4.5 x 0.115 mV
    assert result["worst"] == wide
    assert result["largest"] == pytest.approx(2e-3 + 4.5 * sigma)


def test_summary_needs_two_copies_of_fifteen_steps():
    with pytest.raises(ValueError):
        trim_steps.summary({"clamp": copies(7, 3)[:1]})
    with pytest.raises(ValueError):
        trim_steps.summary({"clamp": copies(7, 3)[:, :14]})


# ============================================================================
# Logs
# ============================================================================
def log_text(count=2, values=None):
    values = values or " ".join(f"{1.0 + 0.01 * step:.4f}" for step in range(15))
    lines = ["trim_steps: forward, 2 cores"]
    for kind in ("forward", "clamp"):
        lines += [f"trim_steps: {kind} copy {index:3d}: {values}" for index in range(count)]
    return "\n".join(lines) + "\n"


def test_logs_give_every_copy_of_both_kinds(tmp_path):
    first, second = tmp_path / "one.log", tmp_path / "two.log"
    first.write_text(log_text())
    second.write_text(log_text(3))
    collected = trim_steps.read_logs([first, second])
    assert len(collected["forward"]) == 5 and len(collected["clamp"]) == 5
    assert collected["clamp"][4][7] == pytest.approx(1.07e-3)


@pytest.mark.parametrize("text", [
    log_text(values="1.0 2.0 3.0"),
    log_text(values=" ".join(["1.0"] * 14 + ["nan"])),
    log_text(values=" ".join(["1.0"] * 14 + ["1.O"])),
    log_text() + "trim_steps: clamp copy   1: " + " ".join(["1.0"] * 15) + "\n",
    log_text().replace("clamp copy   1", "clamp copy   2"),
    log_text().replace("clamp", "forward"),
    log_text() + "trim_steps: failed: ngspice 'dc' failed\n",
    "",
])
def test_a_garbled_log_fails(tmp_path, text):
    path = tmp_path / "bad.log"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_steps.read_logs([path])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        trim_steps.read_logs([tmp_path / "absent.log"])
    with pytest.raises(ValueError):
        trim_steps.read_logs([])


# ============================================================================
# Deck
# ============================================================================
def test_deck_holds_every_copy_and_only_the_missing_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate\n.ends\n")
    deck = trim_steps.deck(tmp_path / "header.spice", netlist, 3)
    assert deck.count("forward_core\n") == 3 and deck.count("clamp_core\n") == 3
    assert "cells/clamp_core.spice" in deck and "cells/forward_core.spice" not in deck
    assert "vshift_clamp_2 in_clamp in_clamp_2 0" in deck
    assert "vshift_forward_2 in_forward_2 in_forward 0" in deck
