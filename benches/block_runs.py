#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# block_runs.py    Single-block runs for the loss model parameters
# ----------------------------------------------------------------------------
import contextlib
import dataclasses
import json
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import core_fixture, measure, tester, trim_pins  # noqa: E402
from benches.core_fixture import crossings, line_before  # noqa: E402
from benches.measure import _array, _clip, _scalar, _series, _trapezoid, _window  # noqa: E402
from benches.ngspice_session import Session, SimulationError, VectorError  # noqa: E402
from benches.trim_bench import OPTIONS  # noqa: E402

# ============================================================================
# Conditions
# ============================================================================
# One core of each type is run: the a and b cores are one circuit and, at a
# nominal draw without mismatch, the same devices.
KINDS    = ("forward", "clamp")
CODES    = tuple(range(16))
MID_CODE = 8

# on-resistance
RESISTANCE_RAILS   = tuple(round(1.1 + 0.05 * step, 2) for step in range(17))
RESISTANCE_CURRENT = 30e-6
RESISTANCE_AGREE   = 0.01
SETTLE_TIME        = 60e-6

# static threshold
OUT_LOAD     = 5e-15
STATIC_LEAD  = 150e-6
COARSE_SPAN  = 50e-3
COARSE_RATE  = 300.0
COARSE_STEP  = 1.7e-6
FINE_BEFORE  = 8e-3
FINE_AFTER   = 2e-3
FINE_RATE    = 20.0
FINE_STEP    = 5e-6
RATE_AGREE   = 0.1e-3
READY_LEVEL  = 0.9

# tester ramps
# The rise, and the static ramp, start 150 us after a supply step, later than
# the production tester's rise, because at the slow corner the drawn bias
# asserts ready about 86 us after the step and the comparator takes about
# 15 us more to settle.
TESTER_START   = 150e-6
POWER_RAMP     = 1e-6

# The forced current starts 10 uA above the current at which the drop
# across the closed switch meets the static threshold, and stops 10 uA
# below it. The production start of 20 uA is kept as a floor only, because
# an early code at the fast corner opens above 20 uA. The rise is the
# tester's own, but the current falls at the rated source's 0.157 uA/us
# rather than the tester's 0.4 uA/us, because the comparator's delay grows
# as the overdrive slows, and the model takes the delay as it is in the bridge.
TESTER_OVER    = 10e-6
TESTER_LEAST   = tester.RAMP_FROM / tester.RESISTOR
TESTER_LAST    = tester.RAMP_TO / tester.RESISTOR
TESTER_RATE    = 2 * math.pi * 500.0 * 50e-6
TESTER_HOLD    = tester.RAMP_LEAD - tester.RISE_START - (tester.RAMP_FROM - tester.RISE_FROM) / tester.RISE_RATE
TESTER_TAIL    = 10e-6
TESTER_STEP    = 0.25e-6
TESTER_MAX     = 0.5e-6

# An early code chatters on the slow rise, where the switch carries almost
# no current, and spends its one-shot. A pulse on terminal_req after the
# rise stands in for the other comparator's request of each bridge cycle.
ARM_DELAY      = 5e-6
ARM_WIDTH      = 2e-6

ON_WIDTH       = 2e-6
OFF_WIDTH      = 30e-6
EDGE_GUARD     = 0.2e-6
REST_TOLERANCE = 0.02

# quiescent current
QUIESCENT_RAILS = (1.2, 1.5, 1.8)
TERMINAL_ABOVE  = 0.03
TERMINAL_RES    = 1e6
STATE_TIME      = 1e-3
STATE_WINDOW    = 0.5e-3
STATE_EDGE      = 10e-6

# noise
NOISE_BAND     = (1.0, 10e6)
NOISE_SPOT     = 1e3
NOISE_POINTS   = 20
OUT_TOLERANCE  = 0.01
OUT_STEPS      = 8
NUDGE          = 0.02e-3


