# ----------------------------------------------------------------------------
# core_fixture.py    Half-bridge fixtures of single cores
# ----------------------------------------------------------------------------
import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from benches import measure, trim_pins
from benches.measure import _scalar, _series, _window
from benches.ngspice_session import Session

ROOT = Path(__file__).resolve().parent.parent

# ============================================================================
# Conditions
# ============================================================================
KINDS           = ("forward", "clamp")
SIDES           = ("a", "b")
BIAS_PORTS      = {("forward", "a"): 0, ("forward", "b"): 1, ("clamp", "a"): 2, ("clamp", "b"): 3}
RAIL_RESISTOR   = 100.0
TRIM_RESISTOR   = 10e3
TESTER_RESISTOR = 10e3
POWER_RAMP      = 1e-6
METER_WINDOW    = 2e-6

# Trapezoidal integration takes about 30 % less CPU here than the gear
# setting of the whole-rectifier decks. On one mismatch sample it gave the
# same trim codes, and readings within 0.05 mV, as gear with trtol 1 and
# reltol and chgtol ten times tighter.
OPTIONS         = ".option method=trap trtol=1.75"

# The terminal carries the piezo's 2 nF, so it swings to the rail at about
# the source's 20 mV/us and the switch closes onto the forced current at
# once, as on the piezo. A terminal driven through the tester resistance
# alone closes at zero current, where an early code opens again and spends
# its one-shot.
TERMINAL_CAP    = 2e-9

# tester sequence
# The rise waits 150 us after the supply step, because at the slow corner
# the drawn bias asserts ready about 86 us after it.
RISE_FROM       = -0.1
RISE_START      = 150e-6
RISE_TIME       = 1e-6
SETTLE_TIME     = 20e-6
FAST_RATE       = 1.0
RATED_RATE      = 2 * math.pi * 500.0 * 50e-6
TAIL_TIME       = 15e-6

# estimated wire loads, as at the top level
WIRE_LOADS = (("on", 40e-15), ("req", 30e-15))


def name(core):
    return f"{core[0]}_{core[1]}"


def check_core(core):
    if not isinstance(core, tuple) or len(core) != 2 or core[0] not in KINDS or core[1] not in SIDES:
        raise ValueError(f"core must be (kind, side) of {KINDS} and {SIDES}, got {core!r}")
    return core


def early_sign(kind):
    """Sign of in minus its rail while forward current flows: a forward
    switch conducts with in above vrect, a clamp with in below pgnd."""
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")
    return 1.0 if kind == "forward" else -1.0


# ============================================================================
# Deck
# ============================================================================
def defined_cells(netlist_text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}


def cell_includes(netlist_text, cores):
    """Schematic files of the cells that the fixtures need and the sign-off
    netlist does not hold."""
    needed = ["bias"] + sorted({f"{core[0]}_{part}" for core in cores for part in ("core", "driver")})
    defined = defined_cells(netlist_text)
    return [ROOT / "cells" / f"{cell}.spice" for cell in needed if cell not in defined]


def fixture_lines(core, rail):
    label = name(core)
    kind = core[0]
    pin = f"vrect_{label}" if kind == "forward" else f"pgnd_{label}"
    start = (rail if kind == "forward" else 0.0) + early_sign(kind) * RISE_FROM
    lines = [f"* {kind} {core[1]}",
             f"xcore_{label}   in_{label} {pin} vdd 0 bias_{label} "
             + " ".join(f"trim_{label}{bit}" for bit in trim_pins.BITS)
             + f" out_{label} gate_{label} {kind}_core",
             f"vpin_{label}    {pin} {'vrect' if kind == 'forward' else '0'} 0",
             f"xdriver_{label} out_{label} gate_{label} vdd 0 bias_{label} ready 0 0 0 0 vdd on_{label} req_{label} {kind}_driver"]
    for bit in trim_pins.BITS:
        lines.append(f"vtrim_{label}{bit} trim_{label}{bit}_drive 0 dc 0")
        lines.append(f"rtrim_{label}{bit} trim_{label}{bit}_drive trim_{label}{bit} {TRIM_RESISTOR:g}")
    lines += [f"vtest_{label}   tester_{label} 0 pwl(0 {start:g} 1 {start:g})",
              f"rtest_{label}   tester_{label} in_{label} {TESTER_RESISTOR:g}",
              f"cterm_{label}   in_{label} 0 {TERMINAL_CAP:g} ic={start:g}"]
    for net, farad in WIRE_LOADS:
        lines.append(f"cw_{net}_{label} {net}_{label} 0 {farad:g}")
    return "\n".join(lines) + "\n"


