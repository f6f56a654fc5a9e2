#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# core_trim_bench.py    Trim and trimmed threshold of one core
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import core_fixture  # noqa: E402
from benches.core_fixture import early_sign  # noqa: E402
from benches.ngspice_session import SimulationError  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
RAIL = 1.5
TEMP = 27.0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--kind", choices=core_fixture.KINDS, default="forward")
    kind = parser.parse_args().kind
    core = (kind, "a")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sample = core_fixture.Sample(folder, [core], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     RAIL, TEMP, "core_trim")
        found, history = core_fixture.trim(sample)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"core_trim: failed: {error}")
        return 1

    for _, code, late in history:
        print(f"core_trim: trial code {code:2d} reads {'late' if late else 'early'}")
    code = found[core]
    value = early_sign(kind) * sample.readings[(core, code)].value
    print(f"code = {code}")
    print(f"threshold_mv = {1e3 * value:.4f}")
    print(f"offset_mv = {1e3 * abs(value):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
