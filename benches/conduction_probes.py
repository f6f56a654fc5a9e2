# ----------------------------------------------------------------------------
# conduction_probes.py    Ammeters on the conduction devices of a netlist
# ----------------------------------------------------------------------------
from pathlib import Path

from benches import netlist

# ============================================================================
# Conduction paths
# ============================================================================
# A conduction device is a MOS whose channel joins a terminal net to the rail
# or to pgnd. In a cell with series paths it may instead reach an internal
# net from which further channels lead to exactly one supply and to nothing
# else but the same terminal, so its ammeter carries the whole path. Forward
# current flows from the terminal into a device on the rail and out of a
# device on pgnd. A path is one instance of the top.
CELLS = {
    "forward_core":     {"terminals": ("in",), "gate": "gate", "series": False},
    "clamp_core":       {"terminals": ("in",), "gate": "gate", "series": False},
    "coldstart_bridge": {"terminals": ("ina", "inb"), "gate": None, "series": True},
}
SUPPLY_SIGN = {"vrect": 1, "pgnd": -1}
PATHS = {"xforward_a": "forward_a", "xforward_b": "forward_b", "xclamp_a": "clamp_a",
         "xclamp_b": "clamp_b", "xcold": "bridge"}
WIDTH_TOLERANCE = 0.01
PROBE = "vprobe_"

ProbeError = netlist.NetlistError


# ============================================================================
# Conduction devices
# ============================================================================
def conduction_devices(text, cell):
    """Conduction devices of a cell in a netlist: (logical line index, name,
    terminal position, terminal, supply, model, w, l, series), series being
    the sorted models of the devices behind it on a series path."""
    if cell not in CELLS:
        raise ProbeError(f"{cell}: not a cell with conduction paths")
    rule = CELLS[cell]
    lines = netlist.logical_lines(text)
    first, last = netlist.subckt_span(lines, cell)
    ports = {port.lower() for port in lines[first][1].split()[2:]}
    devices = []
    for number in range(first + 1, last):
        device = netlist.mos(lines[number][1])
        if device is not None:
            devices.append((number, device))

    found = []
    for number, (name, (drain, gate, source, _), model, params) in devices:
        for position, terminal, other in ((0, drain, source), (2, source, drain)):
            if terminal not in rule["terminals"]:
                continue
            if rule["gate"] is not None and gate != rule["gate"]:
                continue
            if other in SUPPLY_SIGN:
                supply, series = other, ()
            elif rule["series"] and other not in ports:
                reached = _series_path(devices, other, terminal, ports, cell)
                if reached is None:
                    continue
                supply, series = reached
            else:
                continue
            width = netlist.width(name, params)
            length = netlist.number(name, params, "l")
            found.append((number, name, position, terminal, supply, model, width, length, series))
    return found


def _series_path(devices, start, terminal, ports, cell):
    """(supply, models) reached from an internal net through the channels of
    the devices behind it, or None where no supply is reached. A path that
    reaches a second supply or another port is not measured whole by an
    ammeter at the terminal, so it fails."""
    nets, todo, models, supplies = {start}, [start], set(), set()
    while todo:
        net = todo.pop()
        for _, (name, (drain, _, source, _), model, _) in devices:
            if net not in (drain, source):
                continue
            other = source if net == drain else drain
            if other == terminal:
                continue
            models.add(model)
            if other in SUPPLY_SIGN:
                supplies.add(other)
            elif other in ports:
                raise ProbeError(f"{cell}: {name} joins the path from {terminal} to {other}")
            elif other not in nets:
                nets.add(other)
                todo.append(other)
    if not supplies:
        return None
    if len(supplies) > 1:
        raise ProbeError(f"{cell}: the path from {terminal} through {start} reaches {sorted(supplies)}")
    return supplies.pop(), tuple(sorted(models))


def _groups(devices, cell):
    """Total width and the lengths of each (terminal, supply, model, series) group."""
    groups = {}
    for _, name, _, terminal, supply, model, width, length, series in devices:
        key = (terminal, supply, model, series)
        total, lengths = groups.get(key, (0.0, set()))
        groups[key] = (total + width, lengths | {round(length, 6)})
    if not groups:
        raise ProbeError(f"{cell}: no conduction device")
    return groups


def check_against_schematic(devices, schematic_devices, cell):
    """The netlist must hold the schematic's conduction devices: the same
    groups, the same lengths and the same total width within 1 %."""
    drawn = _groups(devices, cell)
    schematic = _groups(schematic_devices, cell)
    if set(drawn) != set(schematic):
        raise ProbeError(f"{cell}: conduction devices {sorted(drawn)} in the netlist, "
                         f"{sorted(schematic)} in the schematic")
    for key, (width, lengths) in schematic.items():
        found, found_lengths = drawn[key]
        if abs(found - width) > WIDTH_TOLERANCE * width:
            raise ProbeError(f"{cell}: {key} has W {found:g} um in the netlist, {width:g} um in the schematic")
        if found_lengths != lengths:
            raise ProbeError(f"{cell}: {key} has L {sorted(found_lengths)} in the netlist, {sorted(lengths)} in the schematic")


# ============================================================================
# Probed copy
# ============================================================================
def top_instances(top_text):
    """Instance name to cell of every conduction cell placed in the top."""
    placed = {}
    for _, line in netlist.logical_lines(top_text):
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and tokens[-1].lower() in CELLS:
            placed[tokens[0].lower()] = tokens[-1].lower()
    if set(placed) != set(PATHS):
        raise ProbeError(f"top places {sorted(placed)}, expected {sorted(PATHS)}")
    return placed


def probe_netlist(text, cells_folder, top_text, dut="xdut"):
    """The netlist with a 0 V source between each conduction device and its
    terminal net, and the paths: name to a list of (sign, [current vectors])
    branches, one a (terminal, supply) pair of the instance."""
    cells_folder = Path(cells_folder)
    lines = netlist.logical_lines(text)
    inserts = {}
    branches_of_cell = {}
    for cell in CELLS:
        devices = conduction_devices(text, cell)
        schematic = cells_folder / f"{cell}.spice"
        if not schematic.is_file():
            raise ProbeError(f"{schematic}: no such file")
        check_against_schematic(devices, conduction_devices(schematic.read_text(), cell), cell)
        branches = {}
        for number, name, position, terminal, supply, *_ in devices:
            tokens = lines[number][1].split()
            node_index = 1 + position
            if tokens[node_index].lower() != terminal:
                raise ProbeError(f"{cell}: {name} does not list {terminal} where expected")
            probe = f"{PROBE}{name.lower()}"
            tokens[node_index] = f"{terminal}__{probe}"
            lines[number][1] = " ".join(tokens)
            inserts[number] = f"{probe} {terminal} {terminal}__{probe} 0"
            branches.setdefault((terminal, supply), []).append(probe)
        branches_of_cell[cell] = branches

    paths = {}
    for instance, cell in top_instances(top_text).items():
        paths[PATHS[instance]] = [
            (SUPPLY_SIGN[supply], [f"i(v.{dut}.{instance}.{probe})" for probe in probes])
            for (terminal, supply), probes in sorted(branches_of_cell[cell].items())]
    return netlist.with_inserts(lines, inserts), paths


def vectors(paths):
    return [vector for branches in paths.values() for _, names in branches for vector in names]

