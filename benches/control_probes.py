# ----------------------------------------------------------------------------
# control_probes.py    Ammeters on the comparators' terminal branches
# ----------------------------------------------------------------------------
from benches import netlist

# ============================================================================
# Terminal branches of the control
# ============================================================================
# The control is fed from vdd, except the comparators' input branches, whose
# channels end on the terminal. A control device is a MOS of a core with one
# channel end on in and a gate other than the power switch's.
CELLS = {"forward_core": ("xforward_a", "xforward_b"), "clamp_core": ("xclamp_a", "xclamp_b")}
TERMINAL = "in"
SWITCH_GATE = "gate"
PROBE = "vcontrol_"

ProbeError = netlist.NetlistError


def terminal_branches(text, cell):
    """(logical line index, name, terminal position) of every control device
    of a cell with a channel end on the terminal."""
    lines = netlist.logical_lines(text)
    first, last = netlist.subckt_span(lines, cell)
    found = []
    for number in range(first + 1, last):
        device = netlist.mos(lines[number][1])
        if device is None:
            continue
        name, (drain, gate, source, _), _, _ = device
        if gate == SWITCH_GATE:
            continue
        ends = [position for position, node in ((0, drain), (2, source)) if node == TERMINAL]
        if len(ends) == 2:
            raise ProbeError(f"{cell}: {name} has both channel ends on {TERMINAL}")
        if ends:
            found.append((number, name, ends[0]))
    if not found:
        raise ProbeError(f"{cell}: no control device on {TERMINAL}")
    return found


def probe_netlist(text, dut="xdut"):
    """The netlist with a 0 V source between the terminal and each control
    device on it, and the current vectors, each positive when drawn from the
    terminal."""
    lines = netlist.logical_lines(text)
    inserts = {}
    vectors = []
    for cell, instances in CELLS.items():
        probes = []
        for number, name, position in terminal_branches(text, cell):
            tokens = lines[number][1].split()
            probe = f"{PROBE}{name.lower()}"
            tokens[1 + position] = f"{TERMINAL}__{probe}"
            lines[number][1] = " ".join(tokens)
            inserts[number] = f"{probe} {TERMINAL} {TERMINAL}__{probe} 0"
            probes.append(probe)
        vectors += [f"i(v.{dut}.{instance}.{probe})" for instance in instances for probe in probes]
    return netlist.with_inserts(lines, inserts), vectors
