#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_steps.py    Trim DAC steps of many mismatched cores
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import trim_pins  # noqa: E402
from benches.core_fixture import KINDS, defined_cells  # noqa: E402
from benches.measure import _scalar  # noqa: E402
from benches.ngspice_session import Session, SimulationError  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
RAIL        = 1.5
TEMP        = 27.0
BIAS        = 20e-9
COPIES      = 20
CODES       = range(16)
SIGMAS      = 4.5

# The first code is swept wide. Each copy's sensed voltage is then shifted
# by its threshold at the code before, so a later sweep reads the step
# itself and stays narrow. Every step must fall inside STEP_SPAN.
FIRST_SPAN  = (-40e-3, 40e-3)
STEP_SPAN   = (-0.5e-3, 5e-3)
SWEEP_STEP  = 0.5e-3

COPY_LINE   = re.compile(r"^trim_steps: (forward|clamp) copy +(\d+):(.*)$")


# ============================================================================
# Deck
# ============================================================================
def copy_lines(kind, index):
    """One core with its own bias current. Every copy of a kind shares its
    sensed terminal and its trim pins, and its switch is held open."""
    label = f"{kind}_{index}"
    trims = " ".join(f"trim_{kind}{bit}" for bit in trim_pins.BITS)
    if kind == "forward":
        rail_pin, gate = "vdd", "vdd"
        shift = f"vshift_{label} in_{label} in_{kind} 0"
        bias = f"ibias_{label} vdd bias_{label} {BIAS:g}"
    else:
        rail_pin, gate = "0", "0"
        shift = f"vshift_{label} in_{kind} in_{label} 0"
        bias = f"ibias_{label} bias_{label} 0 {BIAS:g}"
    return (f"x{label} in_{label} {rail_pin} vdd 0 bias_{label} {trims} out_{label} {gate} {kind}_core\n"
            f"{shift}\n{bias}\n")


def deck(header, netlist, copies):
    text = Path(netlist).read_text()
    defined = defined_cells(text)
    includes = "".join(f".include {ROOT / 'cells' / f'{kind}_core.spice'}\n"
                       for kind in KINDS if f"{kind}_core" not in defined)
    lines = [f"* trim steps of {copies} copies of each core",
             f".include {header}", f".include {netlist}", includes,
             f"vdd vdd 0 {RAIL}",
             "vsweep sweep 0 0",
             "* sensed voltage, early side positive, and each copy adds its own shift",
             "eforward in_forward vdd sweep 0 1",
             "eclamp in_clamp 0 sweep 0 -1"]
    for kind in KINDS:
        for bit in trim_pins.BITS:
            lines.append(f"vtrim_{kind}{bit} trim_{kind}{bit} 0 0")
        lines += [copy_lines(kind, index) for index in range(copies)]
    outs = " ".join(f"v(out_{kind}_{index})" for kind in KINDS for index in range(copies))
    lines += [f".save v(sweep) {outs}", ".end", ""]
    return "\n".join(lines)


# ============================================================================
# Readings
# ============================================================================
def crossing(sweep, out, level):
    """The one sweep value at which out passes level, by linear
    interpolation. No crossing, or more than one, is an error."""
    sweep, out = np.asarray(sweep, float), np.asarray(out, float)
    if sweep.shape != out.shape or sweep.size < 2 or not np.all(np.isfinite(out)):
        raise ValueError("sweep and out must be finite and of one length")
    above = out >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise ValueError(f"out passes {level:g} V {index.size} times in the sweep")
    i = int(index[0])
    fraction = (level - out[i]) / (out[i + 1] - out[i])
    return float(sweep[i] + fraction * (sweep[i + 1] - sweep[i]))


def steps(thresholds):
    """Steps between adjacent codes from the thresholds at codes 0 to 15
    (copies by codes)."""
    array = np.asarray(thresholds, float)
    if array.ndim != 2 or array.shape[1] != len(CODES) or not np.all(np.isfinite(array)):
        raise ValueError(f"need finite thresholds at {len(CODES)} codes")
    return np.diff(array, axis=1)


def summary(steps_by_kind, sigmas=SIGMAS):
    """Mean, sigma and mean plus sigmas times sigma of each step, and the
    largest of the last, for each kind."""
    result = {}
    for kind, values in steps_by_kind.items():
        array = np.asarray(values, float)
        if array.ndim != 2 or array.shape[0] < 2 or array.shape[1] != len(CODES) - 1:
            raise ValueError(f"{kind}: need at least two copies of {len(CODES) - 1} steps")
        mean = array.mean(axis=0)
        sigma = array.std(axis=0, ddof=1)
        bound = mean + sigmas * sigma
        worst = int(np.argmax(bound))
        result[kind] = {"mean": mean, "sigma": sigma, "bound": bound, "worst": worst, "largest": float(bound[worst])}
    return result