def opening_sign(kind):
    """Direction of in minus its rail as a switch comes to open: a forward
    switch conducts with in above vrect, a clamp with in below pgnd."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")
    return -1 if kind == "forward" else 1


def gate_levels(kind, rail):
    """(closed, open) gate voltages of a power switch."""
    opening_sign(kind)
    return (0.0, rail) if kind == "forward" else (rail, 0.0)


def rail_index(rail):
    """Place of a rail in the on-resistance sweep."""
    rail = _scalar("rail", rail)
    index = int(np.argmin(np.abs(np.asarray(RESISTANCE_RAILS) - rail)))
    if abs(RESISTANCE_RAILS[index] - rail) > 1e-6:
        raise ValueError(f"{rail:g} V is not a point of the on-resistance sweep")
    return index


# ============================================================================
# Readings
# ============================================================================
def ramp_threshold(t, sensed, out, level, out_direction, after):
    """sensed at the first passage of out through level in out_direction
    after the time given."""
    time, (sense,) = _series(t, sensed=sensed)
    after = _scalar("after", after)
    moments = crossings(time, out, level, out_direction)
    moments = moments[moments >= after]
    if moments.size == 0:
        edge = "rise" if out_direction == 1 else "fall"
        raise ValueError(f"out does not {edge} through {level:g} V after {after:g} s")
    return float(np.interp(moments[0], time, sense))


def edge_reading(t, sensed, threshold, direction, gate, rest, level, after, width):
    """(delay, slope, value) at the first passage of the gate from its rest
    voltage through level after the time given. A line is fitted to sensed
    over the width that ends EDGE_GUARD before the edge, leaving out the
    samples where the gate strays from rest. slope is the line's, value is
    its reading at the edge, and the delay runs from where it passes the
    threshold in direction (+1 rising) to the edge. The delay is negative
    when sensed has not reached the threshold by the edge."""
    time, (sense, drive) = _series(t, sensed=sensed, gate=gate)
    after = _scalar("after", after)
    threshold = _scalar("threshold", threshold)
    rest = _scalar("rest", rest)
    level = _scalar("level", level)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    if level == rest:
        raise ValueError("level must differ from rest")

    edges = crossings(time, drive, level, 1 if level > rest else -1)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise ValueError(f"the gate does not pass {level:g} V after {after:g} s")
    edge = float(edges[0])
    end = edge - EDGE_GUARD
    if end - width < after:
        raise ValueError(f"the gate edge at {edge:g} s leaves no {width:g} s of ramp after {after:g} s")

    steady = np.abs(drive - rest) <= REST_TOLERANCE * abs(level - rest)
    slope, value = line_before(time, sense, end, width, steady)
    if slope * direction <= 0:
        raise ValueError(f"sensed runs at {slope:g} V/s into the gate edge, not towards the threshold")
    # a clamp opens well before out reaches mid-supply, so at the source's
    # slow fall its static threshold lies up to about 35 us past the fit
    passage = end + (threshold - value) / slope
    if abs(passage - (end - width / 2)) > 2 * width:
        raise ValueError(f"the line reaches {1e3 * threshold:g} mV at {passage:g} s, "
                         f"too far from its fit before the edge at {edge:g} s")
    return edge - passage, slope, value + slope * EDGE_GUARD


def on_resistance(drop, current):
    """Resistance at each point of a sweep from the drop across a switch
    and the current through it, taken in the same direction."""
    volts = _array("drop", drop)
    amps = _array("current", current)
    if volts.size != amps.size:
        raise ValueError(f"drop has {volts.size} points, current has {amps.size}")
    if np.any(amps == 0):
        raise ValueError("current is zero at a point of the sweep")
    ohms = volts / amps
    if np.any(ohms <= 0):
        raise ValueError("drop and current differ in sign, so the switch does not conduct that way")
    return ohms


def window_mean(t, values, t0, t1):
    """Time average of values over [t0, t1]."""
    time, arrays = _series(t, values=values)
    start, stop = _window(time, t0, t1)
    time, (array,) = _clip(time, arrays, start, stop)
    return _trapezoid(time, array) / (stop - start)


def idle_current(t, supply, terminal, windows):
    """Mean supply plus terminal current of each held state, and the larger
    of them."""
    if windows is None or len(windows) == 0:
        raise ValueError("no windows given")
    states = []
    for window in windows:
        if len(window) != 2:
            raise ValueError(f"window {window!r} is not a (t0, t1) pair")
        states.append(window_mean(t, supply, *window) + window_mean(t, terminal, *window))
    return states, measure.largest(states)


def _spectrum(frequency, density):
    hertz = _array("frequency", frequency)
    values = _array("density", density)
    if hertz.size != values.size:
        raise ValueError(f"frequency has {hertz.size} points, density has {values.size}")
    if hertz.size < 2:
        raise ValueError("a spectrum needs at least two points")
    if np.any(hertz <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    if np.any(values <= 0):
        raise ValueError("density must be positive")
    return hertz, values


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log scales."""
    hertz, values = _spectrum(frequency, density)
    at = _scalar("at", at)
    if not hertz[0] <= at <= hertz[-1]:
        raise ValueError(f"{at:g} Hz is outside the spectrum [{hertz[0]:g}, {hertz[-1]:g}] Hz")
    return float(np.exp(np.interp(np.log(at), np.log(hertz), np.log(values))))


