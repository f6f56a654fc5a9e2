# ----------------------------------------------------------------------------
# netlist.py    Reading devices and subcircuits from SPICE text
# ----------------------------------------------------------------------------
import re


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with their continuations joined, each with the index of its first physical line."""
    joined = []
    for index, line in enumerate(text.splitlines()):
        if line.startswith("+") and joined:
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([index, line])
    return joined


def mos(line):
    """(name, nodes, model, params) of a four-terminal X or M line, else None."""
    tokens = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].split()
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    positional = [token for token in tokens[1:] if "=" not in token]
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
    if len(positional) != 5 or "fet" not in positional[4].lower():
        return None
    return tokens[0], [node.lower() for node in positional[:4]], positional[4].lower(), params


def number(device, params, key):
    if key not in params:
        raise NetlistError(f"{device}: no {key}")
    try:
        return float(params[key])
    except ValueError:
        raise NetlistError(f"{device}: {key}={params[key]} is not a plain number") from None


def width(device, params):
    """Channel width in um, times the instance's multiplier m where it has one."""
    total = number(device, params, "w")
    if "m" in params:
        total *= number(device, params, "m")
    return total


def subckt_span(lines, cell):
    """(first, last) logical line numbers of the one definition of cell, its
    .subckt and .ends lines included."""
    span = None
    first = None
    for number_, (_, line) in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if span is not None or first is not None:
                raise NetlistError(f"{cell}: defined twice")
            first = number_
        elif keyword == ".ends" and first is not None:
            span, first = (first, number_), None
    if first is not None:
        raise NetlistError(f"{cell}: no .ends")
    if span is None:
        raise NetlistError(f"{cell}: no subcircuit in the netlist")
    return span


def with_inserts(lines, inserts):
    """Text of logical lines, each line whose number is in inserts followed
    by the line given there."""
    out = []
    for number, (_, line) in enumerate(lines):
        out.append(line)
        if number in inserts:
            out.append(inserts[number])
    return "\n".join(out) + "\n"
