# ----------------------------------------------------------------------------
# test_typical_post.py    Takeover check of the cold-start bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import typical_post

PERIOD = typical_post.PERIOD


def bridge(cycles=4, stuck=None, peak=50e-6, drift=0.0):
    """Ideal gate waveforms of a working bridge: forward gates low (closed)
    and clamp gates high (closed) during their half of each cycle. drift
    moves every closing later by that fraction of a period a cycle, as a
    rising rail does."""
    time = np.linspace(0, cycles * PERIOD, int(cycles * 10000) + 1)
    phase = (time % PERIOD) / PERIOD
    late = drift * np.floor(time / PERIOD)
    first = (phase > 0.1 + late) & (phase < 0.5)
    second = (phase > 0.6 + late) & (phase < 1.0)
    rail = np.full_like(time, 1.5)
    data = {
        "time": time,
        "v(vrect)": rail,
        "i(vsense_a)": peak * np.sin(2 * np.pi * time / PERIOD),
        "v(xdut.gate_forward_a)": np.where(first, 0.0, 1.5),
        "v(xdut.gate_forward_b)": np.where(second, 0.0, 1.5),
        "v(xdut.gate_clamp_a)": np.where(second, 1.5, 0.0),
        "v(xdut.gate_clamp_b)": np.where(first, 1.5, 0.0),
    }
    if stuck:
        data[f"v(xdut.gate_{stuck})"] = np.full_like(time, 1.5 if stuck.startswith("forward") else 0.0)
    return data


def test_working_bridge_takes_over():
    report = typical_post.takeover(bridge())
    assert report["ok"]
    assert report["rail_v"] == pytest.approx(1.5)
    assert all(values == [2, 2] for values in report["counts"].values())


@pytest.mark.parametrize("stop", [0.0, 0.4, 0.62, 0.9])
def test_run_stopped_at_any_phase_counts_two_edges(stop):
    # closings drift past the point a quarter period before an arbitrary stop
    data = bridge(cycles=6, drift=0.02)
    keep = data["time"] <= (5 + stop) * PERIOD
    data = {name: values[keep] for name, values in data.items()}
    report = typical_post.takeover(data, 4)
    assert all(values == [2, 2, 2, 2] for values in report["counts"].values())


def test_aligned_end_sits_at_three_quarters():
    assert typical_post.aligned_end(100e-3) == pytest.approx(99.5e-3)
    assert typical_post.aligned_end(51.7655e-3) == pytest.approx(51.5e-3)
    assert typical_post.aligned_end(51.4e-3) == pytest.approx(49.5e-3)
    with pytest.raises(ValueError):
        typical_post.aligned_end(1e-3)


@pytest.mark.parametrize("stuck", ["forward_a", "clamp_b"])
def test_one_open_switch_fails(stuck):
    report = typical_post.takeover(bridge(stuck=stuck))
    assert not report["ok"]
    assert report["counts"][stuck] == [0, 0]


def test_small_terminal_current_fails():
    # the switches toggle but the passive bridge carries the current
    assert not typical_post.takeover(bridge(peak=5e-6))["ok"]


def test_missing_gate_raises():
    data = bridge()
    del data["v(xdut.gate_clamp_a)"]
    with pytest.raises(KeyError):
        typical_post.takeover(data)
