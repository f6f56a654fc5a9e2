#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_bench.py    Trim procedure and rated or held-rail measurement
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import conduction_probes, control_probes, measure, trim_pins  # noqa: E402
from benches.ngspice_session import Session, SimulationError  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
PERIOD         = 2e-3
RATED_LOAD     = 60e3
RAIL_CAP       = 470e-9 + 20e-12
HOLD_RESISTOR  = 100.0
TRIM_TEMP      = 27.0
TRIM_RAIL      = 1.5
STEP_CYCLES    = 1.3
SETTLE_CYCLES  = 1
MEASURE_CYCLES = 2
PROBE_CYCLES   = 2
SECANT_STEPS   = 3
DRIFT_LIMIT    = 0.2e-3
RAIL_RANGE     = (1.0, 1.9)
RELEASE_PEAK   = 15e-6
RELEASE_LATE   = ("clamp", "b")
WEAK_PEAK      = 15e-6
WEAK_RAIL      = 1.4
TESTER_WINDOW  = 2e-6
OPTIONS        = ".option method=gear trtol=1.75"

CORES = (("forward", "a"), ("forward", "b"), ("clamp", "a"), ("clamp", "b"))
GATES = {core: f"v(xdut.gate_{core[0]}_{core[1]})" for core in CORES}
REQUESTS = [f"v(xdut.req_{core[0]}_{core[1]})" for core in CORES]
PROBES = ["v(vrect)", "v(ina)", "v(inb)", "i(vsense_a)", "i(vsense_r)", "i(vsense_l)", "i(vsense_d)",
          *GATES.values(), *REQUESTS]


def pin(core, bit):
    return f"vtrim_{core[0]}_{core[1]}{bit}"


# ============================================================================
# Deck
# ============================================================================
def held(mode):
    return mode in ("efficiency", "release", "unprogrammed", "weak")


def deck(mode, header, netlist, terminal_caps=None, probes=()):
    if not held(mode):
        load = f"rload    load 0 {RATED_LOAD:g}\n"
    else:
        load = f"rhold    load hold {HOLD_RESISTOR:g}\nvhold    hold 0 dc {TRIM_RAIL}\n"
    trims = ""
    ports = []
    for core in CORES:
        for bit in (3, 2, 1, 0):
            node = f"trim_{core[0]}_{core[1]}{bit}"
            trims += f"{pin(core, bit)} {node}_drive 0 dc 0\nr{node} {node}_drive {node} 10k\n"
            ports.append(node)
    saves = " ".join([*PROBES, *probes])
    caps = ""
    if terminal_caps:
        caps = f"cterm_a  ina 0 {terminal_caps[0]:g}\ncterm_b  inb 0 {terminal_caps[1]:g}\n"
    return f"""* trim bench, {mode}
.include {header}
.include {netlist}
.include {ROOT}/cells/rectifier.spice
.include {ROOT}/benches/piezo.spice
{OPTIONS}
xpiezo   pa   inb  piezo_source
vsense_a pa   ina  0
xdut     ina inb vrect_pin vdd 0 0 en {' '.join(ports)} rectifier
vsense_r vrect_pin vrect 0
vsense_d vrect vdd 0
xboard   vrect 0 board
vsense_l vrect load 0
{load}{caps}ren      vdd en 100k
{trims}.save {saves}
.end
"""


# ============================================================================
# Simulation helpers
# ============================================================================
def probed_netlist(folder, netlist):
    """A copy of the sign-off netlist with an ammeter on every conduction
    device and on every control branch at a terminal, the conduction paths
    that they make and the control branch currents."""
    text, paths = conduction_probes.probe_netlist(Path(netlist).read_text(), ROOT / "cells",
                                                  (ROOT / "cells" / "rectifier.spice").read_text())
    text, control = control_probes.probe_netlist(text)
    path = folder / "probed_cells.spice"
    path.write_text(text)
    return path, paths, control


class Bench:
    def __init__(self, mode, folder, terminal_caps=None):
        self.mode = mode
        self.session = Session(echo=False)
        netlist, self.paths, self.control = probed_netlist(folder, os.environ["SIGNOFF_NETLIST"])
        self.probes = [*conduction_probes.vectors(self.paths), *self.control]
        path = folder / f"{mode}.sp"
        path.write_text(deck(mode, os.environ["SIGNOFF_HEADER"], netlist, terminal_caps, self.probes))
        self.session.source(path)

    def set_codes(self, codes, rail):
        for core in CORES:
            for bit, level in zip(trim_pins.BITS, trim_pins.levels(codes[core], rail)):
                self.session.command(f"alter {pin(core, bit)} = {level}")

    def set_condition(self, temp, rail):
        self.session.command(f"option temp={temp}")
        if held(self.mode):
            self.session.command(f"alter vhold = {rail}")
        self.set_rail(rail)

    def set_piezo(self, peak):
        self.session.command(f"alter @i.xpiezo.ip[sin] = [ 0 {peak:g} {1 / PERIOD:g} ]")

    def set_rail(self, rail):
        # every run starts with the board capacitor charged to the preset
        self.session.command(f"alter @c.xboard.cboard[ic] = {rail}")

    def run(self, cycles):
        self.session.command("destroy all")
        stop = cycles * PERIOD
        self.session.run(f"tran {PERIOD / 400:g} {stop:g} 0 5u uic")
        names = ["time", *PROBES, *self.probes]
        return {name: self.session.vector(name) for name in names}


