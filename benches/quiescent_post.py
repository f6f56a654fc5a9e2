#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# quiescent_post.py    Idle current from the held-terminal run
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import measure  # noqa: E402

# ============================================================================
# States and sources
# ============================================================================
# each window starts 2 ms after its terminals were set, and ends short of
# the swap or the stop
STATES = {"a": (2e-3, 3.99e-3), "b": (6e-3, 7.99e-3)}
SOURCES = {"vdd": "i(vsupply)", "rail": "i(vrail)", "ina": "i(vterm_a)", "inb": "i(vterm_b)"}


def state_currents(data, window):
    """Drawn part of each source's current in one state, in amperes. A
    source's branch current is positive into its plus node, so the current
    it delivers to the IP is its negative."""
    return {name: measure.drawn_average(data["time"], -data[vector], *window)
            for name, vector in SOURCES.items()}


def figures(data):
    """Per-state sums of the drawn currents and the larger of the two, in uA."""
    missing = [vector for vector in ("time", *SOURCES.values()) if vector not in data]
    if missing:
        raise ValueError(f"the run holds no {', '.join(missing)}")
    states = {state: state_currents(data, window) for state, window in STATES.items()}
    totals = {state: sum(currents.values()) for state, currents in states.items()}
    return states, totals, max(totals.values())


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        states, totals, worst = figures(measure.read_wrdata(folder / "quiescent.dat"))
    except ValueError as error:
        print(f"quiescent: no figure: {error}")
        return 1
    for state, currents in states.items():
        for name, current in currents.items():
            print(f"iq_{state}_{name}_na = {1e9 * current:.2f}")
        print(f"iq_state_{state}_ua = {1e6 * totals[state]:.4f}")
    print(f"iq_ua = {1e6 * worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