def decision_gain(frequency, output, density):
    """Gain from input to output at the lowest frequency of a noise sweep,
    from the output and input-referred densities there."""
    _, outputs = _spectrum(frequency, output)
    _, inputs = _spectrum(frequency, density)
    return float(outputs[0] / inputs[0])


def integrated_noise(frequency, density, low, high):
    """rms of a noise density (per root hertz) over [low, high]. The power
    density is taken as a power law of frequency between points, which is
    exact for white and for 1/f noise."""
    hertz, values = _spectrum(frequency, density)
    low = _scalar("low", low)
    high = _scalar("high", high)
    if not 0 < low < high:
        raise ValueError(f"band [{low:g}, {high:g}] Hz is empty or reversed")
    # a sweep's end points carry rounding of the order of 1e-14
    if low < hertz[0] * (1 - 1e-9) or high > hertz[-1] * (1 + 1e-9):
        raise ValueError(f"band [{low:g}, {high:g}] Hz is not inside the spectrum "
                         f"[{hertz[0]:g}, {hertz[-1]:g}] Hz")
    start, stop = np.log(max(low, hertz[0])), np.log(min(high, hertz[-1]))
    logs, (power,) = _clip(np.log(hertz), [2 * np.log(values)], start, stop)

    # each span integrates S f over log f as S_i f_i (e^(g h) - 1) / g
    span = np.diff(logs)
    growth = np.diff(power) / span + 1.0
    product = growth * span
    safe = np.where(product == 0, 1.0, product)
    factor = np.where(product == 0, 1.0, np.expm1(safe) / safe)
    return float(np.sqrt(np.sum(np.exp(power[:-1] + logs[:-1]) * span * factor)))


# ============================================================================
# Tester source
# ============================================================================
def tester_currents(kind, static, resistance):
    """(start, stop) of the forced current, forward positive, for a switch
    of the given on-resistance whose static threshold (in minus its rail)
    is static."""
    resistance = _scalar("resistance", resistance)
    if resistance <= 0:
        raise ValueError("resistance must be positive")
    meeting = -opening_sign(kind) * _scalar("static", static) / resistance
    return max(TESTER_LEAST, meeting + TESTER_OVER), max(TESTER_LAST, meeting - TESTER_OVER)


def tester_times(start, stop):
    """(rise start, rise end, ramp start, run end) of a run whose forced
    current falls from start to stop."""
    start = _scalar("start", start)
    stop = _scalar("stop", stop)
    if not stop < start:
        raise ValueError(f"the forced current must fall, not go from {start:g} to {stop:g} A")
    risen = TESTER_START + (start * tester.RESISTOR - tester.RISE_FROM) / tester.RISE_RATE
    lead = risen + TESTER_HOLD
    return TESTER_START, risen, lead, lead + (start - stop) / TESTER_RATE + TESTER_TAIL


def tester_points(kind, rail, start, stop):
    """(time, volts, ...) of the tester source: the tester's rise past the
    rail, a hold, then the current fall from start to stop."""
    base = rail if kind == "forward" else 0.0
    sign = -opening_sign(kind)
    rise_start, risen, lead, end = tester_times(start, stop)
    return (0.0,               base + sign * tester.RISE_FROM,
            rise_start,        base + sign * tester.RISE_FROM,
            risen,             base + sign * start * tester.RESISTOR,
            lead,              base + sign * start * tester.RESISTOR,
            end - TESTER_TAIL, base + sign * stop * tester.RESISTOR)


def arm_points(rail, start, stop):
    """(time, volts, ...) of the terminal request pulse after the rise."""
    _, risen, _, _ = tester_times(start, stop)
    begin, end = risen + ARM_DELAY, risen + ARM_DELAY + ARM_WIDTH
    return (0.0, 0.0, begin, 0.0, begin + 10e-9, rail, end, rail, end + 10e-9, 0.0)


# ============================================================================
# Decks
# ============================================================================
def _trims():
    return "".join(f"vtrim{bit}   trim{bit}_drive 0 dc 0\nrtrim{bit}   trim{bit}_drive trim{bit} 10k\n"
                   for bit in (3, 2, 1, 0))


def _bias_and_core(kind):
    # forward cores take bias a, clamps bias c; vrect is the supply node
    if kind == "forward":
        return ("xbias    vdd 0 en ready ibias unused_b unused_c unused_d bias\n"
                "xcore    in vdd vdd 0 ibias trim3 trim2 trim1 trim0 out gate forward_core\n")
    return ("xbias    vdd 0 en ready unused_a unused_b ibias unused_d bias\n"
            "xcore    in 0 vdd 0 ibias trim3 trim2 trim1 trim0 out gate clamp_core\n")