def probes(cores):
    names = ["v(vrect)", "v(vdd)"]
    for core in cores:
        label = name(core)
        names += [f"v(in_{label})", f"v(gate_{label})", f"i(vpin_{label})"]
    return names


def deck(cores, header, netlist, rail, options=OPTIONS):
    cores = [check_core(core) for core in cores]
    if not cores or len(set(cores)) != len(cores):
        raise ValueError(f"cores must be distinct and at least one, got {cores!r}")
    netlist_text = Path(netlist).read_text()
    includes = "".join(f".include {path}\n" for path in [*cell_includes(netlist_text, cores), ROOT / "benches" / "piezo.spice"])
    ports = ["bias_unused_" + str(index) for index in range(4)]
    for core in cores:
        ports[BIAS_PORTS[core]] = f"bias_{name(core)}"
    fixtures = "\n".join(fixture_lines(core, rail) for core in cores)
    return f"""* half-bridge fixtures of {', '.join(name(core) for core in cores)}
.include {header}
.include {netlist}
{includes}{options}

* rail and control supply held by the tester, with the board's capacitor
vhold    hold 0 pwl(0 0 {POWER_RAMP:g} {rail})
rhold    hold vrect {RAIL_RESISTOR:g}
xboard   vrect 0 board
vsupply  vrect vdd 0
ren      vdd en 100k
xbias    vdd 0 en ready {' '.join(ports)} bias

* each core with its own driver; the partner is stood in for by a request
* held high, and no twin or terminal partner takes part
{fixtures}
.save {' '.join(probes(cores))}
.end
"""


# ============================================================================
# Tester ramp
# ============================================================================
def ramp_points(kind, rail, high, slow, low, rate=RATED_RATE):
    """(time, volts, ...) of a tester source that lifts the terminal past
    its rail onto a forced current high (forward current positive), holds
    it, falls fast to slow and then at rate through zero to low."""
    high, slow, low, rate = (_scalar(label, value) for label, value in
                             (("high", high), ("slow", slow), ("low", low), ("rate", rate)))
    if not high >= slow > low:
        raise ValueError(f"the forced current must fall from {high:g} through {slow:g} to {low:g} A")
    if rate <= 0:
        raise ValueError("rate must be positive")
    base = rail if kind == "forward" else 0.0
    sign = early_sign(kind)
    risen = RISE_START + RISE_TIME
    held = risen + SETTLE_TIME
    fast = held + (high - slow) / FAST_RATE
    end = fast + (slow - low) / rate
    volts = [base + sign * RISE_FROM, base + sign * RISE_FROM]
    volts += [base + sign * current * TESTER_RESISTOR for current in (high, high, slow, low)]
    return tuple(value for pair in zip((0.0, RISE_START, risen, held, fast, end), volts) for value in pair)


def ramp_start(points):
    """Time at which the forced current starts to fall at the ramp's rate."""
    return points[8]


def ramp_end(points):
    return points[-2]


# ============================================================================
# Fixture session
# ============================================================================
class Fixture:
    def __init__(self, folder, cores, header, netlist, rail, temp, label="core_fixture", options=OPTIONS):
        self.cores = [check_core(core) for core in cores]
        self.rail = _scalar("rail", rail)
        self.session = Session(echo=False)
        path = Path(folder) / f"{label}.sp"
        path.write_text(deck(self.cores, header, netlist, self.rail, options))
        self.session.source(path)
        self.session.command(f"option temp={_scalar('temp', temp)}")
        # the board capacitor starts charged, as the rail of a running bridge
        self.session.command(f"alter @c.xboard.cboard[ic] = {self.rail}")

    def set_code(self, core, code):
        label = name(check_core(core))
        for bit, level in zip(trim_pins.BITS, trim_pins.levels(code, self.rail)):
            self.session.command(f"alter vtrim_{label}{bit} = {level}")

    def set_ramp(self, core, points):
        label = name(check_core(core))
        values = " ".join(f"{value:.9g}" for value in points)
        self.session.command(f"alter @vtest_{label}[pwl] = [ {values} ]")

    def run(self, stop, step=0.5e-6, largest=2e-6):
        self.session.command("destroy all")
        self.session.run(f"tran {step:g} {stop:.9g} 0 {largest:g} uic")
        return {label: self.session.vector(label) for label in ["time", *probes(self.cores)]}


