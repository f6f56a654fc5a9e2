# ----------------------------------------------------------------------------
# measure.py    Waveform measurements and trim logic of the benches
# ----------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

LATE_LIMIT_A = -1e-6
OPEN_LEVEL   = 0.9
CLOSED_LEVEL = 0.99
TRIM_BITS    = (8, 4, 2, 1)
TRIM_MAX     = 15
TRIM_KINDS   = ("forward", "clamp")
TRIM_SIDES   = ("a", "b")


# ============================================================================
# Input checks
# ============================================================================
def _array(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _scalar(name, value):
    if value is None or isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _flag(name, value):
    if not isinstance(value, (bool, np.bool_)):
        raise ValueError(f"{name} must be True or False, got {value!r}")
    return bool(value)


def _series(t, **signals):
    time = _array("t", t)
    if time.size < 2:
        raise ValueError("t needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("t is not strictly increasing")
    arrays = []
    for name, values in signals.items():
        array = _array(name, values)
        if array.size != time.size:
            raise ValueError(f"{name} has {array.size} points, t has {time.size}")
        arrays.append(array)
    return time, arrays


def _window(time, t0, t1):
    start = _scalar("t0", t0)
    stop = _scalar("t1", t1)
    if not start < stop:
        raise ValueError(f"window [{start:g}, {stop:g}] s is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:g}, {stop:g}] s is not inside the data "
                         f"[{time[0]:g}, {time[-1]:g}] s")
    return start, stop


# ============================================================================
# Interpolation and integration
# ============================================================================
def _clip(time, arrays, start, stop):
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = [np.concatenate(([np.interp(start, time, array)], array[inside],
                               [np.interp(stop, time, array)]))
               for array in arrays]
    return clipped_time, clipped


def _trapezoid(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def _with_crossings(time, values, level):
    # Points are added where the linear interpolant crosses the level, so
    # the positive and negative parts integrate exactly.
    offset = values - level
    crossing = np.nonzero(offset[:-1] * offset[1:] < 0)[0]
    if crossing.size == 0:
        return time, values
    fraction = offset[crossing] / (offset[crossing] - offset[crossing + 1])
    crossing_time = time[crossing] + fraction * (time[crossing + 1] - time[crossing])
    return (np.insert(time, crossing + 1, crossing_time),
            np.insert(values, crossing + 1, level))


def _sign_changes(offset):
    # Samples exactly on the level are dropped, so a touch is no edge.
    sign = np.sign(offset)
    sign = sign[sign != 0]
    return int(np.count_nonzero(sign[1:] != sign[:-1]))


# ============================================================================
# ngspice wrdata files
# ============================================================================
def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if path is None:
        raise ValueError("wrdata path is missing")
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if len(names) < 2:
        raise ValueError(f"{path}: header names no vector beside the scale")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a name")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, "
                             f"header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: row {number} is not numeric") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return {name: data[:, column].copy() for column, name in enumerate(names)}


# ============================================================================
# Windows
# ============================================================================
def whole_cycles(t_end, period, count):
    """The last count whole periods ending at t_end, oldest first."""
    end = _scalar("t_end", t_end)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"count must be an integer, got {count!r}")
    if count < 1:
        raise ValueError("count must be at least 1")
    if end - count * period < -1e-9 * period:
        raise ValueError(f"{count} periods of {period:g} s do not fit before {end:g} s")

    windows = []
    for index in range(count):
        start = max(end - (count - index) * period, 0.0)
        stop = end - (count - index - 1) * period
        windows.append((start, stop))
    return windows


def trim_window(kind, side, t_cycle_start, period):
    """Window holding the turn-off of a switch for a source current Ip*sin
    pushed into ina from t_cycle_start."""
    if kind not in TRIM_KINDS:
        raise ValueError(f"kind must be one of {TRIM_KINDS}, got {kind!r}")
    if side not in TRIM_SIDES:
        raise ValueError(f"side must be one of {TRIM_SIDES}, got {side!r}")
    start = _scalar("t_cycle_start", t_cycle_start)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")

    # forward a and clamp b conduct in the first half cycle
    first_half = (kind == "forward") == (side == "a")
    if first_half:
        return (start + 0.25 * period, start + 0.75 * period)
    return (start + 0.75 * period, start + 1.25 * period)


# ============================================================================
# Rail settling
# ============================================================================
def rail_drift(t, v, t_end, period):
    """Change of v over the whole period that ends at t_end, in volts."""
    time, (voltage,) = _series(t, v=v)
    period = _scalar("period", period)
    if period <= 0:
        raise ValueError("period must be positive")
    end = _scalar("t_end", t_end)
    start, stop = _window(time, end - period, end)
    return float(np.interp(stop, time, voltage) - np.interp(start, time, voltage))


def secant(x0, f0, x1, f1):
    """Next estimate of the root of f from two points."""
    x0, f0, x1, f1 = (_scalar(name, value) for name, value in
                      (("x0", x0), ("f0", f0), ("x1", x1), ("f1", f1)))
    if f1 == f0:
        raise ValueError(f"secant: f is {f1:g} at both {x0:g} and {x1:g}")
    return x1 - f1 * (x1 - x0) / (f1 - f0)


# ============================================================================
# Energy and efficiency
# ============================================================================
def energy(t, v, i, t0, t1):
    """Integral of v*i over [t0, t1], in joules."""
    time, arrays = _series(t, v=v, i=i)
    start, stop = _window(time, t0, t1)
    time, (voltage, current) = _clip(time, arrays, start, stop)
    return _trapezoid(time, voltage * current)


def efficiency_pct(t, v_ina, v_inb, i_ina, i_inb, v_rect, i_load, c_rail, t0, t1):
    """Load energy plus the rail's stored energy gain over the input energy."""
    time, arrays = _series(t, v_ina=v_ina, v_inb=v_inb, i_ina=i_ina,
                           i_inb=i_inb, v_rect=v_rect, i_load=i_load)
    capacitance = _scalar("c_rail", c_rail)
    if capacitance < 0:
        raise ValueError("c_rail must not be negative")
    start, stop = _window(time, t0, t1)
    time, (ina, inb, current_a, current_b, rail, load) = _clip(time, arrays, start, stop)

    energy_in = _trapezoid(time, ina * current_a + inb * current_b)
    if energy_in <= 0:
        raise ValueError(f"input energy {energy_in:g} J is not positive")
    energy_load = _trapezoid(time, rail * load)
    energy_stored = 0.5 * capacitance * (rail[-1] ** 2 - rail[0] ** 2)
    return 100.0 * (energy_load + energy_stored) / energy_in


# ============================================================================
# Conduction
# ============================================================================
def charges(t, i, t0, t1):
    """(forward, reverse) charge of a pin current, both positive, in coulombs."""
    time, arrays = _series(t, i=i)
    start, stop = _window(time, t0, t1)
    time, (current,) = _clip(time, arrays, start, stop)
    time, current = _with_crossings(time, current, 0.0)
    forward = _trapezoid(time, np.maximum(current, 0.0))
    reverse = -_trapezoid(time, np.minimum(current, 0.0))
    return forward, reverse


def drawn_average(t, i, t0, t1):
    """Mean over [t0, t1] of the part of a current drawn from a source, in
    amperes. i is positive when drawn; current pushed back into the source
    counts as zero, so it never lowers the figure."""
    drawn, _ = charges(t, i, t0, t1)
    return drawn / (_scalar("t1", t1) - _scalar("t0", t0))


def reverse_pct(t, i, t0, t1):
    forward, reverse = charges(t, i, t0, t1)
    if forward <= 0:
        raise ValueError("no forward charge in the window")
    return 100.0 * reverse / forward


def backward_charge(t, sign, currents, t0, t1):
    """Charge, positive, carried against the forward direction of one
    conduction branch: the part of sign times the sum of its finger
    currents that lies below zero."""
    if isinstance(sign, (bool, np.bool_)) or sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, got {sign!r}")
    if currents is None or len(currents) == 0:
        raise ValueError("a branch needs at least one current")
    time, arrays = _series(t, **{f"finger {index}": values for index, values in enumerate(currents)})
    _, reverse = charges(time, sign * np.sum(arrays, axis=0), t0, t1)
    return reverse


def reverse_split_pct(t, i_rect, paths, t0, t1):
    """(sum, split): the backward charge of each conduction path as a share
    of the forward charge at the rail pin, in percent, and their sum. A path
    is a list of (sign, [finger currents]) branches."""
    if not paths:
        raise ValueError("no conduction paths given")
    forward, _ = charges(t, i_rect, t0, t1)
    if forward <= 0:
        raise ValueError("no forward charge in the window")
    split = {}
    for name, branches in paths.items():
        if not branches:
            raise ValueError(f"path {name} has no branch")
        charge = sum(backward_charge(t, sign, currents, t0, t1) for sign, currents in branches)
        split[name] = 100.0 * charge / forward
    return sum(split.values()), split


def moving_average(t, values, width):
    """Mean of values over the trailing window [t - width, t] at each time
    point, as a current meter of limited bandwidth reads it. The first width
    of the record averages over what there is."""
    time, (array,) = _series(t, values=values)
    width = _scalar("width", width)
    if width <= 0:
        raise ValueError("width must be positive")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (array[1:] + array[:-1]) * np.diff(time))))
    start = np.maximum(time - width, time[0])
    span = time - start
    behind = integral - np.interp(start, time, integral)
    return np.divide(behind, span, out=array.copy(), where=span > 0)


