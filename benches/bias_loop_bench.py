#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_loop_bench.py    Loop gain of the bias beta multiplier
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches import netlist  # noqa: E402
from benches.ngspice_session import Session, SimulationError, VectorError  # noqa: E402

# ============================================================================
# Loop break
# ============================================================================
# The loop is broken at the gate of XM2, the lvt device whose channel joins
# vgp and vr. A drawn bias has no port there, so the bench writes an opened
# copy of the cell with the gate of every such finger on a new port.
CELL            = "bias"
OPENED          = "bias_open"
BREAK_MODEL     = "sky130_fd_pr__nfet_01v8_lvt"
BREAK_CHANNEL   = {"vgp", "vr"}
BREAK_GATE      = "vgn"
LOOP_PORT       = "loop"
WIDTH_TOLERANCE = 0.01

# running reference: both copies within 1 % and above 30 nA, ready asserted
MIN_REFERENCE   = 30e-9
MATCH           = 0.01


def break_devices(lines, span):
    """(logical line number, name, w, l) of every finger of the broken device."""
    found = []
    for number in range(span[0] + 1, span[1]):
        device = netlist.mos(lines[number][1])
        if device is None:
            continue
        name, (drain, gate, source, _), model, params = device
        if model == BREAK_MODEL and {drain, source} == BREAK_CHANNEL:
            if gate != BREAK_GATE:
                raise netlist.NetlistError(f"{name}: gate on {gate}, expected {BREAK_GATE}")
            found.append((number, name, netlist.width(name, params), netlist.number(name, params, "l")))
    if not found:
        raise netlist.NetlistError(f"{CELL}: no {BREAK_MODEL} between {sorted(BREAK_CHANNEL)}")
    return found


def check_against_schematic(found, schematic):
    width = sum(device[2] for device in found)
    expected = sum(device[2] for device in schematic)
    if abs(width - expected) > WIDTH_TOLERANCE * expected:
        raise netlist.NetlistError(f"{CELL}: the broken device has W {width:g} um, {expected:g} um in the schematic")
    lengths = {round(device[3], 6) for device in found}
    if lengths != {round(device[3], 6) for device in schematic}:
        raise netlist.NetlistError(f"{CELL}: the broken device has L {sorted(lengths)}, not the schematic's")


def opened_cell(text, schematic_text):
    """The cell as OPENED, with ports loop and vgn added, and the names of the
    fingers whose gates moved to loop."""
    lines = netlist.logical_lines(text)
    span = netlist.subckt_span(lines, CELL)
    found = break_devices(lines, span)
    schematic_lines = netlist.logical_lines(schematic_text)
    check_against_schematic(found, break_devices(schematic_lines, netlist.subckt_span(schematic_lines, CELL)))

    nets = set()
    for number in range(span[0] + 1, span[1]):
        device = netlist.mos(lines[number][1])
        if device is not None:
            nets.update(device[1])
    for net in (BREAK_GATE, LOOP_PORT):
        if (net in nets) != (net == BREAK_GATE):
            raise netlist.NetlistError(f"{CELL}: net {net} {'missing' if net == BREAK_GATE else 'already used'}")

    header = lines[span[0]][1].split()
    out = [" ".join([header[0], OPENED, *header[2:], LOOP_PORT, BREAK_GATE])]
    moved = {number for number, *_ in found}
    for number in range(span[0] + 1, span[1] + 1):
        tokens = lines[number][1].split()
        if number in moved:
            tokens[2] = LOOP_PORT
        out.append(" ".join(tokens))
    return "\n".join(out) + "\n", [name.lower() for _, name, *_ in found]


# ============================================================================
# Deck
# ============================================================================
DECK = """* bias loop gain, opened at the gate of XM2
.include {header}
.include {netlist}
{opened}
* supply, enable and loads
vdd    vdd   0    {vdd}
ren    vdd   en   100k
cready ready 0    20f
xdut   vdd 0 en ready ifa ifb ica icb loop vgn {opened_name}
xlfa   ifa   ifa  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlfb   ifb   ifb  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlca   ica   ica  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlcb   icb   icb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* intact copy with the same loads, to show that the break keeps the operating point
cref   ready_ref 0 20f
xref   vdd 0 en ready_ref rfa rfb rca rcb {cell}
xrfa   rfa   rfa  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrfb   rfb   rfb  0    0    sky130_fd_pr__nfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrca   rca   rca  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrcb   rcb   rcb  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Lbreak closes the loop at DC and opens it at every analysis frequency. The
* test signal reaches the gate through cbreak, and cgate puts the gate
* capacitance of the broken device back on vgn once the operating point is known.
lbreak vgn   loop 1e12
cbreak test  loop 1
vtest  test  0    dc 0 ac 1
cgate  vgn   0    1f
.nodeset v(vgn)=0.5 v(xref.vgn)=0.5
.end
"""


def device_vector(instance, name, quantity):
    return f"@m.{instance}.{name}.m{BREAK_MODEL}[{quantity}]"


def measured(session, expression):
    """The value of an expression of the current circuit, as a real scalar."""
    session.command(f"let bench_value = {expression}")
    values = session.vector("bench_value")
    if values.size != 1 or not math.isfinite(values[0]):
        raise VectorError(f"{expression}: not one finite value")
    return float(values[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        opened, names = opened_cell(netlist_path.read_text(), (ROOT / "cells" / f"{CELL}.spice").read_text())
        deck = folder / "bias_loop.sp"
        deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist_path, opened=opened,
                                    vdd=vdd, opened_name=OPENED, cell=CELL))
        session = Session(echo=False)
        session.source(deck)
        session.command(f"option temp={temp}")

        # operating point
        session.run("op")
        iref = sum(measured(session, device_vector("xdut", name, "id")) for name in names)
        iref_closed = sum(measured(session, device_vector("xref", name, "id")) for name in names)
        cgg = sum(measured(session, device_vector("xdut", name, "cgg")) for name in names)
        ready = measured(session, "v(ready)")
        ready_closed = measured(session, "v(ready_ref)")
        print(f"bias_loop: fingers {' '.join(names)} opened")
        print(f"iref_na = {iref * 1e9:.4f}")
        print(f"iref_closed_na = {iref_closed * 1e9:.4f}")
        running = (iref > MIN_REFERENCE and ready > 0.9 * vdd and ready_closed > 0.9 * vdd and cgg > 0
                   and abs(iref - iref_closed) < MATCH * iref_closed)
        if not running:
            print("bias_loop: the operating point has no running reference, no loop gain")
            return 1

        # loop gain
        session.command(f"alter cgate = {cgg:g}")
        session.run("ac dec 20 0.1 1g")
        session.command("let bench_gain = mag(v(vgn) / v(loop))")
        session.command("let bench_dc = real(v(vgn)[0] / v(loop)[0])")
        gain = session.vector("bench_gain")
        loop_dc = session.vector("bench_dc")
    except (SimulationError, VectorError, netlist.NetlistError, KeyError, ValueError, OSError) as error:
        print(f"bias_loop: failed: {error}")
        return 1

    if gain.size < 2 or not all(math.isfinite(value) and value > 0 for value in gain):
        print("bias_loop: failed: the loop gain is not a finite positive curve")
        return 1
    print(f"gain_margin_db = {-20 * math.log10(max(gain)):.4f}")
    print(f"loop_gain_dc = {loop_dc[0]:.5f}")
    print(f"loop_gain_dc_db = {20 * math.log10(gain[0]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