def read_logs(paths):
    """Per-copy steps (mV) from the logs of earlier runs, each of which must
    hold the 15 steps of every copy of both kinds once."""
    if not paths:
        raise ValueError("no logs given")
    collected = {kind: [] for kind in KINDS}
    for path in paths:
        found = {kind: {} for kind in KINDS}
        for line in Path(path).read_text().splitlines():
            if line.startswith("trim_steps: failed"):
                raise ValueError(f"{path}: {line.strip()}")
            match = COPY_LINE.match(line.strip())
            if not match:
                continue
            kind, index = match.group(1), int(match.group(2))
            values = [_scalar(f"{path}: {line}", value) * 1e-3 for value in match.group(3).split()]
            if len(values) != len(CODES) - 1:
                raise ValueError(f"{path}: {kind} copy {index} has {len(values)} steps")
            if index in found[kind]:
                raise ValueError(f"{path}: {kind} copy {index} printed twice")
            found[kind][index] = values
        for kind in KINDS:
            if not found[kind]:
                raise ValueError(f"{path}: no {kind} copy")
            if sorted(found[kind]) != list(range(len(found[kind]))):
                raise ValueError(f"{path}: {kind} copies are not numbered from 0 without gaps")
            collected[kind].extend(found[kind][index] for index in sorted(found[kind]))
    return collected


# ============================================================================
# Runs
# ============================================================================
def measure(folder, header, netlist, copies):
    session = Session(echo=False)
    path = Path(folder) / "trim_steps.sp"
    path.write_text(deck(header, netlist, copies))
    session.source(path)
    session.command(f"option temp={TEMP}")
    thresholds = {kind: np.zeros((copies, len(CODES))) for kind in KINDS}
    for code in CODES:
        span = FIRST_SPAN if code == CODES[0] else STEP_SPAN
        for kind in KINDS:
            for bit, level in zip(trim_pins.BITS, trim_pins.levels(code, RAIL)):
                session.command(f"alter vtrim_{kind}{bit} = {level}")
            for index in range(copies):
                shift = thresholds[kind][index, code - 1] if code != CODES[0] else 0.0
                session.command(f"alter vshift_{kind}_{index} = {shift:.9g}")
        session.command("destroy all")
        session.run(f"dc vsweep {span[0]:.6g} {span[1]:.6g} {SWEEP_STEP:g}")
        sweep = session.vector("v(sweep)")
        for kind in KINDS:
            for index in range(copies):
                shift = thresholds[kind][index, code - 1] if code != CODES[0] else 0.0
                try:
                    value = crossing(sweep, session.vector(f"v(out_{kind}_{index})"), RAIL / 2)
                except ValueError as error:
                    raise ValueError(f"{kind} copy {index} code {code}: {error}") from None
                thresholds[kind][index, code] = shift + value
    return thresholds


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--summary", nargs="*", metavar="LOG", help="summarise the logs of earlier runs")
    arguments = parser.parse_args()

    try:
        if arguments.summary is not None:
            steps_by_kind = read_logs(arguments.summary)
        else:
            folder = Path(os.environ.get("SIGNOFF_DIR", "."))
            thresholds = measure(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], arguments.copies)
            steps_by_kind = {kind: steps(thresholds[kind]) for kind in KINDS}
            for kind in KINDS:
                for index, row in enumerate(steps_by_kind[kind]):
                    print(f"trim_steps: {kind} copy {index:3d}: " + " ".join(f"{1e3 * value:.4f}" for value in row))
        result = summary(steps_by_kind)
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"trim_steps: failed: {error}")
        return 1

    for kind in KINDS:
        counted = len(steps_by_kind[kind])
        print(f"trim_steps: {kind}, {counted} cores")
        for code in range(len(CODES) - 1):
            print(f"trim_steps: {kind} step {code:2d} to {code + 1:2d}: mean {1e3 * result[kind]['mean'][code]:.3f} mV, "
                  f"sigma {1e3 * result[kind]['sigma'][code]:.3f} mV, "
                  f"at {SIGMAS:g} sigma {1e3 * result[kind]['bound'][code]:.3f} mV")
    for kind in KINDS:
        print(f"largest_step_{kind}_mv = {1e3 * result[kind]['largest']:.4f}")
        print(f"largest_step_{kind}_code = {result[kind]['worst']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
