#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_datasheet.py    Datasheet curves from model and offset runs
# ----------------------------------------------------------------------------
import csv
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS  = ("tt", "slow", "fast")
COMPARATORS = ("forward_a", "forward_b", "clamp_a", "clamp_b")
CODES    = 16
SEEDS    = 20
FIGURE   = re.compile(r"^(?P<name>(?:pre|trimmed)_mv_\w+) = (?P<value>[-+0-9.eE]+)\s*$")
CURVE_COLUMNS = ("sweep", "rail_v", "peak_ua", "result_rail_v", "efficiency_pct", "reverse_pct", "origin")


# ============================================================================
# Readers
# ============================================================================
def read_curves(path):
    """Rows of one corner's model_curves.csv, numbers as floats."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != CURVE_COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames} are not {CURVE_COLUMNS}")
        rows = []
        for row in reader:
            if row["sweep"] not in ("rail", "source") or row["origin"] not in ("model", "transistors"):
                raise ValueError(f"{path}: unknown sweep or origin in {row}")
            for name in CURVE_COLUMNS[1:-1]:
                row[name] = float(row[name])
            rows.append(row)
    for sweep in ("rail", "source"):
        for origin in ("model", "transistors"):
            if sum(row["sweep"] == sweep and row["origin"] == origin for row in rows) < 2:
                raise ValueError(f"{path}: fewer than two {origin} points on the {sweep} sweep")
    return rows


def read_offsets(paths):
    """Pre-trim and trimmed threshold of every comparator, one dict a seed."""
    seeds = []
    for path in paths:
        values = {}
        for line in Path(path).read_text().splitlines():
            match = FIGURE.match(line)
            if match:
                values[match["name"]] = float(match["value"])
        wanted = [f"{stage}_mv_{name}" for stage in ("pre", "trimmed") for name in COMPARATORS]
        missing = [name for name in wanted if name not in values]
        if missing:
            raise ValueError(f"{path}: no {', '.join(missing)}")
        seeds.append(values)
    if len(seeds) != SEEDS:
        raise ValueError(f"{len(seeds)} offset runs, {SEEDS} expected")
    return seeds


def read_thresholds(path):
    """Threshold at every code of each comparator kind, early-positive, in
    mV, from the block runs kept in model.json."""
    blocks = json.loads(Path(path).read_text())["blocks"]
    result = {}
    for kind, sign in (("forward", 1.0), ("clamp", -1.0)):
        for name in ("threshold_mv", "trip_threshold_mv"):
            values = blocks[kind][name]
            if len(values) != CODES:
                raise ValueError(f"{path}: {kind} {name} holds {len(values)} codes")
            result[(kind, name)] = [sign * value for value in values]
    return result


# ============================================================================
# Plots
# ============================================================================
def efficiency_plot(curves, sweep, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, rows in curves.items():
        model = [row for row in rows if row["sweep"] == sweep and row["origin"] == "model"]
        points = [row for row in rows if row["sweep"] == sweep and row["origin"] == "transistors"]
        key = "rail_v" if sweep == "rail" else "peak_ua"
        line, = axes.plot([row[key] for row in model], [row["efficiency_pct"] for row in model], lw=1.2, label=f"{corner}, model")
        axes.plot([row[key] for row in points], [row["efficiency_pct"] for row in points], "o", color=line.get_color(),
                  label=f"{corner}, transistors")
    if sweep == "rail":
        axes.set(xlabel="rail held by the load (V)", ylabel="efficiency (%)")
        axes.set_title("Efficiency against rail, rated source (bench model_curves)", fontsize=9)
    else:
        axes.set(xlabel="source peak current (uA)", ylabel="efficiency (%)")
        axes.set_title("Efficiency against source, 60 kohm load (bench model_curves)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def threshold_plot(thresholds, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    codes = list(range(CODES))
    for kind in ("forward", "clamp"):
        line, = axes.plot(codes, thresholds[(kind, "threshold_mv")], "o-", lw=1, ms=3, label=f"{kind}, at the rated slope")
        axes.plot(codes, thresholds[(kind, "trip_threshold_mv")], "--", lw=1, color=line.get_color(), label=f"{kind}, static trip point")
    axes.axhline(0.0, color="black", lw=0.5)
    axes.set(xlabel="trim code", ylabel="threshold, early side positive (mV)")
    axes.set_title("Threshold against trim code, tt, forward core extracted (bench model_curves)", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def offset_plot(seeds, output):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4), sharey=True)
    for axis, stage, title in ((axes[0], "pre", "before trim (code 8)"), (axes[1], "trimmed", "after trim")):
        for index, name in enumerate(COMPARATORS):
            # the bench prints the trimmed clamp thresholds as in minus pgnd
            sign = -1.0 if stage == "trimmed" and name.startswith("clamp") else 1.0
            values = [sign * seed[f"{stage}_mv_{name}"] for seed in seeds]
            axis.plot([index] * len(values), values, "o", ms=3, alpha=0.7)
        axis.axhline(3.0, color="red", lw=0.7)
        axis.axhline(-3.0, color="red", lw=0.7)
        axis.set_xticks(range(len(COMPARATORS)), [name.replace("_", " ") for name in COMPARATORS], fontsize=7)
        axis.set_title(f"{title}, 20 seeds", fontsize=9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("threshold, early side positive (mV)")
    figure.suptitle("Comparator offset at tt, forward cores extracted (bench offset)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(model_folder, offset_folder, output_folder):
    model_folder, output_folder = Path(model_folder), Path(output_folder)
    curves = {corner: read_curves(model_folder / corner / "model_curves.csv") for corner in CORNERS}
    efficiency_plot(curves, "rail", output_folder / "efficiency_rail.png")
    efficiency_plot(curves, "source", output_folder / "efficiency_source.png")
    threshold_plot(read_thresholds(model_folder / "tt" / "model.json"), output_folder / "threshold_code.png")
    offset_plot(read_offsets(sorted(Path(offset_folder).glob("tt_sample_*.log"))), output_folder / "offset_trim.png")


if __name__ == "__main__":
    main(*sys.argv[1:4])
