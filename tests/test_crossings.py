# ----------------------------------------------------------------------------
# test_crossings.py    Reading of the lines that signoff sim prints
# ----------------------------------------------------------------------------
import pytest

from benches.crossings import OutputError, read_output

END = "Not a sign-off. Schematic of bias; runs in build/signoff/studies.sim.bias_startup/spec"

# ============================================================================
# Known output
# ============================================================================
MET = f"""bias_startup ss_hot_low: iref_end=4.9345e-08, ready_end=1.2, started=1, sleep_v=0.89168
row bias_startup, met on the schematic: 1 (at least 1) at ss_hot_low
{END}
"""

MISSED = f"""quiescent ff_hot_low vdd=1.8: iq_state_a_ua=1.2, iq_state_b_ua=1.7, iq_ua=1.7
row quiescent, missed on the schematic: 1.7 uA (at most 1.5) at ff_hot_low vdd=1.8
{END}
"""

FAULT = f"""coldstart ss_rc_low: ngspice stopped: timestep too small; see build/signoff/studies.sim.coldstart/spec/coldstart/ss_rc_low/run.log
row coldstart_passive, not measured on the schematic: ngspice stopped: timestep too small
{END}
"""


def test_figures_are_read():
    reading = read_output("bias_startup", "ss_hot_low", MET)
    assert reading.figures == {"iref_end": 4.9345e-08, "ready_end": 1.2, "started": 1.0, "sleep_v": 0.89168}
    assert reading.rows == [("bias_startup", "met", "1 (at least 1) at ss_hot_low")]
    assert not reading.fault


def test_missed_row_is_missed():
    reading = read_output("quiescent", "ff_hot_low", MISSED)
    assert reading.figures["iq_ua"] == pytest.approx(1.7)
    assert [(name, status) for name, status, _ in reading.rows] == [("quiescent", "missed")]


def test_fault_gives_no_figures():
    reading = read_output("coldstart", "ss_rc_low", FAULT)
    assert reading.figures == {}
    assert reading.fault.startswith("ngspice stopped")
    assert reading.rows[0][1] == "not measured"


def test_value_none_is_kept():
    text = MET.replace("ready_end=1.2", "ready_end=none")
    assert read_output("bias_startup", "ss_hot_low", text).figures["ready_end"] is None


# ============================================================================
# Output that is an error
# ============================================================================
@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_empty_output(text):
    with pytest.raises(OutputError):
        read_output("bias_startup", "ss_hot_low", text)


def test_other_corner_is_not_taken():
    with pytest.raises(OutputError):
        read_output("bias_startup", "ff_hot_low", MET)


def test_cut_output():
    with pytest.raises(OutputError):
        read_output("bias_startup", "ss_hot_low", MET.replace(END, ""))


def test_garbled_row():
    with pytest.raises(OutputError):
        read_output("bias_startup", "ss_hot_low", MET.replace("met on the schematic:", "mett"))


def test_unknown_verdict():
    with pytest.raises(OutputError):
        read_output("bias_startup", "ss_hot_low", MET.replace("met on", "passed on"))


def test_traceback():
    text = "Traceback (most recent call last):\n  File \"cli.py\", line 1\nKeyError: 'corner'\n"
    with pytest.raises(OutputError):
        read_output("bias_startup", "ss_hot_low", text)


def test_counted_figures_are_dropped():
    text = MET.replace("sleep_v=0.89168", "sleep_v=0.89168 and 4 more")
    assert read_output("bias_startup", "ss_hot_low", text).figures["sleep_v"] == pytest.approx(0.89168)


# ============================================================================
# Runs read back from an earlier study
# ============================================================================
CORNER = {"name": "ss_hot_low", "process": "ss", "vdd": 1.2, "temp": 70, "res": "high", "cap": "high"}


def test_kept_run_is_read_back(tmp_path, monkeypatch):
    from benches import crossings
    folder = tmp_path / crossings.KEPT / "bias_startup" / "ss_hot_low"
    folder.mkdir(parents=True)
    (folder / "output.txt").write_text(MET)
    (folder / "seconds.txt").write_text("12.5\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    run = crossings.kept("bias_startup", CORNER, None)
    assert run.failure == ""
    assert run.seconds == pytest.approx(12.5)
    assert run.figures["started"] == 1.0


@pytest.mark.parametrize("missing", ["output.txt", "seconds.txt"])
def test_kept_run_without_its_files_fails(tmp_path, monkeypatch, missing):
    from benches import crossings
    folder = tmp_path / crossings.KEPT / "bias_startup" / "ss_hot_low"
    folder.mkdir(parents=True)
    (folder / "output.txt").write_text(MET)
    (folder / "seconds.txt").write_text("12.5\n")
    (folder / missing).unlink()
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    run = crossings.kept("bias_startup", CORNER, None)
    assert run.failure.startswith("no kept run")
    assert not run.figures
