#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# coldstart_post.py    Terminal peak and switch takeover of a cold start
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402
from benches.typical_post import PERIOD, aligned_end, takeover  # noqa: E402

TAKEOVER_RAIL = 1.2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    passive = measure.read_wrdata(folder / "coldstart_passive.dat")
    peak = max(passive["v(ina)"].max(), passive["v(inb)"].max())
    print(f"terminal_max_v = {peak:.4f}")

    # every whole cycle after the rail passes 1.2 V, up to the stop
    active = measure.read_wrdata(folder / "coldstart_active.dat")
    time, rail = active["time"], active["v(vrect)"]
    above = np.nonzero(rail > TAKEOVER_RAIL)[0]
    count = int((aligned_end(time[-1]) - time[above[0]]) // PERIOD) if above.size else 0
    print(f"takeover_cycles = {count}")
    if count < 2:
        print("coldstart: fewer than two whole cycles between 1.2 V and the stop")
        print("takeover = 0")
        return
    report = takeover(active, count)
    counts = [value for values in report["counts"].values() for value in values]
    print(f"takeover_edges_min = {min(counts)}")
    print(f"takeover_edges_max = {max(counts)}")
    print(f"takeover = {int(report['ok'])}")


if __name__ == "__main__":
    main()
