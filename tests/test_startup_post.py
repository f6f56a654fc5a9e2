# ----------------------------------------------------------------------------
# test_startup_post.py    Wake, sleep and takeover measures of start-up runs
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import startup_post
from benches.typical_post import PERIOD

STEP  = 1e-6
NAMES = ("forward_a", "forward_b", "clamp_a", "clamp_b")


# ============================================================================
# Waveforms
# ============================================================================
def triangle_rail(time, peak_time=12e-3, slope=100.0):
    return np.where(time <= peak_time, slope * time, slope * (2 * peak_time - time))


def switching(time, rail, start, missing=None):
    """Gates that close once a half cycle after start. missing = (name,
    cycle) leaves one closing out."""
    data = {"time": time, "v(vrect)": rail, "i(vsense_a)": 50e-6 * np.sin(2 * np.pi * time / PERIOD)}
    phase = (time / PERIOD) % 1.0
    cycle = np.floor(time / PERIOD)
    for name in NAMES:
        if name in ("forward_a", "clamp_b"):
            closed = (phase > 0.1) & (phase < 0.4)
        else:
            closed = (phase > 0.6) & (phase < 0.9)
        closed &= time > start
        if missing is not None and missing[0] == name:
            closed &= cycle != missing[1]
        data[f"v(xdut.gate_{name})"] = np.where(closed, 0.0, rail)
    return data


def with_ready(data, high):
    data = dict(data)
    data["v(xdut.ready)"] = np.where(high, data["v(vrect)"], 0.0)
    return data


# ============================================================================
# Ready edges
# ============================================================================
def test_edges_give_time_rail_and_direction():
    time = np.arange(0, 24e-3, STEP)
    rail = triangle_rail(time)
    data = with_ready({"time": time, "v(vrect)": rail}, (time >= 10e-3 + 0.5 * STEP) & (time < 15e-3 + 0.5 * STEP))
    edges = startup_post.ready_edges(data)
    assert len(edges) == 2
    (rise_time, rise_rail, rise_sense), (fall_time, fall_rail, fall_sense) = edges
    assert rise_sense == 1 and fall_sense == -1
    assert rise_time == pytest.approx(10e-3, abs=2 * STEP)
    assert rise_rail == pytest.approx(1.0, abs=1e-3)
    assert fall_time == pytest.approx(15e-3, abs=2 * STEP)
    assert fall_rail == pytest.approx(0.9, abs=1e-3)


def test_edges_below_the_logic_floor_are_ignored():
    time = np.arange(0, 24e-3, STEP)
    rail = triangle_rail(time)
    glitch = (time > 3e-3) & (time < 3.5e-3)
    data = with_ready({"time": time, "v(vrect)": rail}, glitch | (time > 10e-3))
    edges = startup_post.ready_edges(data)
    assert [sense for _, _, sense in edges] == [1]
    assert edges[0][1] == pytest.approx(1.0, abs=1e-3)


def test_first_edge_picks_direction_and_window():
    edges = [(1e-3, 1.0, 1), (5e-3, 0.9, -1), (9e-3, 1.01, 1)]
    assert startup_post.first_edge(edges, 1) == (1e-3, 1.0)
    assert startup_post.first_edge(edges, 1, after=2e-3) == (9e-3, 1.01)
    assert startup_post.first_edge(edges, -1) == (5e-3, 0.9)
    assert startup_post.first_edge(edges, -1, after=6e-3) is None


@pytest.mark.parametrize("drop", ["time", "v(vrect)", "v(xdut.ready)"])
def test_edges_need_every_column(drop):
    time = np.arange(0, 2e-3, STEP)
    data = with_ready({"time": time, "v(vrect)": np.ones_like(time)}, time > 1e-3)
    del data[drop]
    with pytest.raises(ValueError):
        startup_post.ready_edges(data)