def reads_late(t, i_rect, t0, t1, limit=LATE_LIMIT_A):
    """True when the vrect pin current dips below limit inside the window."""
    time, arrays = _series(t, i_rect=i_rect)
    start, stop = _window(time, t0, t1)
    limit = _scalar("limit", limit)
    samples = int(np.count_nonzero((time >= start) & (time <= stop)))
    if samples < 2:
        raise ValueError(f"window [{start:g}, {stop:g}] s holds {samples} samples")
    _, (current,) = _clip(time, arrays, start, stop)
    return bool(current.min() < limit)


# ============================================================================
# Gate edges and thresholds
# ============================================================================
def edges(t, v, level, t0, t1):
    """Crossings of level, either direction, inside [t0, t1]."""
    time, arrays = _series(t, v=v)
    level = _scalar("level", level)
    start, stop = _window(time, t0, t1)
    _, (voltage,) = _clip(time, arrays, start, stop)
    return _sign_changes(voltage - level)


def edges_per_cycle(t, v, level, windows):
    if windows is None or len(windows) == 0:
        raise ValueError("no windows given")
    counts = []
    for window in windows:
        if len(window) != 2:
            raise ValueError(f"window {window!r} is not a (t0, t1) pair")
        counts.append(edges(t, v, level, window[0], window[1]))
    return counts


