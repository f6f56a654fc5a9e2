#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    Model against transistors at the rated point
# ----------------------------------------------------------------------------
import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import block_runs, trim_bench  # noqa: E402
from benches.ngspice_session import SimulationError  # noqa: E402
from benches.core_fixture import early_sign  # noqa: E402
from model import rectifier_model as rm  # noqa: E402
from model import trim as model_trim  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
RATED_PEAK     = 50e-6
CURVE_RAILS    = tuple(np.round(np.arange(1.2, 1.8001, 0.05), 3))
CURVE_PEAKS    = tuple(np.round(np.arange(30e-6, 70.001e-6, 2e-6), 9))
RAIL_RANGE     = (1.2, 1.8)


def parameters(blocks):
    """Model parameters from the block runs. Both cores of a kind take the
    figures of the one core that was run, because at a nominal draw the two
    are the same devices. Each code's threshold is its static trip point at
    the gate edge, and its turn-off delay is applied at the source's slope."""
    comparators = {}
    thresholds = {}
    for core in rm.CORES:
        kind = blocks[core[0]]
        sign = early_sign(core[0])
        trips = tuple(sign * 1e-3 * value for value in kind["trip_threshold_mv"])
        delays = tuple(1e-6 * value for value in kind["trip_delay_us"])
        comparators[core] = rm.Comparator(trips, delays, 1e-6 * kind["turn_on_delay_us"])
        thresholds[core] = tuple(sign * 1e-3 * value for value in kind["threshold_mv"])
    model = rm.Parameters(
        rails=tuple(blocks["on_resistance_rails_v"]),
        forward_ohm=tuple(blocks["forward"]["on_resistance_ohm"]),
        clamp_ohm=tuple(blocks["clamp"]["on_resistance_ohm"]),
        quiescent_rails=tuple(blocks["quiescent_rails_v"]),
        quiescent_a=tuple(1e-6 * value for value in blocks["quiescent_ua"]),
        comparators=comparators,
    )
    return model, thresholds


# ============================================================================
# Transistor runs at the model's codes
# ============================================================================
def transistor_rated(folder, codes, temp, peak=RATED_PEAK):
    bench = trim_bench.Bench("rated", folder)
    if peak != RATED_PEAK:
        bench.set_piezo(peak)
    figures, settling, _ = trim_bench.measurement(bench, codes, temp, trim_bench.TRIM_RAIL, settled=True)
    return figures, settling


def transistor_held(folder, codes, temp, rail):
    bench = trim_bench.Bench("efficiency", folder)
    figures, _, _ = trim_bench.measurement(bench, codes, temp, rail)
    return figures


# ============================================================================
# Curves
# ============================================================================
def curves(model, codes, folder, temp):
    rows = []
    for rail in CURVE_RAILS:
        point = rm.held_rail(model, codes, rm.Source(), float(rail))
        rows.append(("rail", float(rail), RATED_PEAK, point["rail_v"], point["efficiency_pct"], point["reverse_pct"], "model"))
    # the source curve keeps to the rails that the rated load holds inside
    # the supply range, because rail protection belongs to the regulator
    peaks = []
    for peak in CURVE_PEAKS:
        try:
            point = rm.resistive_load(model, codes, rm.Source(peak=float(peak)), trim_bench.RATED_LOAD)
        except ValueError as error:
            print(f"model: {1e6 * peak:.0f} uA left out of the source curve: {error}")
            continue
        if not RAIL_RANGE[0] <= point["rail_v"] <= RAIL_RANGE[1]:
            continue
        peaks.append(float(peak))
        rows.append(("source", point["rail_v"], float(peak), point["rail_v"], point["efficiency_pct"], point["reverse_pct"], "model"))
    if len(peaks) < 2:
        raise ValueError(f"fewer than two source amplitudes hold the rail inside {RAIL_RANGE} V")
    for rail in RAIL_RANGE:
        figures = transistor_held(folder, codes, temp, rail)
        rows.append(("rail", rail, RATED_PEAK, figures["vrect_v"], figures["efficiency_pct"], figures["reverse_pct"], "transistors"))
    for peak in (peaks[0], peaks[-1]):
        figures, _ = transistor_rated(folder, codes, temp, peak)
        rows.append(("source", figures["vrect_v"], peak, figures["vrect_v"], figures["efficiency_pct"], figures["reverse_pct"], "transistors"))
    lines = ["sweep,rail_v,peak_ua,result_rail_v,efficiency_pct,reverse_pct,origin"]
    for sweep, rail, peak, result, efficiency, reverse, origin in rows:
        lines.append(f"{sweep},{rail:.4f},{1e6 * peak:.2f},{result:.4f},{efficiency:.4f},{reverse:.5f},{origin}")
    (folder / "model_curves.csv").write_text("\n".join(lines) + "\n")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--curves", action="store_true", help="also the efficiency curves against rail and source, with transistor end points")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])

    try:
        blocks = block_runs.measure_all(folder)
        model, thresholds = parameters(blocks)
        source = rm.Source()
        codes, history = model_trim.trim(model, source, trim_bench.TRIM_RAIL)
        predicted = rm.resistive_load(model, codes, source, trim_bench.RATED_LOAD)
        transistors, settling = transistor_rated(folder, codes, temp)
        found = model_trim.misses(codes, thresholds, transistors["reverse_pct"])
        rows = curves(model, codes, folder, temp) if arguments.curves else []
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model: failed: {error!r}")
        return 1

    for core, code, late in history:
        print(f"model: trial {core[0]} {core[1]} code {code:2d} predicts {'late' if late else 'early'}")
    for preset, drift in settling:
        print(f"model: transistor preset {preset:.4f} V drifts {1e3 * drift:+.3f} mV a cycle")
    for core in rm.CORES:
        name = f"{core[0]}_{core[1]}"
        code = codes[core]
        print(f"model: {name} code {code:2d}, block threshold {1e3 * thresholds[core][code]:+.3f} mV (early-positive)")
        print(f"code_{name} = {code}")
    for core, code, reason in found:
        print(f"model: trim miss {core[0]} {core[1]} code {code}: {reason}")

    error = predicted["efficiency_pct"] - transistors["efficiency_pct"]
    figures = {
        "model_efficiency_pct": predicted["efficiency_pct"],
        "model_vrect_v": predicted["rail_v"],
        "model_reverse_pct": predicted["reverse_pct"],
        "model_conduction_uw": 1e6 * predicted["conduction_w"],
        "model_control_uw": 1e6 * predicted["control_w"],
        "model_overshoot_uw": 1e6 * predicted["overshoot_w"],
        "transistor_efficiency_pct": transistors["efficiency_pct"],
        "transistor_vrect_v": transistors["vrect_v"],
        "transistor_reverse_pct": transistors["reverse_pct"],
        "error_signed_pp": error,
        "error_pp": abs(error),
        "trim_misses": len(found),
    }
    for kind in rm.KINDS:
        figures[f"noise_uv_{kind}"] = blocks[kind]["noise_uv"]
        figures[f"noise_decision_uv_{kind}"] = blocks[kind]["noise_decision_uv"]
        figures[f"noise_density_nv_{kind}"] = blocks[kind]["noise_density_nv"]
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for sweep, rail, peak, result, efficiency, reverse, origin in rows:
        print(f"model: curve {sweep} {origin}: rail {result:.3f} V, source {1e6 * peak:.0f} uA, {efficiency:.2f} %")

    record = {"codes": {f"{core[0]}_{core[1]}": code for core, code in codes.items()},
              "figures": figures, "blocks": blocks}
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