def resistance_deck(header, netlist, rail):
    trims = "".join(f"rtrim{bit}   trim{bit} {'vdd' if level else '0'} 10k\n"
                    for bit, level in zip(trim_pins.BITS, trim_pins.levels(MID_CODE, 1.0)))
    return f"""* on-resistance of both power switches with their gates held closed
.include {header}
.include {netlist}
{OPTIONS}

vrail    vdd 0 dc {rail}
ren      vdd en 100k
xbias    vdd 0 en ready ibias_f unused_b ibias_c unused_d bias
{trims}
* forward switch: 30 uA from in to vrect, gate at vss
xforward in_f vdd vdd 0 ibias_f trim3 trim2 trim1 trim0 out_f 0 forward_core
iforce_f 0 in_f dc {RESISTANCE_CURRENT:g}

* clamp switch: 30 uA from pgnd to in, gate at the rail
xclamp   in_c 0 vdd 0 ibias_c trim3 trim2 trim1 trim0 out_c vdd clamp_core
iforce_c in_c 0 dc {RESISTANCE_CURRENT:g}
.save v(vdd) v(in_f) v(in_c)
.end
"""


def static_deck(kind, header, netlist, rail):
    base = rail if kind == "forward" else 0.0
    _, opened = gate_levels(kind, rail)
    return f"""* static threshold and noise of one {kind} comparator, switch held open
.include {header}
.include {netlist}
{OPTIONS}
.option sparse

vrail    vdd 0 dc {rail}
ren      vdd en 100k
{_bias_and_core(kind)}vgate    gate 0 dc {opened}
cout     out 0 {OUT_LOAD:g}
vin      in 0 dc {base} ac 1 pwl(0 {base} 1 {base})
{_trims()}.save v(in) v(out) v(ready) inoise_spectrum onoise_spectrum inoise_total onoise_total
.end
"""


def tester_deck(kind, header, netlist, rail):
    # the supply ramps up: a step from zero under uic stalls the driver's
    # limiters at the fast corner for some codes
    ramp = f"pwl(0 0 {POWER_RAMP:g} {rail})"
    if kind == "forward":
        supply = f"vhold    hold 0 {ramp}\nrhold    hold vdd 100\n"
    else:
        supply = f"vrail    vdd 0 {ramp}\n"
    return f"""* half-bridge fixture of one {kind} core under the tester ramp
.include {header}
.include {netlist}
{OPTIONS}

{supply}ren      vdd en 100k

* the partner is stood in for by a request held high; no twin takes part
{_bias_and_core(kind)}xdriver  out gate vdd 0 ibias ready arm 0 0 0 vdd on req {kind}_driver
varm     arm 0 pwl(0 0 1 0)
{_trims()}
vtest    tester 0 pwl(0 0 1 0)
rtest    tester in {tester.RESISTOR:g}
.save v(in) v(vdd) v(gate)
.end
"""


def quiescent_deck(header, netlist, rail):
    trims = " ".join(["trim_hi" if level else "trim_lo" for level in trim_pins.levels(MID_CODE, 1.0)] * 4)
    return f"""* idle current of the whole control with the terminals held
.include {header}
.include {netlist}
.include {ROOT}/cells/rectifier.spice
{OPTIONS}

vrail    vrect 0 dc {rail}
vsupply  vdd 0 dc {rail}
ven      en_drive 0 dc {rail}
ren      en_drive en 100k
rtrim_hi vdd trim_hi 10k
rtrim_lo 0 trim_lo 10k
vterm_a  term_a 0 pwl(0 0 1 0)
vterm_b  term_b 0 pwl(0 0 1 0)
rterm_a  term_a ina {TERMINAL_RES:g}
rterm_b  term_b inb {TERMINAL_RES:g}
xdut     ina inb vrect vdd 0 0 en {trims} rectifier
.save i(vsupply) i(vrail) i(vterm_a) i(vterm_b)
.end
"""


# ============================================================================
# Runner
# ============================================================================
@dataclasses.dataclass
class Cost:
    runs:    int = 0
    points:  int = 0
    seconds: float = 0.0


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


