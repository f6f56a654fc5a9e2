#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_bench.py    Comparator thresholds before and after trim
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure, tester, trim_bench  # noqa: E402
from benches.ngspice_session import SimulationError  # noqa: E402
from benches.trim_bench import CORES, GATES, PERIOD, STEP_CYCLES, TRIM_RAIL, TRIM_TEMP  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
PEAK_CURRENT    = 50e-6
CODE_LATE       = 0
CODE_MID        = 8
CODE_EARLY      = 15
READ_AFTER      = 0.1e-3
HOLD_RESISTOR   = 100.0
HOLD_BEYOND     = 0.05

PARTNER = {("forward", "a"): ("clamp", "b"), ("clamp", "b"): ("forward", "a"),
           ("forward", "b"): ("clamp", "a"), ("clamp", "a"): ("forward", "b")}


def name(core):
    return f"{core[0]}_{core[1]}"


def early_sign(core):
    # forward switches conduct with in above vrect, clamps with in below pgnd
    return 1.0 if core[0] == "forward" else -1.0


# ============================================================================
# Readings
# ============================================================================
def read(data, core, after):
    """Threshold of core at its first opening after the time given, and
    whether its partner was still on then."""
    rail = data["v(vrect)"]
    partner = PARTNER[core]
    own = measure.closed_fraction(data[GATES[core]], rail, core[0] == "forward")
    other = measure.closed_fraction(data[GATES[partner]], rail, partner[0] == "forward")
    sensed = data[f"v(in{core[1]})"] - (rail if core[0] == "forward" else 0.0)
    _, value, partner_on = measure.opening_reading(data["time"], sensed, own, other, after)
    return value, partner_on


def source_run(bench, kind, codes, readings):
    """Rated source with the other type at code 0: reads the comparators of
    kind, each in its own half cycle."""
    data = bench.run(STEP_CYCLES)
    for core in CORES:
        if core[0] == kind:
            value, partner_on = read(data, core, READ_AFTER)
            readings[(core, codes[core])] = (value, partner_on, "source")


def ramp_run(bench, core, code, readings):
    """Tester ramp on the pins: the current forced into the terminal of core
    falls slowly through zero, and the other terminal is held beyond the
    partner's rail, so the partner closes and carries none of the forced
    current. Every other comparator sits at code 0."""
    sign = early_sign(core)
    partner = PARTNER[core]
    other = "b" if core[1] == "a" else "a"
    base = TRIM_RAIL if core[0] == "forward" else 0.0
    hold = (TRIM_RAIL + HOLD_BEYOND) if partner[0] == "forward" else -HOLD_BEYOND
    points = tester.ramp_points(base, sign)
    bench.set_piezo(0.0)
    # start the piezo capacitance charged, or the 2 nF would hold the forced
    # terminal back behind the ramp's rise
    start = points[1] - hold
    bench.set_piezo_charge(start if core[1] == "a" else -start)
    bench.set_tester(core[1], tester.RESISTOR, points)
    bench.set_tester(other, HOLD_RESISTOR, (0.0, hold, 1.0, hold))
    bench.set_codes({each: code if each == core else CODE_LATE for each in CORES}, TRIM_RAIL)
    data = bench.run(tester.RUN_TIME / PERIOD)
    value, partner_on = read(data, core, tester.RAMP_LEAD / 2)
    readings[(core, code)] = (value, partner_on, "ramp")

    # back to the rated source
    for side in ("a", "b"):
        bench.set_tester(side, trim_bench.OPEN_RESISTOR)
    bench.set_piezo_charge(0.0)
    bench.set_piezo(PEAK_CURRENT)


# ============================================================================
# Procedure
# ============================================================================
def thresholds(bench):
    """Codes found by the trim procedure and the readings, keyed by
    (core, code), of one mismatch sample."""
    readings = {}

    def observe(kind, codes, data):
        # the first step of each pass has its comparators at mid code
        if all(codes[core] == CODE_MID for core in CORES if core[0] == kind):
            for core in CORES:
                if core[0] == kind:
                    value, partner_on = read(data, core, READ_AFTER)
                    readings[(core, CODE_MID)] = (value, partner_on, "source")

    found, history = trim_bench.trim(bench, observe)

    for kind in ("forward", "clamp"):
        for pick in (lambda core: CODE_EARLY, lambda core: found[core]):
            codes = {core: pick(core) if core[0] == kind else CODE_LATE for core in CORES}
            bench.set_codes(codes, TRIM_RAIL)
            source_run(bench, kind, codes, readings)

    # the late end needs the tester ramp, and so does any reading taken
    # after the partner had opened
    for core in CORES:
        ramp_run(bench, core, CODE_LATE, readings)
    for (core, code), (_, partner_on, _) in list(readings.items()):
        if not partner_on:
            ramp_run(bench, core, code, readings)
    return found, history, readings


def figures(found, readings):
    result = {}
    trimmed = []
    for (core, code), (_, partner_on, _) in readings.items():
        if not partner_on:
            raise ValueError(f"{name(core)} at code {code}: its partner opened first, also under the tester ramp")
    for core in CORES:
        offset = {code: early_sign(core) * readings[(core, code)][0] for code in (CODE_LATE, CODE_MID, CODE_EARLY)}
        half_range = 0.5 * (offset[CODE_EARLY] - offset[CODE_LATE])
        if half_range <= 0:
            raise ValueError(f"{name(core)}: code {CODE_EARLY} is not earlier than code {CODE_LATE}")
        result[f"pre_mv_{name(core)}"] = 1e3 * offset[CODE_MID]
        result[f"pre_ratio_{name(core)}"] = offset[CODE_MID] / half_range
        result[f"range_mv_{name(core)}"] = 1e3 * half_range
        value = readings[(core, found[core])][0]
        result[f"trimmed_mv_{name(core)}"] = 1e3 * value
        trimmed.append(value)
    result["offset_max_mv"] = 1e3 * max(abs(value) for value in trimmed)
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        bench = trim_bench.Bench("offset", folder)
        bench.set_condition(TRIM_TEMP, TRIM_RAIL)
        found, history, readings = thresholds(bench)
        result = figures(found, readings)
    except (SimulationError, ValueError) as error:
        print(f"offset: failed: {error}")
        return 1

    for core, code, late in history:
        print(f"offset: trial {core[0]} {core[1]} code {code:2d} reads {'late' if late else 'early'}")
    for (core, code), (value, partner_on, method) in sorted(readings.items()):
        first = name(core) if partner_on else name(PARTNER[core])
        print(f"offset: {name(core)} code {code:2d} by {method}: {1e3 * value:+.3f} mV, "
              f"{first} opened first{'' if partner_on else ', not counted'}")
    for core in CORES:
        print(f"code_{name(core)} = {found[core]}")
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