# ============================================================================
# Trim procedure
# ============================================================================
def trim(bench, observe=None):
    """Two passes: forward comparators with both clamps at code 0, then the
    clamps with both forward codes at 0. Each step reads every comparator
    under trim in its own half cycle. observe, if given, sees the codes and
    waveforms of every step."""
    history = []
    bench.set_condition(TRIM_TEMP, TRIM_RAIL)
    found = {}
    for kind in ("forward", "clamp"):
        searches = {core: measure.TrimSearch() for core in CORES if core[0] == kind}
        codes = {core: 0 for core in CORES}
        for step in range(4):
            for core, search in searches.items():
                codes[core] = search.trial()
            bench.set_codes(codes, TRIM_RAIL)
            data = bench.run(STEP_CYCLES)
            if observe:
                observe(kind, dict(codes), data)
            for core, search in searches.items():
                window = measure.trim_window(core[0], core[1], 0.0, PERIOD)
                # the tester reads the pin through a 2 us average, which the
                # sub-ns gate coupling spikes of the other pair do not reach
                current = measure.moving_average(data["time"], data["i(vsense_r)"], TESTER_WINDOW)
                late = measure.reads_late(data["time"], current, *window)
                search.record(late)
                history.append((core, codes[core], late))
        for core, search in searches.items():
            found[core] = search.final()
    return found, history


# ============================================================================
# Rail settling
# ============================================================================
def settle(bench, start):
    """Preset rail at which the rated load holds the rail, found by secant
    steps on the rail drift a cycle. A preset is judged by its second cycle,
    after the first has taken the switching to its periodic state."""
    history = []

    def drift(rail):
        bench.set_rail(rail)
        data = bench.run(PROBE_CYCLES)
        value = measure.rail_drift(data["time"], data["v(vrect)"], data["time"][-1], PERIOD)
        history.append((rail, value))
        return value

    # first step from the rail's time constant, then secant steps
    tau = RATED_LOAD * RAIL_CAP
    low, high = RAIL_RANGE
    rail0, drift0 = start, drift(start)
    rail1 = min(max(rail0 + drift0 * tau / PERIOD, low), high)
    drift1 = drift(rail1)
    for _ in range(SECANT_STEPS):
        if abs(drift1) < DRIFT_LIMIT:
            break
        rail2 = min(max(measure.secant(rail0, drift0, rail1, drift1), low), high)
        rail0, drift0, rail1, drift1 = rail1, drift1, rail2, drift(rail2)
    return rail1, history


# ============================================================================
# Measurement
# ============================================================================
def measurement(bench, codes, temp, rail, settled=False, pins_as_set=False, energy=True):
    """Figures of the last whole cycles. pins_as_set leaves the trim pins at
    the deck's levels, and energy=False skips the efficiency."""
    bench.set_condition(temp, rail)
    if not pins_as_set:
        bench.set_codes(codes, rail)
    history = []
    if settled:
        rail, history = settle(bench, rail)
        bench.set_rail(rail)
    data = bench.run(SETTLE_CYCLES + MEASURE_CYCLES)
    time = data["time"]
    end = time[-1]
    windows = measure.whole_cycles(end, PERIOD, MEASURE_CYCLES)
    start, stop = windows[0][0], windows[-1][1]

    # input terminals carry one current, into ina and out of inb
    terminal = data["i(vsense_a)"]
    figures = {}
    if energy:
        figures["efficiency_pct"] = measure.efficiency_pct(time, data["v(ina)"], data["v(inb)"], terminal, -terminal,
                                                           data["v(vrect)"], data["i(vsense_l)"], RAIL_CAP, start, stop)
    if not bench.paths:
        raise ValueError("the bench has no conduction paths to split the reverse charge")
    paths = {name: [(sign, [data[vector] for vector in vectors]) for sign, vectors in branches]
             for name, branches in bench.paths.items()}
    reverse, split = measure.reverse_split_pct(time, data["i(vsense_r)"], paths, start, stop)
    supply, terminals = control_current(data, bench.control, start, stop)

    # gate edges in cycles that start a quarter period before the window,
    # where no switch changes state
    edge_windows = measure.whole_cycles(end - PERIOD / 4, PERIOD, MEASURE_CYCLES)
    inside = (time >= start) & (time <= stop)
    rail_mean = float(np.mean(data["v(vrect)"][inside]))
    counts = [count for core in CORES for count in measure.edges_per_cycle(time, data[GATES[core]], 0.5 * rail_mean, edge_windows)]
    overshoot = float(max(data["v(ina)"][inside].max(), data["v(inb)"][inside].max())) - rail_mean
    means = [float(np.mean(data["v(vrect)"][(time >= low) & (time <= high)])) for low, high in windows]
    return {
        **figures,
        "reverse_pct": reverse,
        **{f"reverse_{name}_pct": share for name, share in split.items()},
        "reverse_pin_pct": measure.reverse_pct(time, data["i(vsense_r)"], start, stop),
        "edges_max": max(counts),
        "edges_min": min(counts),
        "control_ua": 1e6 * (supply + terminals),
        "control_vdd_ua": 1e6 * supply,
        "control_terminal_ua": 1e6 * terminals,
        "vrect_v": rail_mean,
        "drift_mv": 1e3 * (means[-1] - means[-2]),
        "points_per_cycle": int(np.count_nonzero(time > windows[-1][0])),
        "overshoot_v": overshoot,
    }, history, data


