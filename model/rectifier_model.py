# ----------------------------------------------------------------------------
# rectifier_model.py    Loss and error model of the active bridge
# ----------------------------------------------------------------------------
import dataclasses
import math

import numpy as np

KINDS = ("forward", "clamp")
SIDES = ("a", "b")
CORES = tuple((kind, side) for kind in KINDS for side in SIDES)

# forward a closes with clamp b while the source drives ina positive
PAIRS = ((("forward", "a"), ("clamp", "b")), (("forward", "b"), ("clamp", "a")))

RAIL_BOUNDS = (0.05, 3.0)
BISECTIONS  = 60


# ============================================================================
# Source and parameters
# ============================================================================
@dataclasses.dataclass(frozen=True)
class Source:
    peak:        float = 50e-6
    frequency:   float = 500.0
    capacitance: float = 2e-9
    resistance:  float = 1e6

    @property
    def omega(self):
        return 2.0 * math.pi * self.frequency

    @property
    def zero_slope(self):
        """Rate at which the source current falls through zero, A/s."""
        return self.peak * self.omega


@dataclasses.dataclass(frozen=True)
class Comparator:
    """Block-run figures of one comparator. thresholds are the static trip
    points of each code, early-positive: above zero the switch opens while
    forward current still flows. turn_off_delay runs from the sensed drop
    passing the trip point to the gate edge, one for all codes or one a
    code."""
    thresholds:     tuple
    turn_off_delay: object
    turn_on_delay:  float

    def threshold(self, code):
        if not 0 <= code < len(self.thresholds):
            raise ValueError(f"code {code} outside 0..{len(self.thresholds) - 1}")
        return self.thresholds[code]

    def delay(self, code):
        self.threshold(code)
        if isinstance(self.turn_off_delay, (tuple, list)):
            if len(self.turn_off_delay) != len(self.thresholds):
                raise ValueError(f"{len(self.turn_off_delay)} turn-off delays for {len(self.thresholds)} codes")
            return self.turn_off_delay[code]
        return self.turn_off_delay


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Switch on-resistance and control current against the rail, and the
    four comparators, all from block runs at one corner."""
    rails:           tuple
    forward_ohm:     tuple
    clamp_ohm:       tuple
    quiescent_rails: tuple
    quiescent_a:     tuple
    comparators:     dict

    def on_resistance(self, kind, rail):
        table = self.forward_ohm if kind == "forward" else self.clamp_ohm
        return _interpolate(rail, self.rails, table, f"{kind} on-resistance")

    def quiescent(self, rail):
        return _interpolate(rail, self.quiescent_rails, self.quiescent_a, "quiescent current")


def _interpolate(x, points, values, what):
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size == 0 or points.size != values.size:
        raise ValueError(f"{what}: {points.size} points against {values.size} values")
    if not np.all(np.isfinite(values)) or not np.all(np.diff(points) > 0):
        raise ValueError(f"{what}: table is not finite and increasing in its rail")
    if points.size == 1:
        return float(values[0])
    # straight-line extension past the table ends
    if x <= points[0]:
        index = 0
    elif x >= points[-1]:
        index = points.size - 2
    else:
        return float(np.interp(x, points, values))
    slope = (values[index + 1] - values[index]) / (points[index + 1] - points[index])
    return float(values[index] + slope * (x - points[index]))


# ============================================================================
# Half cycle of the source
# ============================================================================
def source_charge(source):
    """Charge of one half cycle, 2 Ip / w."""
    return 2.0 * source.peak / source.omega


def swing_charge(source, rail):
    """Charge that moves the piezo capacitance from one rail to the other,
    2 Cp Vrect."""
    return 2.0 * source.capacitance * rail


def conduction_start(source, rail):
    """Phase at which the swing is done and a pair closes,
    1 - cos(theta0) = 2 Cp Vrect w / Ip."""
    cosine = 1.0 - swing_charge(source, rail) * source.omega / source.peak
    if cosine <= -1.0:
        raise ValueError(f"a {source.peak:g} A source cannot swing {source.capacitance:g} F to {rail:g} V")
    return math.acos(cosine)


def resistor_charge(source, rail, start):
    """Charge lost in the piezo's own resistance over a half cycle: the swing
    from -Vrect and the conduction at Vrect."""
    lift = source.peak / (source.omega * source.capacitance)
    swing = -rail * start + lift * (start - math.sin(start))
    conduction = rail * (math.pi - start)
    return (swing + conduction) / (source.omega * source.resistance)


def mean_square_current(source, start):
    """Mean square of the terminal current over a whole cycle, with each half
    conducting from theta0 to pi."""
    return source.peak ** 2 / math.pi * ((math.pi - start) / 2.0 + math.sin(2.0 * start) / 4.0)


def closing_slope(source, rail, start):
    """Rate at which the terminal voltage rises when the swing ends, V/s."""
    return (source.peak * math.sin(start) - rail / source.resistance) / source.capacitance


# ============================================================================
# Turn-off and turn-on of one comparator
# ============================================================================
def opening_current(comparator, code, resistance, source):
    """Switch current at the opening: the static trip point over the
    on-resistance, less the fall of the current during the turn-off delay.
    Below zero the switch opens late and has conducted in reverse."""
    return comparator.threshold(code) / resistance - source.zero_slope * comparator.delay(code)


def tail_charge(current, source):
    """Charge between the current zero and an opening at current, on a
    current that falls at the source's zero slope."""
    return current ** 2 / (2.0 * source.zero_slope)


