#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start_load_bench.py    Heaviest load into which the bridge starts
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import measure, startup_post  # noqa: E402

# in-circuit wake level: a light load from a rail below every sleep level
WAKE_LOAD   = 200e3
WAKE_PRESET = 0.80
WAKE_STOP   = 40e-3

# bisection over the load, geometric, a fixed number of steps. Each step
# starts 30 mV under the wake level, inside the hysteresis band, and counts
# as a start when ready rises within 30 ms and stays high. Near the limit
# the rail nears the wake level slowly, and the 30 ms cut moves the limit
# by well under a step.
LIGHT_END    = 60e3
HEAVY_END    = 25e3
STEPS        = 6
PROBE_BELOW  = 0.030
PROBE_STOP   = 30e-3
PROBE_AFTER  = 0.2e-3
# ready that rises this early came from the preset, not from the source
PRESET_SETTLE = 1e-3

# takeover at the heaviest load found, from the same preset
CONFIRM_STOP = 45e-3
AFTER_READY  = 6.5e-3

# active bridge down to the sleep level: the rail is held by a source past
# the wake level, then taken down 20 mV a source period until ready falls.
# The cycles count from SLEEP_SETTLE after ready, once the cores have settled.
SLEEP_ABOVE  = 0.05
SLEEP_HOLD   = 4e-3
SLEEP_SLOPE  = 10.0
SLEEP_SPAN   = 0.30
SLEEP_SETTLE = 1e-3
SLEEP_AFTER  = 50e-6

PROBES = ("v(vrect)", "i(vsense_a)", "v(xdut.ready)", "v(xdut.gate_forward_a)",
          "v(xdut.gate_forward_b)", "v(xdut.gate_clamp_a)", "v(xdut.gate_clamp_b)")


# ============================================================================
# Runs
# ============================================================================
def deck(name, load, preset, stop, after_ready, hold=None):
    if hold is None:
        rail = f"rload    vrect 0 {load:.6g}"
        until = f"stop when v(since) > {after_ready:g}"
    else:
        rail = (f"rhold    vrect hold 1\nvhold    hold  0 pwl({hold})\n"
                "bfell    0 fell  i = (v(since) > 0.5m && v(xdut.ready) < 0.5 * v(vdd)) ? 1 : 0\n"
                "cfell    fell  0 1")
        until = f"save v(fell)\nstop when v(fell) > {SLEEP_AFTER:g}"
    return f"""* start load bench, {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/cells/rectifier.spice
.include {ROOT}/benches/piezo.spice
.option method=gear trtol=1.75
xpiezo   pa   inb  piezo_source
vsense_a pa   ina  0
xdut     ina inb vrect vdd 0 0 en
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo
+ trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo trim_lo rectifier
vsense_d vrect vdd 0
xboard   vrect 0 board
{rail}
ren      vdd en      100k
rtrim_lo 0   trim_lo 10k
btimer   0 since i = (v(vdd) > 0.6 && v(xdut.ready) > 0.5 * v(vdd)) ? 1 : 0
ctimer   since 0 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(PROBES)} v(since)
alter @c.xboard.cboard[ic] = {preset:.6g}
{until}
tran 5u {stop:g} 0 5u uic
let points = length(time)
echo "time_points = $&points"
wrdata {name}.dat {' '.join(PROBES)}
.endc
.end
"""


def simulate(folder, name, load, preset, stop, after_ready=1.0, hold=None):
    path = folder / f"{name}.sp"
    path.write_text(deck(name, load, preset, stop, after_ready, hold))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice exited with {result.returncode}")
    problems = [line for line in result.stdout.splitlines() if "rror" in line or "too small" in line]
    if problems:
        raise RuntimeError(f"{name}: " + " | ".join(problems[:3]))
    return measure.read_wrdata(folder / f"{name}.dat")


# ============================================================================
# Decisions
# ============================================================================
def last_rise(data):
    """Time and rail of the last rising edge of ready, or None."""
    rises = [(moment, level) for moment, level, sense in startup_post.ready_edges(data) if sense == 1]
    return rises[-1] if rises else None


def awake_at_end(data):
    edges = startup_post.ready_edges(data)
    return bool(edges) and edges[-1][2] == 1


def started(data, settle=PRESET_SETTLE):
    """True when ready rose and stayed high to the end of the run. A rise
    inside settle of the start is the preset's, and fails the run."""
    edges = startup_post.ready_edges(data)
    early = [moment for moment, _, sense in edges if sense == 1 and moment < settle]
    if early:
        raise ValueError(f"ready rose at {early[0] * 1e3:.3f} ms, inside the preset's settling")
    return awake_at_end(data)