# ============================================================================
# Readings
# ============================================================================
FIT_POINTS = 201
FIT_WIDTH  = 20e-6
EDGE_GUARD = 0.2e-6
REST_SHARE = 0.02
HALF_WAY   = 0.5


def crossings(t, v, level, direction):
    """Times at which v passes level, rising (direction +1) or falling (-1)."""
    time, (voltage,) = _series(t, v=v)
    level = _scalar("level", level)
    if direction not in (1, -1):
        raise ValueError(f"direction must be +1 or -1, got {direction!r}")
    offset = direction * (voltage - level)
    index = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0))[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def line_before(t, v, moment, width, keep=None):
    """(slope, value at moment) of a straight line fitted to v over the
    width that ends at moment, from the samples that keep marks. v is
    resampled evenly in time, so the dense time points of a brief kick
    carry no extra weight."""
    time, (voltage,) = _series(t, v=v)
    width = _scalar("width", width)
    if width <= 0:
        raise ValueError("width must be positive")
    moment = _scalar("moment", moment)
    start, stop = _window(time, moment - width, moment)
    if keep is not None:
        mask = np.asarray(keep)
        if mask.dtype != bool or mask.shape != time.shape:
            raise ValueError("keep must be a boolean array as long as t")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(mask & inside) < 2:
            raise ValueError(f"fewer than two kept samples in [{start:g}, {stop:g}] s")
        time, voltage = time[mask], voltage[mask]
    even = np.linspace(start, stop, FIT_POINTS)
    slope, value = np.polyfit(even - stop, np.interp(even, time, voltage), 1)
    return float(slope), float(value)


@dataclasses.dataclass(frozen=True)
class Opening:
    """A switch opening: the time the gate passes half-way, the sensed
    voltage (in minus its rail) on the line fitted before the edge and read
    at that time, the line's slope, and the sensed voltage at the last
    sample with the gate at least 99 % closed."""
    time:  float
    value: float
    slope: float
    last:  float


def sensed(data, core):
    label = name(check_core(core))
    rail = data["v(vrect)"] if core[0] == "forward" else 0.0
    return data[f"v(in_{label})"] - rail


def closed(data, core):
    label = name(check_core(core))
    return measure.closed_fraction(data[f"v(gate_{label})"], data["v(vrect)"], core[0] == "forward")


def pin_current(data, core):
    """Current of the switch's own rail pin, forward conduction positive."""
    label = name(check_core(core))
    return early_sign(core[0]) * data[f"i(vpin_{label})"]


def opening(t, v_sensed, closed_fraction, after, width=FIT_WIDTH):
    """First opening after the time given. The line is fitted over the
    width that ends EDGE_GUARD before the edge, from the samples where the
    gate is at rest, because the drivers' supply current moves the rail
    within the last tens of ns before the gate moves."""
    time, (voltage, fraction) = _series(t, v_sensed=v_sensed, closed=closed_fraction)
    after = _scalar("after", after)
    edges = crossings(time, fraction, HALF_WAY, -1)
    edges = edges[edges >= after]
    if edges.size == 0:
        raise ValueError(f"the switch does not open after {after:g} s")
    edge = float(edges[0])
    end = edge - EDGE_GUARD
    if end - width < after:
        raise ValueError(f"the opening at {edge:g} s leaves no {width:g} s of ramp after {after:g} s")
    rest = fraction >= 1.0 - REST_SHARE
    slope, value = line_before(time, voltage, end, width, rest)
    held = np.nonzero((fraction >= measure.CLOSED_LEVEL) & (time <= edge))[0]
    if held.size == 0 or time[held[-1]] < end - width:
        raise ValueError(f"the switch is not fully closed before its opening at {edge:g} s")
    return Opening(edge, value + slope * EDGE_GUARD, slope, float(voltage[held[-1]]))


def reads_late(t, current, start):
    """True when the pin current through the tester's meter dips below the
    late limit between start and the end of the record."""
    time, (amps,) = _series(t, current=current)
    metered = measure.moving_average(time, amps, METER_WINDOW)
    return measure.reads_late(time, metered, start, time[-1])


def delay(turn_off, static, slope):
    """Time from the sensed voltage passing the static trip point to the
    opening, on a ramp where it moves at slope (V/s)."""
    turn_off, static, slope = (_scalar(label, value) for label, value in
                               (("turn_off", turn_off), ("static", static), ("slope", slope)))
    if slope == 0:
        raise ValueError("slope must not be zero")
    return (turn_off - static) / slope


# ============================================================================
# Ramp placement
# ============================================================================
# nominal comparator at tt, early side positive, to place the first ramps
NOMINAL_MID   = {"forward": 0.6e-3, "clamp": -0.1e-3}
NOMINAL_STEP  = {"forward": 1.33e-3, "clamp": 0.75e-3}
NOMINAL_OHM   = {"forward": 610.0, "clamp": 500.0}

# Each ramp runs at the rated slope over the lead before the predicted
# opening, so the comparator's lag has settled, and over the spread around
# it. The spread grows with the distance from the nearest code already read.
LEAD          = 3e-3
FIRST_SPREAD  = 10e-3
SPREAD        = 1.5e-3
SPREAD_CODE   = 0.5e-3
CLOSE_ABOVE   = 3e-6
LEAST_CURRENT = 8e-6
END_BELOW     = 1e-6

# The static trip point is read at 1/8 of the rated slope. The delay is
# constant over slopes (runs at 1, 1/2, 1/4 and 1/16 of it), so the reading
# carries 1/8 of the delay term, about 0.05 mV. At slow a switch opened
# before the first lead had run, so a trip point missed that way is read
# again with the wide lead.
STATIC_DIVIDE    = 8
STATIC_LEAD      = 0.8e-3
STATIC_WIDE_LEAD = 2.4e-3
STATIC_SPREAD    = 0.6e-3
NOMINAL_DELAY    = {"forward": 4.3e-6, "clamp": 1.5e-6}
CODE_MID         = 8


def predicted(core, code, readings):
    """Early-positive threshold expected at code from the codes read so far,
    and how far off it may be."""
    kind = core[0]
    known = sorted(each for (owner, each) in readings if owner == core)
    if not known:
        return NOMINAL_MID[kind] + (code - CODE_MID) * NOMINAL_STEP[kind], FIRST_SPREAD
    value = {each: early_sign(kind) * readings[(core, each)].value for each in known}
    below = [each for each in known if each <= code]
    above = [each for each in known if each >= code]
    if below and above and below[-1] != above[0]:
        low, high = below[-1], above[0]
        guess = value[low] + (value[high] - value[low]) * (code - low) / (high - low)
    else:
        nearest = min(known, key=lambda each: abs(each - code))
        guess = value[nearest] + (code - nearest) * NOMINAL_STEP[kind]
    distance = min(abs(each - code) for each in known)
    return guess, SPREAD + SPREAD_CODE * distance


def resistance(core, readings):
    """On-resistance from the drop's slope on the rated ramps read so far."""
    slopes = [abs(reading.slope) for (owner, _), reading in readings.items() if owner == core]
    return sum(slopes) / len(slopes) / RATED_RATE if slopes else NOMINAL_OHM[core[0]]


def rated_window(threshold, spread, ohm):
    """(high, slow, low) forced currents of a rated ramp around an
    early-positive threshold."""
    opening = threshold / ohm
    slow = max(opening + (spread + LEAD) / ohm, LEAST_CURRENT)
    return slow + CLOSE_ABOVE, slow, opening - spread / ohm - END_BELOW


def static_window(threshold, ohm, lead=STATIC_LEAD):
    """(high, slow, low) of a slow ramp through a static trip point, which
    the ramp passes lead (V) after it starts. A late trip point is reached
    by a fast fall from a forward current, because the switch must close
    onto forward current first."""
    opening = threshold / ohm
    slow = opening + lead / ohm
    return max(slow, LEAST_CURRENT) + CLOSE_ABOVE, slow, opening - STATIC_SPREAD / ohm


# ============================================================================
# Runs
# ============================================================================
class Sample:
    """The fixtures of one mismatch sample, and every reading taken."""

    def __init__(self, folder, cores, header, netlist, rail, temp, label):
        self.cores = [check_core(core) for core in cores]
        self.label = label
        self.fixture = Fixture(folder, self.cores, header, netlist, rail, temp, label)
        self.readings = {}
        self.late = {}
        self.statics = {}
        self.runs = 0

    def _run(self, windows, rate):
        starts = {}
        stop = 0.0
        for core, (code, window) in windows.items():
            self.fixture.set_code(core, code)
            points = ramp_points(core[0], self.fixture.rail, *window, rate=rate)
            self.fixture.set_ramp(core, points)
            starts[core] = ramp_start(points)
            stop = max(stop, ramp_end(points))
        data = self.fixture.run(stop + TAIL_TIME)
        self.runs += 1
        return data, starts

    def rated(self, codes, wide=()):
        """One rated ramp on every fixture, each at its code: the reading and
        the trim decision of each. The cores in wide get the spread of a
        first reading."""
        windows = {}
        for core in self.cores:
            guess, spread = predicted(core, codes[core], self.readings)
            if core in wide:
                spread = FIRST_SPREAD
            windows[core] = (codes[core], rated_window(guess, spread, resistance(core, self.readings)))
        data, starts = self._run(windows, RATED_RATE)
        decisions = {}
        for core in self.cores:
            time = data["time"]
            decisions[core] = reads_late(time, pin_current(data, core), starts[core])
            self.late[(core, codes[core])] = decisions[core]
            try:
                self.readings[(core, codes[core])] = opening(
                    time, sensed(data, core), closed(data, core), starts[core])
            except ValueError as error:
                # a trial code needs only its decision; a code that is read
                # later fails there
                self.readings.pop((core, codes[core]), None)
                print(f"{self.label}: {name(core)} code {codes[core]:2d}: no reading ({error})")
        return decisions

    def static(self, codes):
        """One slow ramp on every fixture through the static trip point
        expected from its reading at the rated slope. A switch that opens
        before the ramp has run long enough for a reading is read once more
        on a ramp with a longer lead."""
        pending = list(self.cores)
        for lead in (STATIC_LEAD, STATIC_WIDE_LEAD):
            windows = {}
            for core in self.cores:
                threshold = early_sign(core[0]) * self.readings[(core, codes[core])].value
                ohm = resistance(core, self.readings)
                windows[core] = (codes[core], static_window(threshold + NOMINAL_DELAY[core[0]] * RATED_RATE * ohm, ohm, lead))
            data, starts = self._run(windows, RATED_RATE / STATIC_DIVIDE)
            missed = []
            for core in pending:
                try:
                    self.statics[core] = opening(data["time"], sensed(data, core), closed(data, core), starts[core])
                except ValueError as error:
                    if lead == STATIC_WIDE_LEAD:
                        raise
                    print(f"{self.label}: {name(core)} code {codes[core]:2d}: no static reading ({error})")
                    missed.append(core)
            pending = missed
            if not pending:
                return


# ============================================================================
# Trim procedure
# ============================================================================
def trim(sample, between=None):
    """Four steps of successive approximation on every fixture at once, each
    on the sign of the reverse current through its own pin. between, if
    given, runs after the first step, which has every code at 8."""
    searches = {core: measure.TrimSearch() for core in sample.cores}
    history = []
    while not all(search.done for search in searches.values()):
        codes = {core: search.trial() for core, search in searches.items()}
        decisions = sample.rated(codes)
        for core, search in searches.items():
            search.record(decisions[core])
            history.append((core, codes[core], decisions[core]))
        if between is not None and len(history) == len(searches):
            between()
    found = {core: search.final() for core, search in searches.items()}
    read(sample, found)
    return found, history


def read(sample, codes):
    """Readings of every core at its code. A core whose switch did not open
    inside its ramp is read once more on a ramp as wide as the first."""
    missing = [core for core in sample.cores if (core, codes[core]) not in sample.readings]
    if missing:
        sample.rated(codes, wide=missing)
    for core in sample.cores:
        if (core, codes[core]) not in sample.readings:
            raise ValueError(f"{name(core)}: no reading at code {codes[core]}")