def test_edges_reject_garbled_data():
    time = np.arange(0, 2e-3, STEP)
    data = with_ready({"time": time, "v(vrect)": np.ones_like(time)}, time > 1e-3)
    data["v(vrect)"][100] = np.nan
    with pytest.raises(ValueError):
        startup_post.ready_edges(data)
    data = with_ready({"time": time[::-1].copy(), "v(vrect)": np.ones_like(time)}, time > 1e-3)
    with pytest.raises(ValueError):
        startup_post.ready_edges(data)
    with pytest.raises(ValueError):
        startup_post.ready_edges(None)


# ============================================================================
# Takeover
# ============================================================================
def test_cycles_after_counts_whole_aligned_periods():
    # the last three-quarter point before 17 ms is 15.5 ms
    assert startup_post.cycles_after(10.2e-3, 17.0e-3) == 2
    assert startup_post.cycles_after(9.4e-3, 17.0e-3) == 3
    assert startup_post.cycles_after(15.0e-3, 17.0e-3) == 0


def test_takeover_after_counts_cycles_and_rail_rise():
    time = np.arange(0, 17e-3, STEP)
    rail = 1.0 + 5.0 * time
    result = startup_post.takeover_after(switching(time, rail, 9e-3), 9.4e-3)
    assert result["ok"]
    assert result["cycles"] == 3
    assert result["edges_min"] == 2 and result["edges_max"] == 2
    # 5 V/s over two periods between the first and last windows
    assert result["rise_v"] == pytest.approx(20e-3, rel=1e-3)
    # the last window is 13.5 to 15.5 ms, whose mean rail is 1.0725 V
    assert result["rail_v"] == pytest.approx(1.0725, abs=1e-4)


@pytest.mark.parametrize("name", ["forward_a", "clamp_b"])
def test_takeover_after_fails_on_any_missed_closing(name):
    time = np.arange(0, 17e-3, STEP)
    rail = np.full_like(time, 1.1)
    result = startup_post.takeover_after(switching(time, rail, 9e-3, missing=(name, 6)), 9.4e-3)
    assert not result["ok"]
    assert result["edges_min"] == 0
    assert result["edges_max"] == 2


def test_takeover_after_needs_two_cycles():
    time = np.arange(0, 17e-3, STEP)
    rail = np.full_like(time, 1.1)
    result = startup_post.takeover_after(switching(time, rail, 9e-3), 13.0e-3)
    assert result["cycles"] == 1
    assert not result["ok"]


# ============================================================================
# Benches
# ============================================================================
def restart_data(fall=True):
    time = np.arange(0, 40e-3, STEP)
    # rated rail, gap from 2 ms to 22 ms, then a passive climb
    rail = np.interp(time, [0, 2e-3, 22e-3, 30e-3, 40e-3], [1.45, 1.45, 0.70, 1.00, 1.10])
    gates = switching(time, rail, 30e-3)
    high = (time < 8e-3) | (time > 30e-3) if fall else np.ones_like(time, dtype=bool)
    return with_ready(gates, high & (time > 0.1e-3))


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_restart_reports_sleep_wake_and_takeover(capsys):
    startup_post.restart(restart_data(), 2e-3, 22e-3)
    values = figures(capsys.readouterr().out)
    assert values["ready_before"] == 1
    assert values["ready_fell"] == 1
    assert values["gap_min_v"] == pytest.approx(0.70, abs=1e-3)
    # the rail falls 0.0375 V/ms in the gap, so it is 1.225 V at 8 ms
    assert values["sleep_v"] == pytest.approx(1.225, abs=1e-3)
    assert values["wake_v"] == pytest.approx(1.00, abs=1e-3)
    assert values["restart_ms"] == pytest.approx(8.0, abs=0.01)
    assert values["takeover"] == 1


def test_restart_without_a_fall_is_reported(capsys):
    startup_post.restart(restart_data(fall=False), 2e-3, 22e-3)
    values = figures(capsys.readouterr().out)
    assert values["ready_fell"] == 0
    assert values["takeover"] == 0


def test_restart_rejects_a_run_that_ends_in_the_gap():
    with pytest.raises(ValueError):
        startup_post.restart(restart_data(), 2e-3, 45e-3)
    with pytest.raises(ValueError):
        startup_post.restart(restart_data(), 22e-3, 2e-3)


