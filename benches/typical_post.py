#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# typical_post.py    Takeover check and settled rail of a cold start
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

PERIOD     = 2e-3
CYCLES     = 2
GATES      = ("forward_a", "forward_b", "clamp_a", "clamp_b")
MIN_PEAK_A = 20e-6


def gate(data, name):
    return data[f"v(xdut.gate_{name})"]


def aligned_end(t_end, period=PERIOD):
    """Last time before t_end at three quarters of a source period, the peak
    of the second half cycle, where every switch is mid-way through its
    state. A run that stops on a rail level ends at any phase."""
    if t_end < 0.75 * period:
        raise ValueError(f"a run of {t_end:g} s holds no three-quarter point of a {period:g} s period")
    return period * (np.floor(t_end / period - 0.75 + 1e-9) + 0.75)


def takeover(data, cycles=CYCLES):
    """Gate edges of every switch in the last whole cycles, counted between
    points at the same source phase, where no switch changes state, and the
    peak terminal current there."""
    time, rail = data["time"], data["v(vrect)"]
    windows = measure.whole_cycles(aligned_end(time[-1]), PERIOD, cycles)
    start, stop = windows[0][0], windows[-1][1]
    inside = (time >= start) & (time <= stop)
    level = 0.5 * float(np.mean(rail[inside]))
    counts = {name: measure.edges_per_cycle(time, gate(data, name), level, windows) for name in GATES}
    terminal = data["i(vsense_a)"][inside]
    peak = float(min(terminal.max(), -terminal.min()))
    switching = all(count == 2 for values in counts.values() for count in values)
    return {
        "counts": counts,
        "peak_a": peak,
        "rail_v": float(np.mean(rail[inside])),
        "ok": switching and peak > MIN_PEAK_A,
    }


def main():
    data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "typical.dat")
    report = takeover(data)
    for name, values in report["counts"].items():
        print(f"edges_{name} = {min(values)}")
    print(f"terminal_peak_ua = {report['peak_a'] * 1e6:.3f}")

    time, rail = data["time"], data["v(vrect)"]
    earlier = measure.whole_cycles(time[-1] - 10e-3, PERIOD, 1)[0]
    drift = abs(float(np.mean(rail[(time >= earlier[0]) & (time <= earlier[1])])) - report["rail_v"])
    print(f"rail_drift_10ms_v = {drift:.4f}")

    print(f"takeover = {int(report['ok'])}")
    if report["ok"]:
        print(f"vrect_v = {report['rail_v']:.4f}")
    else:
        print("typical: the active switches did not take over, so vrect_v is not reported")


if __name__ == "__main__":
    main()
