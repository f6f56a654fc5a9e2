# ----------------------------------------------------------------------------
# test_control_probes.py    Ammeters on the comparators' terminal branches
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import control_probes, trim_bench

# input branch reversed as Magic writes it, a power switch and a wire cap
FORWARD = """.subckt forward_core in vrect vdd vss ibias trim3 trim2 trim1 trim0 out gate
X11 in gate_ref out vdd sky130_fd_pr__pfet_01v8 ad=1.24 as=0.68 pd=8.62 ps=4.34 w=4 l=2 m=2 mult=2
X73 in gate vrect vrect sky130_fd_pr__pfet_01v8 ad=0.62 as=1.18 pd=4.31 ps=8.59 w=4 l=0.18 m=2 mult=2
Cw0 gate in 1.6e-16
.ends forward_core
"""

CLAMP = """.subckt clamp_core in pgnd vdd vss ibias trim3 trim2 trim1 trim0 out gate
xinput   out      gate_ref in   vss sky130_fd_pr__nfet_01v8 w=8  l=2 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xpower   in gate pgnd vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.15
.ends clamp_core
"""


def test_input_branches_are_probed_on_the_terminal_side():
    text, vectors = control_probes.probe_netlist(FORWARD + CLAMP)
    lines = text.splitlines()
    assert "X11 in__vcontrol_x11 gate_ref out vdd sky130_fd_pr__pfet_01v8 ad=1.24 as=0.68 pd=8.62 ps=4.34 w=4 l=2 m=2 mult=2" in lines
    assert "vcontrol_x11 in in__vcontrol_x11 0" in lines
    assert any(line.startswith("xinput out gate_ref in__vcontrol_xinput vss") and "ps=16.58" in line for line in lines)
    assert "X73 in gate vrect vrect sky130_fd_pr__pfet_01v8 ad=0.62 as=1.18 pd=4.31 ps=8.59 w=4 l=0.18 m=2 mult=2" in lines
    assert sorted(vectors) == sorted([
        "i(v.xdut.xforward_a.vcontrol_x11)", "i(v.xdut.xforward_b.vcontrol_x11)",
        "i(v.xdut.xclamp_a.vcontrol_xinput)", "i(v.xdut.xclamp_b.vcontrol_xinput)"])


@pytest.mark.parametrize("text", [
    FORWARD.replace("X11 in gate_ref out", "X11 out gate_ref out") + CLAMP,
    FORWARD + CLAMP.replace(".subckt clamp_core", ".subckt other_core"),
    FORWARD.replace("X11 in gate_ref out", "X11 in gate_ref in") + CLAMP,
])
def test_a_missing_or_odd_branch_fails(text):
    with pytest.raises(control_probes.ProbeError):
        control_probes.probe_netlist(text)


def test_control_current_counts_drawn_parts_only():
    time = np.linspace(0, 2e-3, 2001)
    half = time < 1e-3
    data = {
        "time": time,
        "i(vsense_d)": np.full_like(time, 1.0e-6),
        "forward": np.where(half, 200e-9, 0.0),
        "clamp": np.where(half, 0.0, -300e-9),
    }
    supply, terminals = trim_bench.control_current(data, ["forward", "clamp"], 0, 2e-3)
    assert supply == pytest.approx(1.0e-6, rel=1e-3)
    assert terminals == pytest.approx(100e-9, rel=1e-2)
    data["clamp"] = -data["clamp"]
    _, terminals = trim_bench.control_current(data, ["forward", "clamp"], 0, 2e-3)
    assert terminals == pytest.approx(250e-9, rel=1e-2)


def test_control_current_needs_branches():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError):
        trim_bench.control_current({"time": time, "i(vsense_d)": time}, [], 0, 1e-3)
