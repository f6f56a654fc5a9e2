# ----------------------------------------------------------------------------
# test_merge_units.py    Merging parallel units of an extraction
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from benches import netlist

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_units", ROOT / "layout" / "merge_units.py")
merge_units = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_units)

# three units of one branch (the middle one written reversed), one unit of
# another branch, a capacitor and a resistor
EXTRACTED = """* core, extracted by Magic
.subckt core out ref ibias vss
X0 out ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=4
X1 vss ibias out vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=0.1 ps=1 w=0.5 l=4
X2 out ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=4
X3 ref ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=4
X4 ref out vss sky130_fd_pr__res_high_po_0p35 l=120
Cw0 out ref 1.5e-15
.ends
"""


def devices(text):
    found = {}
    for _, line in netlist.logical_lines(text):
        device = netlist.mos(line)
        if device is not None:
            found[device[0]] = device
    return found


def test_parallel_units_become_one_multiplied_device():
    text, counts = merge_units.merged(EXTRACTED)
    assert counts == (4, 2)
    found = devices(text)
    assert set(found) == {"X0", "X3"}
    _, nodes, model, params = found["X0"]
    # drain and source in name order: out before vss
    assert nodes == ["out", "ibias", "vss", "vss"] and model == "sky130_fd_pr__nfet_01v8"
    assert params["m"] == "3" and params["mult"] == "3" and params["w"] == "0.5" and params["l"] == "4"
    # the reversed unit's junctions follow its terminals, and the sums are kept
    assert 3 * float(params["ad"]) == pytest.approx(0.1 + 0.1 + 0.1)
    assert 3 * float(params["as"]) == pytest.approx(0.2 + 0.5 + 0.2)
    assert 3 * float(params["ps"]) == pytest.approx(2 + 5 + 2)
    assert "m" not in found["X3"][3]


def test_other_lines_pass_unchanged():
    text, _ = merge_units.merged(EXTRACTED)
    assert "X4 ref out vss sky130_fd_pr__res_high_po_0p35 l=120" in text
    assert "Cw0 out ref 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("change", [
    ("X2 out ibias vss vss", "X2 out ibias vss vdd"),
    ("as=0.2 ps=2 w=0.5 l=4\nX3", "as=0.2 ps=2 w=1 l=4\nX3"),
    ("as=0.2 ps=2 w=0.5 l=4\nX3", "as=0.2 ps=2 w=0.5 l=8\nX3"),
    ("X2 out ibias vss vss sky130_fd_pr__nfet_01v8", "X2 out ibias vss vss sky130_fd_pr__nfet_01v8_lvt"),
])
def test_units_that_differ_stay_apart(change):
    text, counts = merge_units.merged(EXTRACTED.replace(*change))
    assert counts == (4, 3)


def test_multiplied_width_is_the_total():
    text, _ = merge_units.merged(EXTRACTED)
    name, _, _, params = devices(text)["X0"]
    assert netlist.width(name, params) == pytest.approx(1.5)


@pytest.mark.parametrize("change", [
    ("w=0.5 l=4\nX3", "w=0.5 l=4 m=2\nX3"),
    ("as=0.2 ps=2 w=0.5 l=4\nX3", "as=0.2 w=0.5 l=4\nX3"),
    ("w=0.5 l=4\nX1", "w=0.5u l=4\nX1"),
    (".ends\n", ".ends\nX9 out ibias vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=0.5 l=4\n"),
])
def test_garbled_extraction_fails(change):
    with pytest.raises(netlist.NetlistError):
        merge_units.merged(EXTRACTED.replace(*change))
