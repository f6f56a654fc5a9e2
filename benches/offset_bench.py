#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset_bench.py    Comparator thresholds before and after trim
# ----------------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import core_fixture, measure  # noqa: E402
from benches.core_fixture import early_sign, name  # noqa: E402
from benches.measure import _scalar  # noqa: E402
from benches.ngspice_session import SimulationError  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
RAIL          = 1.5
TEMP          = 27.0
CORES         = (("forward", "a"), ("forward", "b"), ("clamp", "a"), ("clamp", "b"))
CODE_LATE     = 0
CODE_MID      = 8
CODE_EARLY    = 15

# ============================================================================
# Procedure
# ============================================================================
def thresholds(sample):
    """Trim codes of the four comparators, with the readings at codes 0 and
    15 taken after the first trim step (every code at 8), and the static
    trip point at the trimmed code, all in one ngspice run."""
    def ends():
        core_fixture.read(sample, {core: CODE_MID for core in CORES})
        for code in (CODE_LATE, CODE_EARLY):
            codes = {core: code for core in CORES}
            sample.rated(codes)
            core_fixture.read(sample, codes)

    found, history = core_fixture.trim(sample, ends)
    sample.static(found)

    # The code below the kept one read late during the search, so it holds
    # a reading unless its opening could not be read then.
    core_fixture.read(sample, {core: later(found[core]) for core in CORES})
    return found, history


def later(code):
    """The next later code, which bounds a kept code's residual."""
    if code not in range(1, 16):
        raise ValueError(f"a kept code lies in 1 to 15, got {code!r}")
    return code - 1


def figures(found, readings, statics):
    """Offset figures, early side positive, from the readings at the rated
    slope (keyed by core and code) and the static trip points."""
    result = {}
    trimmed = []
    for core in CORES:
        sign = early_sign(core[0])
        missing = [code for code in (CODE_LATE, CODE_MID, CODE_EARLY, found[core], later(found[core]))
                   if (core, code) not in readings]
        if missing:
            raise ValueError(f"{name(core)}: no reading at code {missing[0]}")
        if core not in statics:
            raise ValueError(f"{name(core)}: no static trip point")
        offset = {code: sign * _scalar(f"{name(core)} code {code}", readings[(core, code)].value)
                  for code in (CODE_LATE, CODE_MID, CODE_EARLY)}
        half_range = 0.5 * (offset[CODE_EARLY] - offset[CODE_LATE])
        if half_range <= 0:
            raise ValueError(f"{name(core)}: code {CODE_EARLY} is not earlier than code {CODE_LATE}")
        turn_off = readings[(core, found[core])]
        label = name(core)
        result[f"pre_mv_{label}"] = 1e3 * offset[CODE_MID]
        result[f"pre_ratio_{label}"] = offset[CODE_MID] / half_range
        result[f"range_mv_{label}"] = 1e3 * half_range
        result[f"trimmed_mv_{label}"] = 1e3 * sign * turn_off.value
        result[f"step_mv_{label}"] = 1e3 * sign * (turn_off.value - readings[(core, later(found[core]))].value)
        result[f"static_mv_{label}"] = 1e3 * sign * statics[core].value
        result[f"delay_us_{label}"] = 1e6 * core_fixture.delay(turn_off.value, statics[core].value, turn_off.slope)
        trimmed.append(sign * turn_off.value)
    result["offset_max_mv"] = 1e3 * abs(measure.largest_abs(trimmed))
    return result


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sample = core_fixture.Sample(folder, CORES, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     RAIL, TEMP, "offset")
        found, history = thresholds(sample)
        result = figures(found, sample.readings, sample.statics)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"offset: failed: {error}")
        return 1

    for core, code, late in history:
        print(f"offset: trial {core[0]} {core[1]} code {code:2d} reads {'late' if late else 'early'}")
    for (core, code), reading in sorted(sample.readings.items()):
        sign = early_sign(core[0])
        print(f"offset: {name(core)} code {code:2d} at the rated slope: {1e3 * sign * reading.value:+.3f} mV "
              f"(last sample before the edge {1e3 * sign * reading.last:+.3f} mV), "
              f"opens at {1e6 * reading.time:.2f} us, reads {'late' if sample.late[(core, code)] else 'early'}")
    for core, reading in sample.statics.items():
        print(f"offset: {name(core)} code {found[core]:2d} at 1/{core_fixture.STATIC_DIVIDE} of the rated slope: "
              f"{1e3 * early_sign(core[0]) * reading.value:+.3f} mV")
    print(f"offset: {sample.runs} runs, {_cpu():.1f} s CPU")
    for core in CORES:
        print(f"code_{name(core)} = {found[core]}")
    for key, value in result.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