def overshoot(comparator, code, slope):
    """How far the terminal passes its rail before the switch closes."""
    return max(0.0, comparator.threshold(code) + slope * comparator.turn_on_delay)


# ============================================================================
# Operating point
# ============================================================================
def half_cycle(parameters, codes, source, rail, pair):
    openings = {}
    resistance = 0.0
    for core in pair:
        own = parameters.on_resistance(core[0], rail)
        openings[core] = opening_current(parameters.comparators[core], codes[core], own, source)
        resistance += own
    # the first switch of the pair to open ends the conduction
    current = max(openings.values())
    tail = tail_charge(current, source)
    start = conduction_start(source, rail)
    slope = closing_slope(source, rail, start)
    lift = max(overshoot(parameters.comparators[core], codes[core], slope) for core in pair)
    return {
        "opening_a": current,
        "reverse_c": tail if current < 0 else 0.0,
        "early_c": tail if current > 0 else 0.0,
        "overshoot_v": lift,
        "resistance_ohm": resistance,
    }


def operating_point(parameters, codes, source, rail):
    """Charges and losses a cycle with the rail at the value given.

    Each half cycle carries 2 Ip / w, of which 2 Cp Vrect swings the piezo
    and the piezo resistance takes its share. A late opening draws its
    reverse charge from the rail and shortens the next swing by as much, and
    an early opening leaves its tail on the piezo for the next swing to undo,
    so the rail loses twice the tail either way."""
    start = conduction_start(source, rail)
    halves = [half_cycle(parameters, codes, source, rail, pair) for pair in PAIRS]
    available = 2.0 * (source_charge(source) - swing_charge(source, rail) - resistor_charge(source, rail, start))
    lost = sum(half["reverse_c"] + half["early_c"] for half in halves)
    delivered = available - 2.0 * lost
    forward = available - sum(2.0 * half["early_c"] + half["reverse_c"] for half in halves)
    reverse = sum(half["reverse_c"] for half in halves)

    # losses in watts
    square = mean_square_current(source, start) / 2.0
    conduction = sum(square * half["resistance_ohm"] for half in halves)
    control = rail * parameters.quiescent(rail)
    closing = sum(0.5 * source.capacitance * half["overshoot_v"] ** 2 for half in halves) * source.frequency
    return {
        "rail_v": rail,
        "start_rad": start,
        "delivered_a": delivered * source.frequency,
        "forward_c": forward,
        "reverse_c": reverse,
        "reverse_pct": 100.0 * reverse / forward if forward > 0 else math.inf,
        "conduction_w": conduction,
        "control_w": control,
        "overshoot_w": closing,
        "openings_a": [half["opening_a"] for half in halves],
    }


def held_rail(parameters, codes, source, rail):
    """Efficiency with a load that holds the rail: what reaches the rail less
    the control current, over that plus the losses in the bridge."""
    point = operating_point(parameters, codes, source, rail)
    load = point["delivered_a"] * rail - point["control_w"]
    losses = point["control_w"] + point["conduction_w"] + point["overshoot_w"]
    point["load_w"] = load
    point["efficiency_pct"] = 100.0 * load / (load + losses) if load > 0 else 0.0
    return point


def resistive_load(parameters, codes, source, load):
    """Rail at which the load draws what the bridge delivers, by bisection,
    and the efficiency there."""
    def surplus(rail):
        point = operating_point(parameters, codes, source, rail)
        return point["delivered_a"] - parameters.quiescent(rail) - rail / load

    low, high = RAIL_BOUNDS
    # the swing caps the rail where 2 Cp Vrect reaches 2 Ip / w
    high = min(high, 0.999 * source.peak / (source.omega * source.capacitance))
    if surplus(low) <= 0:
        raise ValueError(f"no rail above {low} V under {load:g} ohm")
    if surplus(high) >= 0:
        raise ValueError(f"rail above {high:.3f} V under {load:g} ohm")
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        if surplus(middle) > 0:
            low = middle
        else:
            high = middle
    point = held_rail(parameters, codes, source, 0.5 * (low + high))
    point["load_w"] = point["rail_v"] ** 2 / load
    return point
