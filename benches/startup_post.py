#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# startup_post.py    Wake, sleep and takeover of start-up runs
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches.typical_post import PERIOD, aligned_end, takeover  # noqa: E402

# ready has no defined level below this rail
LOGIC_FLOOR = 0.6
MIN_CYCLES  = 2
HEAVY_RAIL  = 1.2


# ============================================================================
# Measurements
# ============================================================================
def _columns(data, names):
    if data is None:
        raise ValueError("no waveform data")
    arrays = []
    for name in names:
        if name not in data:
            raise ValueError(f"waveform has no column {name}")
        values = np.asarray(data[name], dtype=float)
        if values.ndim != 1 or values.size < 2:
            raise ValueError(f"column {name} needs at least two points")
        if not np.all(np.isfinite(values)):
            raise ValueError(f"column {name} holds non-finite values")
        arrays.append(values)
    if len({array.size for array in arrays}) != 1:
        raise ValueError("columns differ in length")
    if np.any(np.diff(arrays[0]) <= 0):
        raise ValueError("time is not strictly increasing")
    return arrays


def ready_edges(data, floor=LOGIC_FLOOR):
    """Crossings of ready through half the rail, as (time, rail, direction)
    with direction +1 rising and -1 falling. Only steps with the rail above
    floor at both ends count."""
    time, rail, ready = _columns(data, ("time", "v(vrect)", "v(xdut.ready)"))
    above = ready - 0.5 * rail
    found = []
    for index in range(time.size - 1):
        if rail[index] <= floor or rail[index + 1] <= floor:
            continue
        first, second = above[index], above[index + 1]
        if (first < 0) == (second < 0):
            continue
        share = first / (first - second)
        moment = time[index] + share * (time[index + 1] - time[index])
        level = rail[index] + share * (rail[index + 1] - rail[index])
        found.append((float(moment), float(level), 1 if second >= 0 else -1))
    return found


def first_edge(edges, direction, after=0.0, before=np.inf):
    for moment, level, sense in edges:
        if sense == direction and after <= moment <= before:
            return moment, level
    return None


def cycles_after(start, t_end, period=PERIOD):
    """Whole source periods between start and the last three-quarter point
    before t_end."""
    return int(np.floor((aligned_end(t_end, period) - start) / period + 1e-9))


def window_rail(data, window):
    time, rail = _columns(data, ("time", "v(vrect)"))
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise ValueError(f"no samples inside {window}")
    return float(np.mean(rail[inside]))


def takeover_after(data, start):
    """Takeover over every whole cycle from start to the end of the run,
    and the rail rise from the first to the last of those cycles."""
    (time,) = _columns(data, ("time",))
    count = cycles_after(start, time[-1])
    if count < MIN_CYCLES:
        return {"cycles": count, "ok": False, "edges_min": 0, "edges_max": 0, "rise_v": 0.0}
    report = takeover(data, count)
    counts = [value for values in report["counts"].values() for value in values]
    windows = measure.whole_cycles(aligned_end(time[-1]), PERIOD, count)
    rise = window_rail(data, windows[-1]) - window_rail(data, windows[0])
    return {
        "cycles": count,
        "ok": bool(report["ok"]),
        "edges_min": min(counts),
        "edges_max": max(counts),
        "rise_v": rise,
        "rail_v": window_rail(data, windows[-1]),
    }


# ============================================================================
# Benches
# ============================================================================
def print_takeover(result):
    print(f"takeover_cycles = {result['cycles']}")
    if result["cycles"] < MIN_CYCLES:
        print(f"fewer than {MIN_CYCLES} whole cycles after ready rose")
    else:
        print(f"edges_min = {result['edges_min']}")
        print(f"edges_max = {result['edges_max']}")
        print(f"rail_rise_mv = {result['rise_v'] * 1e3:.2f}")
        print(f"rail_last_v = {result['rail_v']:.4f}")
    print(f"takeover = {int(result['ok'])}")


def heavy_start(data, level=HEAVY_RAIL):
    """Ready, the rail passing level, and the takeover over every whole
    cycle after ready rose. The takeover counts only with at least two whole
    cycles after the rail passed level."""
    time, rail = _columns(data, ("time", "v(vrect)"))
    edges = ready_edges(data)
    rise = first_edge(edges, 1)
    if rise is None:
        print("heavy_start: ready never rose")
        print("takeover = 0")
        return
    print(f"ready_ms = {rise[0] * 1e3:.3f}")
    print(f"wake_v = {rise[1]:.4f}")
    print(f"rail_peak_v = {float(rail.max()):.4f}")
    above = np.nonzero((time >= rise[0]) & (rail > level))[0]
    if above.size == 0:
        print(f"heavy_start: the rail never passed {level} V after ready rose")
        print("takeover = 0")
        return
    passed = float(time[above[0]])
    print(f"rail_pass_ms = {passed * 1e3:.3f}")
    result = takeover_after(data, rise[0])
    if cycles_after(passed, time[-1]) < MIN_CYCLES:
        print(f"fewer than {MIN_CYCLES} whole cycles after the rail passed {level} V")
        result["ok"] = False
    print_takeover(result)


def restart(data, gap_start, gap_stop):
    if not 0 < gap_start < gap_stop:
        raise ValueError(f"gap from {gap_start} s to {gap_stop} s is not a gap")
    time, rail = _columns(data, ("time", "v(vrect)"))
    if time[-1] <= gap_stop:
        raise ValueError("the run ends inside the gap")
    edges = ready_edges(data)

    rise = first_edge(edges, 1, before=gap_start)
    print(f"ready_before = {int(rise is not None)}")
    rail_gap = float(np.interp(gap_start, time, rail))
    print(f"rail_gap_start_v = {rail_gap:.4f}")
    print(f"gap_min_v = {float(rail[time >= gap_start].min()):.4f}")

    wake = first_edge(edges, 1, after=gap_stop)
    fall = first_edge(edges, -1, after=gap_start, before=wake[0] if wake else np.inf)
    fell = rise is not None and fall is not None
    print(f"ready_fell = {int(fell)}")
    if fall is not None:
        print(f"sleep_v = {fall[1]:.4f}")
    if wake is None:
        print("restart: ready did not rise after the source resumed")
        print("takeover = 0")
        return
    print(f"wake_v = {wake[1]:.4f}")
    print(f"restart_ms = {(wake[0] - gap_stop) * 1e3:.3f}")
    print_takeover(takeover_after(data, wake[0]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=("heavy_start", "restart"))
    parser.add_argument("--gap", nargs=2, type=float, metavar=("START", "STOP"))
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = measure.read_wrdata(folder / f"{arguments.bench}.dat")
    if arguments.bench == "heavy_start":
        heavy_start(data)
    else:
        if arguments.gap is None:
            parser.error("restart needs --gap START STOP")
        restart(data, *arguments.gap)


if __name__ == "__main__":
    main()