def control_current(data, control, start, stop):
    """(vdd, terminals): mean current that the control draws from vdd and
    from the terminals over the window, in amperes. Each branch counts only
    the current it draws, so current that a clamp comparator pushes into its
    low terminal, drawn from vdd already, is never subtracted."""
    if not control:
        raise ValueError("the bench has no control branches at the terminals")
    time = data["time"]
    supply = measure.drawn_average(time, data["i(vsense_d)"], start, stop)
    terminals = sum(measure.drawn_average(time, data[vector], start, stop) for vector in control)
    return supply, terminals


def release(data, windows):
    """The late switch inside the windows: how many of its twin's requests
    found it still closed, and the longest time between its opening and its
    partner's."""
    time = data["time"]
    late = RELEASE_LATE
    twin = (late[0], "b" if late[1] == "a" else "a")
    partner = ("forward" if late[0] == "clamp" else "clamp", twin[1])
    rail = data["v(vrect)"]
    closed = {core: measure.closed_fraction(data[GATES[core]], rail, core[0] == "forward") for core in (late, partner)}
    level = 0.5 * float(np.mean(rail))
    start = windows[0][0]
    held = measure.held_at_requests(time, data[f"v(xdut.req_{twin[0]}_{twin[1]})"], closed[late], level, start)
    # the two may open in either order, a few ns apart
    partner_openings = measure.opening_times(time, closed[partner], start - PERIOD / 2)
    late_openings = measure.opening_times(time, closed[late], start)
    if late_openings.size == 0:
        raise ValueError(f"{late[0]} {late[1]} does not open in the measured cycles")
    if partner_openings.size == 0:
        raise ValueError(f"{partner[0]} {partner[1]} does not open in the measured cycles")
    lags = np.abs(measure.nearest_lags(late_openings, partner_openings))
    return held, float(lags.max())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("rated", "efficiency", "fixed", "release", "unprogrammed", "weak"))
    parser.add_argument("--code", type=int, choices=range(16), help="fixed, weak: one code on every comparator, no trim")
    parser.add_argument("--terminal-caps", type=float, nargs=2, metavar=("INA", "INB"), help="extra capacitance to ground on each terminal")
    arguments = parser.parse_args()
    mode = arguments.mode
    if (mode in ("fixed", "weak")) != (arguments.code is not None):
        parser.error("--code goes with modes fixed and weak, and only with them")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp = float(os.environ["SIGNOFF_TEMP"])
    rail = float(os.environ["SIGNOFF_VDD"]) if mode in ("efficiency", "release") else TRIM_RAIL
    weak = mode in ("unprogrammed", "weak")
    if weak:
        rail = WEAK_RAIL

    try:
        bench = Bench(mode, folder, arguments.terminal_caps)
        if mode in ("fixed", "weak"):
            codes, history = {core: arguments.code for core in CORES}, []
        elif mode == "unprogrammed":
            # the deck's pins stay low, and the code printed is their decode
            codes, history = {core: trim_pins.code([0.0] * len(trim_pins.BITS), rail) for core in CORES}, []
        elif mode == "release":
            # a weak source keeps the late clamp's reverse drop under its
            # own threshold, so only its partner or its twin can open it
            codes, history = {core: 0 if core == RELEASE_LATE else 8 for core in CORES}, []
            bench.set_piezo(RELEASE_PEAK)
        else:
            codes, history = trim(bench)
        # the weak modes judge gate edges alone, and a locked pair can leave
        # no net input energy to divide by
        if weak:
            bench.set_piezo(WEAK_PEAK)
        figures, settling, data = measurement(bench, codes, temp, rail, settled=mode == "rated",
                                              pins_as_set=mode == "unprogrammed", energy=not weak)
        if mode == "release":
            windows = measure.whole_cycles(data["time"][-1], PERIOD, MEASURE_CYCLES)
            held_cycles, lag = release(data, windows)
            figures["held_cycles"] = held_cycles
            figures["partner_lag_us"] = 1e6 * lag
    except (SimulationError, ValueError) as error:
        print(f"{mode}: simulation failed: {error}")
        return 1

    for core, code, late in history:
        print(f"{mode}: trial {core[0]} {core[1]} code {code:2d} reads {'late' if late else 'early'}")
    for preset, drift in settling:
        print(f"{mode}: preset {preset:.4f} V drifts {1e3 * drift:+.3f} mV a cycle")
    for core in CORES:
        print(f"code_{core[0]}_{core[1]} = {codes[core]}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