class Runner:
    """The bench's ngspice instance, with the runs, time points and CPU
    seconds of each part."""

    def __init__(self, folder, header, netlist, rail):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.rail = _scalar("rail", rail)
        self.session = Session(echo=False)
        self.costs = {}
        self._cost = None

    @contextlib.contextmanager
    def part(self, name):
        self._cost = self.costs.setdefault(name, Cost())
        start = _cpu()
        try:
            yield
        finally:
            self._cost.seconds += _cpu() - start
            self._cost = None

    def load(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.session.source(path)

    def run(self, analysis, names):
        self.session.command("destroy all")
        lines = self.session.run(analysis)
        data = {name: self.session.vector(name) for name in names}
        if self._cost is not None:
            self._cost.runs += 1
            self._cost.points += len(data[names[0]])
        return data, lines

    def set_code(self, code):
        if code not in CODES:
            raise ValueError(f"code must be one of 0..15, got {code!r}")
        for bit, level in zip(trim_pins.BITS, trim_pins.levels(code, self.rail)):
            self.session.command(f"alter vtrim{bit} = {level}")


# ============================================================================
# On-resistance
# ============================================================================
def resistance_run(runner):
    """On-resistance of both switches over the rail sweep, and the point at
    the corner's rail from the sweep and from a transient."""
    runner.load("resistance", resistance_deck(runner.header, runner.netlist, runner.rail))
    low, high = RESISTANCE_RAILS[0], RESISTANCE_RAILS[-1]
    step = RESISTANCE_RAILS[1] - RESISTANCE_RAILS[0]
    probes = ["v(vdd)", "v(in_f)", "v(in_c)"]
    data, _ = runner.run(f"dc vrail {low} {high + step / 2:g} {step:g}", probes)
    rails = data["v(vdd)"]
    if rails.size != len(RESISTANCE_RAILS) or not np.allclose(rails, RESISTANCE_RAILS, atol=1e-6):
        raise ValueError(f"the rail sweep has {rails.size} points, {len(RESISTANCE_RAILS)} were asked for")
    current = np.full(rails.size, RESISTANCE_CURRENT)
    swept = {"forward": on_resistance(data["v(in_f)"] - rails, current),
             "clamp":   on_resistance(-data["v(in_c)"], current)}

    # the corner's rail again from a transient, which no operating point
    # can fool
    index = rail_index(runner.rail)
    runner.session.command(f"alter vrail dc = {runner.rail}")
    data, _ = runner.run(f"tran {SETTLE_TIME / 100:g} {SETTLE_TIME:g} 0 {SETTLE_TIME / 50:g} uic", probes)
    settled = {"forward": (data["v(in_f)"][-1] - data["v(vdd)"][-1]) / RESISTANCE_CURRENT,
               "clamp":   -data["v(in_c)"][-1] / RESISTANCE_CURRENT}
    checks = {}
    for kind in KINDS:
        checks[kind] = (float(swept[kind][index]), float(settled[kind]))
        if abs(settled[kind] / swept[kind][index] - 1) > RESISTANCE_AGREE:
            raise ValueError(f"{kind} on-resistance at {runner.rail} V: {swept[kind][index]:.2f} ohm "
                             f"swept, {settled[kind]:.2f} ohm by transient")
    return {kind: [float(value) for value in swept[kind]] for kind in KINDS}, checks


# ============================================================================
# Static threshold and noise
# ============================================================================
def _static_ramp(runner, kind, start, stop, rate, step):
    """Threshold read from one ramp of in minus its rail from start to
    stop, after a hold at start in which the bias comes up."""
    base = runner.rail if kind == "forward" else 0.0
    duration = abs(stop - start) / rate
    runner.session.command(f"alter @vin[pwl] = [ 0 {base + start:.9g} {STATIC_LEAD:g} {base + start:.9g} "
                           f"{STATIC_LEAD + duration:.9g} {base + stop:.9g} ]")
    data, _ = runner.run(f"tran {step / 4:g} {STATIC_LEAD + duration:.9g} 0 {step:g} uic",
                         ["time", "v(in)", "v(out)", "v(ready)"])
    time = data["time"]
    ready = np.interp(STATIC_LEAD, time, data["v(ready)"])
    if ready < READY_LEVEL * runner.rail:
        raise ValueError(f"{kind}: ready is {ready:.3f} V at the start of the ramp")
    # out follows the request: high for a forward comparator, low for a clamp
    out_direction = -1 if kind == "forward" else 1
    return ramp_threshold(time, data["v(in)"] - base, data["v(out)"], 0.5 * runner.rail, out_direction, STATIC_LEAD)


def static_run(runner, kind):
    """Static threshold of every code, from a coarse ramp and a slow one
    across its reading, and the slow ramp at mid code at half the rate."""
    runner.load(f"static_{kind}", static_deck(kind, runner.header, runner.netlist, runner.rail))
    # every ramp runs the way the switch opens: down for a forward core,
    # up through pgnd for a clamp
    sign = opening_sign(kind)
    values = []
    check = None
    for code in CODES:
        runner.set_code(code)
        coarse = _static_ramp(runner, kind, -sign * COARSE_SPAN, sign * COARSE_SPAN, COARSE_RATE, COARSE_STEP)
        start, stop = coarse - sign * FINE_BEFORE, coarse + sign * FINE_AFTER
        fine = _static_ramp(runner, kind, start, stop, FINE_RATE, FINE_STEP)
        if code == MID_CODE:
            slower = _static_ramp(runner, kind, start, stop, FINE_RATE / 2, FINE_STEP)
            check = (fine, slower)
            if abs(slower - fine) > RATE_AGREE:
                raise ValueError(f"{kind} code {code}: the static threshold moves "
                                 f"{1e3 * (slower - fine):+.3f} mV at half the ramp rate")
        values.append(fine)
    return values, check


def noise_run(runner, kind, threshold):
    """Input-referred noise at mid code, with in held where out sits at
    mid-supply, on the circuit that static_run loaded."""
    runner.set_code(MID_CODE)
    base = runner.rail if kind == "forward" else 0.0
    middle = 0.5 * runner.rail

    def out_error(offset):
        runner.session.command(f"alter vin dc = {base + offset:.9g}")
        data, _ = runner.run("op", ["v(out)", "v(ready)"])
        if data["v(ready)"][0] < READY_LEVEL * runner.rail:
            raise ValueError(f"{kind}: ready is low at the operating point, so the bias is off")
        return float(data["v(out)"][0]) - middle

    # the slow ramp reads off by its lag times the comparator's gain
    offset, error = threshold, out_error(threshold)
    previous = None
    for step in range(OUT_STEPS + 1):
        if abs(error) < OUT_TOLERANCE * runner.rail:
            break
        if step == OUT_STEPS:
            raise ValueError(f"{kind}: out stays {error:+.3f} V from mid-supply after {OUT_STEPS} steps")
        following = offset + NUDGE if previous is None else measure.secant(*previous, offset, error)
        previous = (offset, error)
        offset, error = following, out_error(following)

    runner.session.command("destroy all")
    lines = runner.session.run(f"noise v(out) vin dec {NOISE_POINTS} {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}")
    if not any("SPARSE" in line.upper() for line in lines):
        raise ValueError(f"{kind}: the noise run does not report the Sparse solver")
    runner.session.command("setplot noise1")
    frequency = runner.session.vector("frequency")
    density = runner.session.vector("inoise_spectrum")
    output = runner.session.vector("onoise_spectrum")
    # input-referred over the comparator's own bandwidth: the output noise
    # over the band, referred back by the gain at the lowest frequency
    gain = decision_gain(frequency, output, density)
    return {"noise_uv": 1e6 * integrated_noise(frequency, density, *NOISE_BAND),
            "noise_decision_uv": 1e6 * integrated_noise(frequency, output, *NOISE_BAND) / gain,
            "noise_density_nv": 1e9 * density_at(frequency, density, NOISE_SPOT)}, offset


# ============================================================================
# Tester ramps
# ============================================================================
def tester_run(runner, kind, static, resistance):
    """Tester-ramp threshold, delays and slopes of every code, for a switch
    of the given on-resistance at the rail."""
    runner.load(f"tester_{kind}", tester_deck(kind, runner.header, runner.netlist, runner.rail))
    sign = opening_sign(kind)
    closed_gate, open_gate = gate_levels(kind, runner.rail)
    middle = 0.5 * runner.rail
    result = {name: [] for name in ("threshold_mv", "turn_on_delay_us", "turn_off_delay_us",
                                    "turn_on_slope_v_per_s", "turn_off_slope_v_per_s")}
    for code in CODES:
        runner.set_code(code)
        start, stop = tester_currents(kind, static[code], resistance)
        rise_start, _, lead, end = tester_times(start, stop)
        ramp = " ".join(f"{value:.9g}" for value in tester_points(kind, runner.rail, start, stop))
        arm = " ".join(f"{value:.9g}" for value in arm_points(runner.rail, start, stop))
        runner.session.command(f"alter @vtest[pwl] = [ {ramp} ]")
        runner.session.command(f"alter @varm[pwl] = [ {arm} ]")
        data, _ = runner.run(f"tran {TESTER_STEP:g} {end:.9g} 0 {TESTER_MAX:g} uic",
                             ["time", "v(in)", "v(vdd)", "v(gate)"])
        time = data["time"]
        sensed = data["v(in)"] - (data["v(vdd)"] if kind == "forward" else 0.0)
        try:
            on_delay, on_slope, _ = edge_reading(time, sensed, static[code], -sign, data["v(gate)"],
                                                 open_gate, middle, rise_start, ON_WIDTH)
            off_delay, off_slope, value = edge_reading(time, sensed, static[code], sign, data["v(gate)"],
                                                       closed_gate, middle, lead, OFF_WIDTH)
        except ValueError as error:
            raise ValueError(f"{kind} code {code}: {error}") from None
        result["threshold_mv"].append(1e3 * value)
        result["turn_on_delay_us"].append(1e6 * on_delay)
        result["turn_off_delay_us"].append(1e6 * off_delay)
        result["turn_on_slope_v_per_s"].append(on_slope)
        result["turn_off_slope_v_per_s"].append(off_slope)
    return result


# ============================================================================
# Static trip point and turn-off delay
# ============================================================================
def trip_run(runner, guides, temp):
    """Threshold at the rated slope, static trip point and turn-off delay of
    every code, read at the gate edge in the shared half-bridge fixture with
    a forward and a clamp core side by side. guides holds each kind's
    tester-ramp thresholds (mV) and drop slope (V/s), which place the
    ramps."""
    cores = [(kind, "a") for kind in KINDS]
    sample = core_fixture.Sample(runner.folder, cores, runner.header, runner.netlist, runner.rail, temp, "trip")
    result = {kind: {name: [] for name in ("rated_mv", "trip_threshold_mv", "trip_delay_us")} for kind in KINDS}
    for code in CODES:
        placed = {}
        for core in cores:
            thresholds, slope = guides[core[0]]
            placed[core] = core_fixture.Opening(0.0, 1e-3 * thresholds[code], slope, math.nan)
            sample.readings[(core, code)] = placed[core]
        codes = {core: code for core in cores}
        sample.rated(codes)
        missing = [core for core in cores if sample.readings.get((core, code), placed[core]) is placed[core]]
        if missing:
            raise ValueError(f"{missing[0][0]} code {code}: no opening on the rated ramp")
        sample.static(codes)
        for core in cores:
            rated, static = sample.readings[(core, code)], sample.statics[core]
            result[core[0]]["rated_mv"].append(1e3 * rated.value)
            result[core[0]]["trip_threshold_mv"].append(1e3 * static.value)
            result[core[0]]["trip_delay_us"].append(1e6 * core_fixture.delay(rated.value, static.value, rated.slope))
    return result


# ============================================================================
# Quiescent current
# ============================================================================
def quiescent_run(runner):
    """Idle current of the whole control at each rail: the larger of the
    two held terminal states."""
    runner.load("quiescent", quiescent_deck(runner.header, runner.netlist, QUIESCENT_RAILS[0]))
    windows = [(STATE_TIME - STATE_WINDOW, STATE_TIME), (2 * STATE_TIME - STATE_WINDOW, 2 * STATE_TIME)]
    worst, states = [], []
    for rail in QUIESCENT_RAILS:
        high = rail + TERMINAL_ABOVE
        for source in ("vrail", "vsupply", "ven"):
            runner.session.command(f"alter {source} dc = {rail}")
        runner.session.command(f"alter @vterm_a[pwl] = [ 0 {high} {STATE_TIME:g} {high} {STATE_TIME + STATE_EDGE:g} 0 ]")
        runner.session.command(f"alter @vterm_b[pwl] = [ 0 0 {STATE_TIME:g} 0 {STATE_TIME + STATE_EDGE:g} {high} ]")
        data, _ = runner.run(f"tran 5u {2 * STATE_TIME:g} 0 20u uic",
                             ["time", "i(vsupply)", "i(vrail)", "i(vterm_a)", "i(vterm_b)"])
        # the rail source counts too: the rail can leak out through the
        # terminal held at pgnd
        supply = -(data["i(vsupply)"] + data["i(vrail)"])
        terminal = -(data["i(vterm_a)"] + data["i(vterm_b)"])
        each, larger = idle_current(data["time"], supply, terminal, windows)
        worst.append(1e6 * larger)
        states.append([1e6 * value for value in each])
    return worst, states


# ============================================================================
# Parameters
# ============================================================================
def measure_all(folder, costs=None):
    """Every loss-model parameter at the bench's corner, from the SIGNOFF_
    environment. costs, if given, is filled with each part's Cost."""
    rail = float(os.environ["SIGNOFF_VDD"])
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], rail)
    if costs is not None:
        runner.costs = costs

    with runner.part("on-resistance"):
        resistance, resistance_checks = resistance_run(runner)
    blocks = {"on_resistance_rails_v": list(RESISTANCE_RAILS)}
    checks = {}
    for kind in KINDS:
        with runner.part(f"{kind} static thresholds"):
            static, rate_check = static_run(runner, kind)
        with runner.part(f"{kind} noise"):
            noise, noise_offset = noise_run(runner, kind, static[MID_CODE])
        with runner.part(f"{kind} tester ramps"):
            ramps = tester_run(runner, kind, static, resistance[kind][rail_index(rail)])
        blocks[kind] = {
            "on_resistance_ohm":      resistance[kind],
            "threshold_mv":           ramps["threshold_mv"],
            "static_threshold_mv":    [1e3 * value for value in static],
            "turn_off_delay_us":      ramps["turn_off_delay_us"][MID_CODE],
            "turn_on_delay_us":       ramps["turn_on_delay_us"][MID_CODE],
            "turn_off_slope_v_per_s": ramps["turn_off_slope_v_per_s"][MID_CODE],
            "turn_on_slope_v_per_s":  ramps["turn_on_slope_v_per_s"][MID_CODE],
            "turn_off_delay_us_code": ramps["turn_off_delay_us"],
            "turn_on_delay_us_code":  ramps["turn_on_delay_us"],
            **noise,
        }
        checks[kind] = {"on_resistance_ohm": resistance_checks[kind],
                        "static_rate_mv": [1e3 * value for value in rate_check],
                        "noise_offset_mv": 1e3 * noise_offset}
    with runner.part("trip points"):
        guides = {kind: (blocks[kind]["threshold_mv"], blocks[kind]["turn_off_slope_v_per_s"]) for kind in KINDS}
        trips = trip_run(runner, guides, float(os.environ["SIGNOFF_TEMP"]))
    for kind in KINDS:
        blocks[kind]["trip_threshold_mv"] = trips[kind]["trip_threshold_mv"]
        blocks[kind]["trip_delay_us"] = trips[kind]["trip_delay_us"]
        checks[kind]["fixture_rated_mv"] = trips[kind]["rated_mv"]
    with runner.part("quiescent"):
        blocks["quiescent_ua"], states = quiescent_run(runner)
    blocks["quiescent_rails_v"] = list(QUIESCENT_RAILS)
    checks["quiescent_state_ua"] = states
    blocks["checks"] = checks
    return blocks


