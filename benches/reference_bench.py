#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# reference_bench.py    Kept integration setting against a tighter one
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure, trim_bench  # noqa: E402
from benches.ngspice_session import SimulationError  # noqa: E402
from benches.trim_bench import CORES, GATES, PERIOD, RAIL_CAP, STEP_CYCLES  # noqa: E402

# the decks keep ngspice's reltol (1e-3) and chgtol (1e-14); the reference
# is ten times tighter in both, with trtol 1
REFERENCE = "option reltol=1e-4 chgtol=1e-15 trtol=1"
CODE      = 8
PRESET    = {"tt": 1.46, "slow": 1.30, "fast": 1.45}


def gate_edges(data):
    """Crossings of half the rail by every switch gate, by switch."""
    time, rail = data["time"], data["v(vrect)"]
    found = {}
    for core in CORES:
        offset = data[GATES[core]] - 0.5 * rail
        low = np.nonzero(offset[:-1] * offset[1:] < 0)[0]
        fraction = offset[low] / (offset[low] - offset[low + 1])
        found[core] = time[low] + fraction * (time[low + 1] - time[low])
    return found


def figures(data):
    time = data["time"]
    start, stop = time[-1] - PERIOD, time[-1]
    terminal = data["i(vsense_a)"]
    efficiency = measure.efficiency_pct(time, data["v(ina)"], data["v(inb)"], terminal, -terminal,
                                        data["v(vrect)"], data["i(vsense_l)"], RAIL_CAP, start, stop)
    reverse = measure.reverse_pct(time, data["i(vsense_r)"], start, stop)
    points = int(np.count_nonzero(time > start))
    return gate_edges(data), efficiency, reverse, points


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ["SIGNOFF_CORNER"]
    results = {}
    try:
        bench = trim_bench.Bench("fixed", folder)
        bench.set_codes({core: CODE for core in CORES}, trim_bench.TRIM_RAIL)
        bench.set_rail(PRESET.get(corner, trim_bench.TRIM_RAIL))
        results["kept"] = figures(bench.run(STEP_CYCLES))
        bench.session.command(REFERENCE)
        results["reference"] = figures(bench.run(STEP_CYCLES))
    except (SimulationError, ValueError) as error:
        print(f"reference: simulation failed: {error}")
        return 1

    kept, reference = results["kept"], results["reference"]
    shift = 0.0
    for core in CORES:
        ours, theirs = kept[0][core], reference[0][core]
        if ours.size != theirs.size:
            print(f"reference: {core[0]} {core[1]} has {ours.size} gate edges, the reference {theirs.size}")
            return 1
        print(f"reference: {core[0]} {core[1]} edges at " + " ".join(f"{1e3 * moment:.4f}" for moment in ours)
              + " ms, reference " + " ".join(f"{1e3 * moment:.4f}" for moment in theirs) + " ms")
        if ours.size:
            shift = max(shift, float(np.max(np.abs(ours - theirs))))
    print(f"edge_shift_us = {1e6 * shift:.4f}")
    print(f"efficiency_pct = {kept[1]:.4f}")
    print(f"efficiency_reference_pct = {reference[1]:.4f}")
    print(f"efficiency_diff_pp = {abs(kept[1] - reference[1]):.4f}")
    print(f"reverse_diff_pp = {abs(kept[2] - reference[2]):.4f}")
    print(f"points_per_cycle = {kept[3]}")
    print(f"points_per_cycle_reference = {reference[3]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
