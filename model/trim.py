# ----------------------------------------------------------------------------
# trim.py    Two-pass trim procedure on the model's signs
# ----------------------------------------------------------------------------
from benches.measure import LATE_LIMIT_A, TrimSearch
from model import rectifier_model as rm

# the tester reads the vrect pin through a 2 us average
METER_WINDOW = 2e-6


def metered_reverse(current, source, window=METER_WINDOW):
    """Largest trailing average of the reverse current before a late opening
    at current (below zero); the reverse current rises from the zero at the
    source's slope and stops at the opening."""
    if current >= 0:
        return 0.0
    peak = -current
    duration = peak / source.zero_slope
    if duration >= window:
        return peak - source.zero_slope * window / 2.0
    return peak * duration / (2.0 * window)


def reads_late(parameters, codes, source, rail, core):
    pair = next(pair for pair in rm.PAIRS if core in pair)
    opening = rm.half_cycle(parameters, codes, source, rail, pair)["opening_a"]
    return metered_reverse(opening, source) > -LATE_LIMIT_A


def trim(parameters, source, rail):
    """Forward comparators with both clamps at code 0, then the clamps with
    both forward codes at 0, four successive-approximation steps each."""
    found = {}
    history = []
    for kind in rm.KINDS:
        searches = {core: TrimSearch() for core in rm.CORES if core[0] == kind}
        codes = {core: 0 for core in rm.CORES}
        while not all(search.done for search in searches.values()):
            for core, search in searches.items():
                codes[core] = search.trial()
            for core, search in searches.items():
                late = reads_late(parameters, codes, source, rail, core)
                search.record(late)
                history.append((core, codes[core], late))
        for core, search in searches.items():
            found[core] = search.final()
    return found, history


def misses(codes, thresholds, reverse_pct, threshold_limit=3e-3, reverse_limit=2.0):
    """Codes picked by the model that the transistors reject: a threshold
    beyond the limit at the code (block run), or more reverse charge than
    the limit in the rated transistor run, which gives one figure for both
    pairs and so lists every code."""
    found = []
    for core in rm.CORES:
        code = codes[core]
        value = thresholds[core][code]
        if abs(value) > threshold_limit:
            found.append((core, code, f"threshold {1e3 * value:+.2f} mV"))
    if reverse_pct > reverse_limit:
        for core in rm.CORES:
            found.append((core, codes[core], f"reverse charge {reverse_pct:.2f} %"))
    return found