def _volts(value, digits):
    return f"{value:.{digits}f}".replace(".", "v")


def flat(blocks):
    """(name, value) of every parameter, named from its place."""
    lines = []
    for kind in KINDS:
        values = blocks[kind]
        for rail, ohm in zip(blocks["on_resistance_rails_v"], values["on_resistance_ohm"]):
            lines.append((f"{kind}_on_resistance_ohm_{_volts(rail, 2)}", ohm))
        for key in ("threshold_mv", "static_threshold_mv", "turn_off_delay_us_code", "turn_on_delay_us_code",
                    "trip_threshold_mv", "trip_delay_us"):
            if len(values[key]) != len(CODES):
                raise ValueError(f"{kind} {key} has {len(values[key])} codes")
            lines.extend((f"{kind}_{key}_{code}", value) for code, value in zip(CODES, values[key]))
        for key in ("turn_off_delay_us", "turn_on_delay_us", "turn_off_slope_v_per_s",
                    "turn_on_slope_v_per_s", "noise_uv", "noise_decision_uv", "noise_density_nv"):
            lines.append((f"{kind}_{key}", values[key]))
    for rail, value in zip(blocks["quiescent_rails_v"], blocks["quiescent_ua"]):
        lines.append((f"quiescent_ua_{_volts(rail, 1)}", value))
    for name, value in lines:
        _scalar(name, value)
    return lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    costs = {}
    try:
        blocks = measure_all(folder, costs)
        lines = flat(blocks)
    except (SimulationError, VectorError, ValueError) as error:
        print(f"block_runs: failed: {error}")
        return 1

    rail = float(os.environ["SIGNOFF_VDD"])
    for kind in KINDS:
        checks = blocks["checks"][kind]
        print(f"block_runs: {kind} on-resistance at {rail} V: {checks['on_resistance_ohm'][0]:.2f} ohm swept, "
              f"{checks['on_resistance_ohm'][1]:.2f} ohm by transient")
        print(f"block_runs: {kind} static threshold at code {MID_CODE}: {checks['static_rate_mv'][0]:+.4f} mV, "
              f"{checks['static_rate_mv'][1]:+.4f} mV at half the ramp rate")
        print(f"block_runs: {kind} noise taken with in {checks['noise_offset_mv']:+.4f} mV from its rail")
        apart = max(abs(fixture - tester) for fixture, tester in zip(checks["fixture_rated_mv"], blocks[kind]["threshold_mv"]))
        print(f"block_runs: {kind} threshold at the rated slope, half-bridge fixture against tester ramp: "
              f"{apart:.4f} mV apart at most")
    for part, cost in costs.items():
        print(f"block_runs: {part}: {cost.runs} runs, {cost.points} time points, {cost.seconds:.1f} s CPU")

    print("# noise_uv, noise_decision_uv and noise_density_nv: estimates from .noise, not a transient measurement")
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": rail,
              "temp": float(os.environ["SIGNOFF_TEMP"]), "blocks": blocks}
    (folder / "block_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