def test_heavy_start_without_ready(capsys):
    time = np.arange(0, 10e-3, STEP)
    data = with_ready(switching(time, np.full_like(time, 1.0), 20e-3), np.zeros_like(time, dtype=bool))
    startup_post.heavy_start(data)
    values = figures(capsys.readouterr().out)
    assert values == {"takeover": 0}


def heavy_data(pass_at):
    """Ready at 5 ms on a rail that climbs 10 V/s from 1.0 V and passes
    1.2 V at pass_at, switching from ready on."""
    time = np.arange(0, 21e-3, STEP)
    rail = 1.2 + 10.0 * (time - pass_at)
    return with_ready(switching(time, rail, 5e-3), time > 5e-3)


def test_heavy_start_passes_the_rail_then_takes_over(capsys):
    startup_post.heavy_start(heavy_data(12e-3))
    values = figures(capsys.readouterr().out)
    assert values["ready_ms"] == pytest.approx(5.0, abs=0.01)
    assert values["rail_pass_ms"] == pytest.approx(12.0, abs=0.01)
    # the last three-quarter point before 21 ms is 19.5 ms
    assert values["takeover_cycles"] == 7
    assert values["takeover"] == 1


def test_heavy_start_needs_two_cycles_above_the_rail(capsys):
    # passes 1.2 V at 17 ms, one whole cycle before 19.5 ms
    startup_post.heavy_start(heavy_data(17e-3))
    values = figures(capsys.readouterr().out)
    assert values["rail_pass_ms"] == pytest.approx(17.0, abs=0.01)
    assert values["takeover"] == 0


def test_heavy_start_rail_short_of_the_level(capsys):
    startup_post.heavy_start(heavy_data(40e-3))
    values = figures(capsys.readouterr().out)
    assert "rail_pass_ms" not in values
    assert values["rail_peak_v"] < 1.2
    assert values["takeover"] == 0


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        startup_post.main(["heavy_start"])


# ============================================================================
# Start load study
# ============================================================================
def test_bisection_brackets_a_known_limit():
    from benches import start_load_bench

    limit = 43.7e3
    tried = []

    def starts(load):
        tried.append(load)
        return load >= limit

    light, heavy = start_load_bench.bisect(starts, 100e3, 20e3, 7)
    assert len(tried) == 7
    assert heavy < limit <= light
    assert light / heavy == pytest.approx(5 ** (1 / 128), rel=1e-9)


def probe_run(rise=None, fall=None, stop=30e-3):
    time = np.arange(0, stop, STEP)
    rail = 0.97 + 0.5 * time
    high = np.zeros_like(time, dtype=bool)
    if rise is not None:
        high = (time > rise) & (time < (fall if fall is not None else np.inf))
    return {"time": time, "v(vrect)": rail, "v(xdut.ready)": np.where(high, rail, 0.0)}


def test_start_needs_ready_high_at_the_end():
    from benches import start_load_bench

    assert start_load_bench.started(probe_run(rise=12e-3))
    assert not start_load_bench.started(probe_run())
    assert not start_load_bench.started(probe_run(rise=5e-3, fall=5.01e-3))


def test_start_takes_the_last_rise():
    from benches import start_load_bench

    data = probe_run(rise=5e-3, fall=5.01e-3)
    assert start_load_bench.last_rise(data)[0] == pytest.approx(5e-3, abs=2 * STEP)
    data = probe_run(rise=12e-3)
    moment, level = start_load_bench.last_rise(data)
    assert moment == pytest.approx(12e-3, abs=2 * STEP)
    assert level == pytest.approx(0.976, abs=1e-3)


def test_start_rejects_a_rise_from_the_preset():
    from benches import start_load_bench

    with pytest.raises(ValueError):
        start_load_bench.started(probe_run(rise=0.5e-3))


def test_start_rejects_garbled_data():
    from benches import start_load_bench

    data = probe_run(rise=12e-3)
    data["v(vrect)"][10] = np.inf
    with pytest.raises(ValueError):
        start_load_bench.started(data)
    del data["v(xdut.ready)"]
    with pytest.raises(ValueError):
        start_load_bench.started(data)