def sleep_ramp(wake):
    """PWL points of the held rail: up past the wake level, a hold, then
    down at SLEEP_SLOPE through SLEEP_SPAN."""
    top = wake + SLEEP_ABOVE
    fall = SLEEP_SPAN / SLEEP_SLOPE
    points = [(0, 0), (0.5e-3, top), (SLEEP_HOLD, top), (SLEEP_HOLD + fall, top - SLEEP_SPAN)]
    return " ".join(f"{moment:g} {level:.4f}" for moment, level in points), SLEEP_HOLD + fall


def down_to_sleep(data, settle=SLEEP_SETTLE):
    """Takeover over the whole cycles from settle after the first rise of
    ready to its next fall, and the rail at that fall."""
    edges = startup_post.ready_edges(data)
    rise = startup_post.first_edge(edges, 1)
    if rise is None:
        raise ValueError("ready never rose on the held rail")
    fall = startup_post.first_edge(edges, -1, after=rise[0])
    if fall is None:
        raise ValueError("ready never fell on the held rail")
    time = np.asarray(data["time"], dtype=float)
    keep = time <= fall[0]
    part = {name: np.asarray(values)[keep] for name, values in data.items()}
    result = startup_post.takeover_after(part, rise[0] + settle)
    result["sleep_v"] = fall[1]
    return result


def bisect(starts, light, heavy, steps):
    """Geometric bisection between a light load that starts and a heavy one
    that does not; returns the last bracket."""
    for _ in range(steps):
        middle = math.sqrt(light * heavy)
        if starts(middle):
            light = middle
        else:
            heavy = middle
    return light, heavy


# ============================================================================
# Bench
# ============================================================================
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    wake_run = simulate(folder, "wake", WAKE_LOAD, WAKE_PRESET, WAKE_STOP, after_ready=0.2e-3)
    # the last rise is the one that stopped the run
    rise = last_rise(wake_run)
    if rise is None or not awake_at_end(wake_run):
        print(f"start_load: ready never rose at {corner} into {WAKE_LOAD:g} ohm")
        return 1
    wake = rise[1]
    print(f"wake_v = {wake:.4f}")

    preset = wake - PROBE_BELOW
    trials = []

    def starts(load):
        data = simulate(folder, f"probe_{len(trials)}", load, preset, PROBE_STOP, after_ready=PROBE_AFTER)
        result = started(data)
        trials.append((load, result))
        print(f"start_load: {load / 1e3:.2f} kohm from {preset:.4f} V: {'wakes' if result else 'does not wake'}")
        return result

    light, heavy = bisect(starts, LIGHT_END, HEAVY_END, STEPS)
    if light == LIGHT_END or heavy == HEAVY_END:
        print(f"start_load: the limit lies outside {HEAVY_END / 1e3:g} to {LIGHT_END / 1e3:g} kohm")
        return 1
    print(f"start_load_kohm = {light / 1e3:.2f}")
    print(f"no_start_load_kohm = {heavy / 1e3:.2f}")

    confirm = simulate(folder, "confirm", light, preset, CONFIRM_STOP, after_ready=AFTER_READY)
    if not started(confirm):
        print(f"start_load: into {light / 1e3:.2f} kohm ready did not rise within {CONFIRM_STOP * 1e3:g} ms")
        print("confirm_takeover = 0")
        return 0
    rise = last_rise(confirm)
    result = startup_post.takeover_after(confirm, rise[0])
    print(f"confirm_ready_ms = {rise[0] * 1e3:.3f}")
    print(f"confirm_wake_v = {rise[1]:.4f}")
    print(f"confirm_edges_min = {result['edges_min']}")
    print(f"confirm_edges_max = {result['edges_max']}")
    print(f"confirm_takeover = {int(result['ok'])}")

    hold, stop = sleep_ramp(wake)
    held = simulate(folder, "sleep", LIGHT_END, 0.0, stop, hold=hold)
    result = down_to_sleep(held)
    print(f"sleep_v = {result['sleep_v']:.4f}")
    print(f"sleep_cycles = {result['cycles']}")
    print(f"sleep_edges_min = {result['edges_min']}")
    print(f"sleep_edges_max = {result['edges_max']}")
    if "rail_v" in result:
        print(f"sleep_last_rail_v = {result['rail_v']:.4f}")
    print(f"sleep_takeover = {int(result['ok'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
