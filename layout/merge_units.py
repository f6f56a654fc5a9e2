#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_units.py    Parallel units of an extraction as multiplied devices
# ----------------------------------------------------------------------------
# Magic writes every drawn unit as its own instance, so a 40-unit branch costs
# ngspice forty device evaluations a Newton step. Units whose channels join
# the same two nets with the same gate, body, model, W and L are one device
# electrically. Each such group becomes one instance with m = N for the
# current and mult = N, which the kit's models divide the mismatch draw by
# (AGAUSS / sqrt(l w mult)), so the group keeps the spread of N independent
# units. W stays the unit's, so the corner shift, which the models take from
# the instance width, is the drawn unit's. Junction areas and perimeters are
# averaged over the group, so their sums are kept. Capacitors, resistors and
# every other line pass unchanged.
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import netlist  # noqa: E402

JUNCTIONS = ("ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def unit_key(device):
    """(key, params) with drain and source put in name order, the junctions
    swapped with them."""
    name, (drain, gate, source, body), model, params = device
    if "m" in params or "mult" in params:
        raise netlist.NetlistError(f"{name}: already multiplied")
    for key in ("w", "l", *JUNCTIONS):
        netlist.number(name, params, key)
    if source < drain:
        drain, source = source, drain
        params = {SWAPPED.get(key, key): value for key, value in params.items()}
    extra = tuple(sorted((key, value) for key, value in params.items() if key not in JUNCTIONS + ("w", "l")))
    return (drain, gate, source, body, model, params["w"], params["l"], extra), params


def merged(text):
    """The netlist with its parallel units merged, and (devices before, after)."""
    out = []
    groups = {}
    order = []
    before = 0
    for _, line in netlist.logical_lines(text):
        device = netlist.mos(line)
        if device is None:
            if line.split()[:1] and line.split()[0].lower() == ".ends":
                out.extend(_group_lines(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        before += 1
        key, params = unit_key(device)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((device[0], params))
    if groups:
        raise netlist.NetlistError("devices after the last .ends")
    after = sum(1 for line in out if netlist.mos(line) is not None)
    return "\n".join(out) + "\n", (before, after)


def _group_lines(groups, order):
    lines = []
    for key in order:
        drain, gate, source, body, model, width, length, extra = key
        members = groups[key]
        count = len(members)
        junctions = {name: sum(float(params[name]) for _, params in members) / count for name in JUNCTIONS}
        fields = [members[0][0], drain, gate, source, body, model]
        fields += [f"{name}={junctions[name]:.6g}" for name in JUNCTIONS]
        fields += [f"w={width}", f"l={length}"]
        fields += [f"{name}={value}" for name, value in extra]
        if count > 1:
            fields += [f"m={count}", f"mult={count}"]
        lines.append(" ".join(fields))
    return lines


def main(source, target):
    text, (before, after) = merged(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* {Path(source).name} with its parallel units merged by layout/merge_units.py\n" + text)
    print(f"merge_units: {source}: {before} devices, {after} after merging")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_units.py EXTRACTED MERGED")
    try:
        main(*sys.argv[1:])
    except (netlist.NetlistError, OSError) as error:
        sys.exit(f"merge_units: {error}")
