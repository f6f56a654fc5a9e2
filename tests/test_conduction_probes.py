# ----------------------------------------------------------------------------
# test_conduction_probes.py    Ammeters on extracted and schematic netlists
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import conduction_probes as cp

ROOT = Path(__file__).resolve().parent.parent
TOP = (ROOT / "cells" / "rectifier.spice").read_text()

# a schematic switch of two fingers, with its junctions on a continuation
SCHEMATIC_CORE = """.subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate
xinput   out      gate_ref in  vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xpower   in gate vrect vrect sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2
+ ad=1.02 as=2.03 pd=7.58 ps=15.16
.ends forward_core
"""

# the two fingers of the drawn switch as Magic writes them, one reversed
EXTRACTED_CORE = """.subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate
X10 in gate_ref out vdd sky130_fd_pr__pfet_01v8 ad=1.24 pd=8.62 as=0.68 ps=4.34 w=4 l=2
X112 in gate vrect vrect sky130_fd_pr__pfet_01v8 ad=0.595 pd=3.84 as=1.085 ps=7.62 w=3.5 l=0.15
X115 vrect gate in vrect sky130_fd_pr__pfet_01v8 ad=1.085 pd=7.62 as=0.595 ps=3.84 w=3.5 l=0.15
Cw0 gate in 1.6583e-16
.ends forward_core
"""


def schematic(cell):
    if cell == "forward_core":
        return SCHEMATIC_CORE
    return (ROOT / "cells" / f"{cell}.spice").read_text()


@pytest.fixture
def cells(tmp_path):
    for cell in cp.CELLS:
        (tmp_path / f"{cell}.spice").write_text(schematic(cell))
    return tmp_path


def netlist(core=EXTRACTED_CORE):
    return "\n".join([core, schematic("clamp_core"), schematic("coldstart_bridge")])


def test_fingers_are_found_on_the_terminal_side(cells):
    text, paths = cp.probe_netlist(netlist(), cells, TOP)
    lines = text.splitlines()
    assert "X112 in__vprobe_x112 gate vrect vrect sky130_fd_pr__pfet_01v8 ad=0.595 pd=3.84 as=1.085 ps=7.62 w=3.5 l=0.15" in lines
    assert "X115 vrect gate in__vprobe_x115 vrect sky130_fd_pr__pfet_01v8 ad=1.085 pd=7.62 as=0.595 ps=3.84 w=3.5 l=0.15" in lines
    assert "vprobe_x112 in in__vprobe_x112 0" in lines
    assert "Cw0 gate in 1.6583e-16" in lines
    assert paths["forward_a"] == [(1, ["i(v.xdut.xforward_a.vprobe_x112)", "i(v.xdut.xforward_a.vprobe_x115)"])]


def test_clamp_and_bridge_signs(cells):
    _, paths = cp.probe_netlist(netlist(), cells, TOP)
    assert paths["clamp_b"] == [(-1, ["i(v.xdut.xclamp_b.vprobe_xpower)"])]
    assert sorted(paths["bridge"]) == [
        (-1, ["i(v.xdut.xcold.vprobe_xgnda)"]), (-1, ["i(v.xdut.xcold.vprobe_xgndb)"]),
        (1, ["i(v.xdut.xcold.vprobe_xfwda)"]), (1, ["i(v.xdut.xcold.vprobe_xfwdb)"])]
    assert set(paths) == {"forward_a", "forward_b", "clamp_a", "clamp_b", "bridge"}


def test_schematic_netlist_with_continuations(cells):
    text, paths = cp.probe_netlist(netlist(SCHEMATIC_CORE), cells, TOP)
    assert paths["forward_b"] == [(1, ["i(v.xdut.xforward_b.vprobe_xpower)"])]
    probed = [line for line in text.splitlines() if line.startswith("xpower in__vprobe_xpower gate vrect")]
    assert len(probed) == 1 and "ps=15.16" in probed[0]


@pytest.mark.parametrize("core, reason", [
    (EXTRACTED_CORE.replace("X115 vrect gate in vrect", "X115 vrect gate vss vrect"), "a finger missing"),
    (EXTRACTED_CORE.replace("w=3.5 l=0.15\nX115", "w=7 l=0.15\nX115"), "a finger too wide"),
    (EXTRACTED_CORE.replace("l=0.15\nX115", "l=0.18\nX115"), "a finger of another length"),
    (EXTRACTED_CORE.replace("in gate vrect vrect sky130_fd_pr__pfet_01v8", "in gate vrect vrect sky130_fd_pr__nfet_01v8"), "another device"),
    (EXTRACTED_CORE.replace("w=3.5 l=0.15\nX115", "w=3.5u l=0.15\nX115"), "a width with a unit"),
    (EXTRACTED_CORE.replace(".subckt forward_core", ".subckt other_core"), "no core"),
    (EXTRACTED_CORE + EXTRACTED_CORE, "a core twice"),
])
def test_netlist_that_does_not_hold_the_switch_fails(cells, core, reason):
    with pytest.raises(cp.ProbeError):
        cp.probe_netlist(netlist(core), cells, TOP)


def test_top_without_the_bridge_fails(cells):
    top = "\n".join(line for line in TOP.splitlines() if not line.startswith("xcold"))
    with pytest.raises(cp.ProbeError):
        cp.probe_netlist(netlist(), cells, top)


def test_missing_schematic_fails(cells):
    (cells / "clamp_core.spice").unlink()
    with pytest.raises(cp.ProbeError):
        cp.probe_netlist(netlist(), cells, TOP)


def test_live_schematic_holds_one_switch():
    # the committed schematic holds exactly one forward switch
    devices = cp.conduction_devices((ROOT / "cells" / "forward_core.spice").read_text(), "forward_core")
    assert [(device[3], device[4], device[5]) for device in devices] == [("in", "vrect", "sky130_fd_pr__pfet_01v8")]
