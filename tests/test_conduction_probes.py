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


# a bridge with a gating switch ahead of each forward diode
SCHEMATIC_BRIDGE = """.subckt coldstart_bridge ina inb vrect pgnd ready
xswitcha ina ready gated_a vrect sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8
+ ad=5.8 as=6.96 pd=45.8 ps=55
xswitchb inb ready gated_b vrect sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=8 $ gated
xfwda gated_a vrect vrect vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8
xfwdb gated_b vrect vrect vrect sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8
xgnda pgnd pgnd ina pgnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
xgndb pgnd pgnd inb pgnd sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8
.ends coldstart_bridge
"""

# the same bridge as Magic writes it: fingers, one reversed, and the gated
# nodes under names of its own
EXTRACTED_BRIDGE = """.subckt coldstart_bridge ina inb vrect pgnd ready
X0 a_100_n200# ready ina vrect sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=20 l=0.35
X1 ina ready a_100_n200# vrect sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=20 l=0.35
X2 a_900_n200# ready inb vrect sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.35
X3 vrect vrect a_100_n200# vrect sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5
X4 a_900_n200# vrect vrect vrect sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5
X5 ina pgnd pgnd pgnd sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5
X6 inb pgnd pgnd pgnd sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5
Cw0 a_100_n200# ready 1.7e-15
.ends coldstart_bridge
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


def netlist(core=EXTRACTED_CORE, bridge=None):
    bridge = schematic("coldstart_bridge") if bridge is None else bridge
    return "\n".join([core, schematic("clamp_core"), bridge])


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
        (1, ["i(v.xdut.xcold.vprobe_xswitcha)"]), (1, ["i(v.xdut.xcold.vprobe_xswitchb)"])]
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


@pytest.fixture
def gated_cells(cells):
    (cells / "coldstart_bridge.spice").write_text(SCHEMATIC_BRIDGE)
    return cells


def test_gated_bridge_is_probed_at_the_switch(gated_cells):
    text, paths = cp.probe_netlist(netlist(bridge=EXTRACTED_BRIDGE), gated_cells, TOP)
    lines = text.splitlines()
    assert "X1 ina__vprobe_x1 ready a_100_n200# vrect sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=20 l=0.35" in lines
    assert "X3 vrect vrect a_100_n200# vrect sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5" in lines
    assert sorted(paths["bridge"]) == [
        (-1, ["i(v.xdut.xcold.vprobe_x5)"]), (-1, ["i(v.xdut.xcold.vprobe_x6)"]),
        (1, ["i(v.xdut.xcold.vprobe_x0)", "i(v.xdut.xcold.vprobe_x1)"]), (1, ["i(v.xdut.xcold.vprobe_x2)"])]


def test_gated_bridge_devices_name_their_series_diode(gated_cells):
    devices = cp.conduction_devices(SCHEMATIC_BRIDGE, "coldstart_bridge")
    found = sorted((device[1], device[3], device[4], device[5], device[8]) for device in devices)
    assert found == [
        ("xgnda", "ina", "pgnd", "sky130_fd_pr__nfet_01v8_lvt", ()),
        ("xgndb", "inb", "pgnd", "sky130_fd_pr__nfet_01v8_lvt", ()),
        ("xswitcha", "ina", "vrect", "sky130_fd_pr__pfet_01v8", ("sky130_fd_pr__pfet_01v8_lvt",)),
        ("xswitchb", "inb", "vrect", "sky130_fd_pr__pfet_01v8", ("sky130_fd_pr__pfet_01v8_lvt",)),
    ]


@pytest.mark.parametrize("bridge, reason", [
    (EXTRACTED_BRIDGE.replace("X4 a_900_n200# vrect vrect vrect", "X4 a_900_n200# vrect pgnd vrect"), "a path to both supplies"),
    (EXTRACTED_BRIDGE.replace("X4 a_900_n200# vrect vrect vrect", "X4 a_900_n200# vrect ina vrect"), "a path into the other terminal"),
    (EXTRACTED_BRIDGE.replace("X4 a_900_n200# vrect vrect vrect", "X4 a_900_n200# vrect ready vrect"), "a path into ready"),
    (EXTRACTED_BRIDGE.replace("X4 a_900_n200# vrect vrect vrect", "X4 a_900_n200# vrect a_7# vrect"), "a diode missing"),
    (EXTRACTED_BRIDGE.replace("sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5\nX4",
                              "sky130_fd_pr__pfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=40 l=0.5\nX4"), "a diode of another model"),
    (EXTRACTED_BRIDGE.replace("w=20 l=0.35\nX2", "w=10 l=0.35\nX2"), "a switch finger too narrow"),
])
def test_gated_bridge_that_is_not_the_schematic_fails(gated_cells, bridge, reason):
    with pytest.raises(cp.ProbeError):
        cp.probe_netlist(netlist(bridge=bridge), gated_cells, TOP)