def closed_fraction(v_gate, v_rail, pmos):
    """How far a power switch is closed, 1 fully and 0 open, from its gate:
    a PMOS switch closes with its gate low, an NMOS switch with it high."""
    gate = _array("v_gate", v_gate)
    rail = _array("v_rail", v_rail)
    if gate.size != rail.size:
        raise ValueError(f"v_gate has {gate.size} points, v_rail has {rail.size}")
    if np.any(rail <= 0):
        raise ValueError("v_rail must be positive")
    fraction = gate / rail
    return 1.0 - fraction if _flag("pmos", pmos) else fraction


def opening_reading(t, v_diff, closed, partner_closed, after, level=OPEN_LEVEL):
    """(time, v_diff, partner on) at the first opening of a switch after the
    time given. The opening is where its closed fraction falls through
    level, and v_diff is read at the last point before the gate began to
    move, because the terminal leaves the switch's drop within the gate
    edge. The partner counts as on while its closed fraction is above one
    half."""
    time, (difference, own, partner) = _series(t, v_diff=v_diff, closed=closed,
                                               partner_closed=partner_closed)
    after = _scalar("after", after)
    level = _scalar("level", level)
    if not 0 < level < CLOSED_LEVEL:
        raise ValueError(f"level must lie between 0 and {CLOSED_LEVEL}, got {level:g}")

    offset = own - level
    falling = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0) & (time[:-1] >= after))[0]
    if falling.size == 0:
        raise ValueError(f"the switch does not open after {after:g} s")
    low = falling[0]
    fraction = offset[low] / (offset[low] - offset[low + 1])
    moment = float(time[low] + fraction * (time[low + 1] - time[low]))
    held = np.nonzero(own[:low + 1] >= CLOSED_LEVEL)[0]
    if held.size == 0 or time[held[-1]] < after:
        raise ValueError(f"the switch is not fully closed before its opening at {moment:g} s")
    partner_on = bool(np.interp(moment, time, partner) > 0.5)
    return moment, float(difference[held[-1]]), partner_on


