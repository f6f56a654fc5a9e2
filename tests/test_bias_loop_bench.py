# ----------------------------------------------------------------------------
# test_bias_loop_bench.py    Opening the bias loop in a netlist copy
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import bias_loop_bench as bench
from benches.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "cells" / "bias.spice").read_text()

# the broken device as two fingers, one reversed, among others as Magic writes them
EXTRACTED = """* bias, extracted by Magic
.subckt bias vdd vss en ready ifa ifb ica icb
X3 vgn vgn vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=10
X7 vgp vgn vr vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=10
X8 vr vgn vgp vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.5 as=0.2 ps=1.5 w=1.2 l=10
X9 e vgn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.4 as=0.1 ps=1.4 w=0.42 l=12
Cw0 vgn vss 1.2e-15
.ends
"""


def test_schematic_opens_at_xm2():
    text, names = bench.opened_cell(SCHEMATIC, SCHEMATIC)
    assert names == ["xm2"]
    lines = text.splitlines()
    assert lines[0] == ".subckt bias_open vdd vss en ready ifa ifb ica icb loop vgn"
    xm2 = [line for line in lines if line.startswith("XM2")]
    assert len(xm2) == 1 and xm2[0].split()[1:5] == ["vgp", "loop", "vr", "vss"]
    # every other device keeps its gate
    def on_vgn(text):
        return sum(" vgn " in f" {line} " for line in text.splitlines() if line.startswith("X"))
    assert on_vgn(text) == on_vgn(SCHEMATIC) - 1
    assert lines[-1].startswith(".ends")


def test_extracted_fingers_both_move():
    text, names = bench.opened_cell(EXTRACTED, SCHEMATIC)
    assert names == ["x7", "x8"]
    moved = [line.split() for line in text.splitlines() if line.split()[0] in ("X7", "X8")]
    assert [tokens[2] for tokens in moved] == ["loop", "loop"]
    assert "X9 e vgn vss" in text and "Cw0 vgn vss" in text


@pytest.mark.parametrize("netlist, reason", [
    (EXTRACTED.replace("X8 vr vgn vgp", "X8 vr vgn vss"), "a finger missing"),
    (EXTRACTED.replace("w=1.2 l=10\nX8", "w=2.4 l=10\nX8"), "a finger too wide"),
    (EXTRACTED.replace("w=1.2 l=10\nX9", "w=1.2 l=8\nX9"), "a finger of another length"),
    (EXTRACTED.replace("X7 vgp vgn vr", "X7 vgp vgp vr"), "a gate off vgn"),
    (EXTRACTED.replace("vgp vgn vr", "vgp vgn vx").replace("vr vgn vgp", "vx vgn vgp"), "no broken device"),
    (EXTRACTED.replace("X9 e vgn", "X9 loop vgn"), "a net already named loop"),
    (EXTRACTED.replace(".subckt bias ", ".subckt other "), "no bias"),
    (EXTRACTED + EXTRACTED, "bias twice"),
    (EXTRACTED.replace("w=1.2 l=10\nX8", "w=1.2u l=10\nX8"), "a width with a unit"),
])
def test_netlist_that_cannot_be_opened_fails(netlist, reason):
    with pytest.raises(NetlistError):
        bench.opened_cell(netlist, SCHEMATIC)