def opening_times(t, closed, after, level=OPEN_LEVEL):
    """Every time after the one given at which a switch's closed fraction
    falls through level."""
    time, (own,) = _series(t, closed=closed)
    after = _scalar("after", after)
    level = _scalar("level", level)
    offset = own - level
    falling = np.nonzero((offset[:-1] > 0) & (offset[1:] <= 0) & (time[:-1] >= after))[0]
    fraction = offset[falling] / (offset[falling] - offset[falling + 1])
    return time[falling] + fraction * (time[falling + 1] - time[falling])


def nearest_lags(times, references):
    """For each time, its signed distance from the nearest reference time."""
    moments = np.atleast_1d(np.asarray(times, dtype=float))
    marks = _array("references", references)
    if moments.size and not np.all(np.isfinite(moments)):
        raise ValueError("times holds non-finite values")
    return np.array([moment - marks[np.argmin(np.abs(marks - moment))] for moment in moments])


def held_at_requests(t, request, closed, level, after):
    """How many rises of a request through level, after the time given,
    find the switch still closed."""
    time, (twin, own) = _series(t, request=request, closed=closed)
    level = _scalar("level", level)
    after = _scalar("after", after)
    offset = twin - level
    rising = np.nonzero((offset[:-1] < 0) & (offset[1:] >= 0) & (time[:-1] >= after))[0]
    fraction = offset[rising] / (offset[rising] - offset[rising + 1])
    moments = time[rising] + fraction * (time[rising + 1] - time[rising])
    return int(np.count_nonzero(np.interp(moments, time, own) > OPEN_LEVEL))


# ============================================================================
# Trim search
# ============================================================================
class TrimSearch:
    """Successive approximation of one 4-bit code, 0 latest turn-off, 15
    earliest."""

    def __init__(self):
        self.code = 0
        self.history = []
        self._step = 0
        self._trial = None

    @property
    def done(self):
        return self._step == len(TRIM_BITS)

    def trial(self):
        if self.done:
            raise RuntimeError("trim search already has its four steps")
        self._trial = self.code | TRIM_BITS[self._step]
        return self._trial

    def record(self, late):
        if self._trial is None:
            raise RuntimeError("record() needs a trial() first")
        late = _flag("late", late)
        if late:
            self.code = self._trial
        self.history.append((self._trial, late))
        self._trial = None
        self._step += 1

    def final(self):
        # The lowest tested code that read early is the kept code plus one.
        if not self.done:
            raise RuntimeError(f"trim search has {self._step} of {len(TRIM_BITS)} steps")
        return min(self.code + 1, TRIM_MAX)


# ============================================================================
# Worst cases
# ============================================================================
def worst(values, key):
    """The value with the largest key; the first one wins a tie."""
    array = _array("values", values)
    scores = [key(value) for value in array]
    return float(array[int(np.argmax(scores))])


def largest_abs(values):
    return worst(values, abs)


def largest(values):
    return worst(values, lambda value: value)


def smallest(values):
    return worst(values, lambda value: -value)
