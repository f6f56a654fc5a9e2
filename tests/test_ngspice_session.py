# ----------------------------------------------------------------------------
# test_ngspice_session.py    libngspice session on small RC decks
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.ngspice_session import (Session, SimulationError, VectorError,
                                     error_lines)

ROOT = Path(__file__).resolve().parents[1]

TAU_S = 1e-3

RC_DECK = """* RC step response, tau = 1 ms
v1 in 0 pulse(0 1 0 1n 1n 1 2)
r1 in out 1k
c1 out 0 1u
.end
"""

BAD_DECK = """* RC with a device of no known model
v1 in 0 dc 1
r1 in out 1k
c1 out 0 1u
m1 out in 0 0 no_such_model w=1u l=1u
.end
"""


@pytest.fixture(scope="module")
def session():
    return Session()


@pytest.fixture
def rc_deck(tmp_path):
    path = tmp_path / "rc.sp"
    path.write_text(RC_DECK)
    return path


def run_rc(session, deck):
    session.source(deck)
    session.run("tran 10u 3m")
    return session.vector("time"), session.vector("v(out)")


# ============================================================================
# Runs
# ============================================================================
def test_rc_step_at_tau(session, rc_deck):
    time, out = run_rc(session, rc_deck)
    assert time[-1] == pytest.approx(3e-3)
    assert np.interp(TAU_S, time, out) == pytest.approx(1 - math.exp(-1), rel=0.01)
    assert np.interp(2 * TAU_S, time, out) == pytest.approx(1 - math.exp(-2), rel=0.01)


def test_current_vector_and_plot(session, rc_deck):
    time, out = run_rc(session, rc_deck)
    current = session.vector("i(v1)")
    assert session.plot().startswith("tran")
    assert "time" in session.vectors()
    # v1 delivers (1 - v(out)) / 1k, and ngspice reports it as negative
    assert current[-1] == pytest.approx(-(1 - out[-1]) / 1e3, rel=1e-3)


def test_clean_run_has_no_errors(rc_deck):
    fresh = Session()
    run_rc(fresh, rc_deck)
    assert fresh.errors() == []
    assert any(line.startswith("No. of Data Rows") for line in fresh.output)
    assert not any(line.startswith(("stdout ", "stderr ")) for line in fresh.output)


def test_second_session_shares_the_library(session, rc_deck):
    run_rc(session, rc_deck)
    other = Session()
    assert other._engine is session._engine
    assert other.vector("v(out)") == pytest.approx(session.vector("v(out)"))


def test_echo_forwards_output(capsys):
    loud = Session(echo=True)
    try:
        loud.command("echo echo-check-line")
    finally:
        loud.echo = False
    printed = capsys.readouterr().out.splitlines()
    assert "echo-check-line" in printed


def test_wrdata_round_trip(session, rc_deck, tmp_path):
    time, out = run_rc(session, rc_deck)
    path = tmp_path / "rc.txt"
    session.command("set wr_singlescale")
    session.command("set wr_vecnames")
    session.command(f"wrdata {path} v(out) i(v1)")
    data = measure.read_wrdata(path)
    assert list(data) == ["time", "v(out)", "i(v1)"]
    assert data["time"] == pytest.approx(time, rel=1e-6)
    assert data["v(out)"] == pytest.approx(out, rel=1e-6, abs=1e-12)


# ============================================================================
# Failures
# ============================================================================
def test_missing_vector(session, rc_deck):
    run_rc(session, rc_deck)
    with pytest.raises(VectorError, match="v\\(nowhere\\)"):
        session.vector("v(nowhere)")
    with pytest.raises(KeyError):
        session.vector("nowhere")


def test_bad_deck_raises(session, tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(BAD_DECK)
    with pytest.raises(SimulationError) as caught:
        session.source(path)
    assert any("could not find a valid modelname" in line for line in caught.value.lines)


def test_aborted_analysis_raises(session, rc_deck):
    session.source(rc_deck)
    with pytest.raises(SimulationError, match="aborted"):
        session.run("tran 1u")


def test_missing_deck_raises(session, tmp_path):
    with pytest.raises(FileNotFoundError):
        session.source(tmp_path / "absent.sp")


def test_error_forms():
    lines = [
        "Error: circuit not parsed.",
        "error: no circuit loaded",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05, timestep = 1.25e-20: trouble with node \"x\"",
        "tran simulation(s) aborted",
        "Error: no such vector v(nowhere)",
        "Unable to open file model.lib",
        "could not find a valid modelname",
        "Warning: vector v(x) not or not yet available!",
        "Note: Compatibility modes selected: hs a",
        "No. of Data Rows : 326",
    ]
    assert error_lines(lines) == lines[:7]


# ============================================================================
# Init file
# ============================================================================
PROBE = """
import sys
from benches.ngspice_session import Session
session = Session()
session.command("echo probe ngbehavior=$ngbehavior origin=$init_origin")
session.source(sys.argv[1])
print("\\n".join(session.output))
"""


def probe_init(tmp_path, userinit):
    folder = tmp_path / "userinit"
    work = tmp_path / "work"
    folder.mkdir()
    work.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n"
                                       "set init_origin=folder\n")
    (work / ".spiceinit").write_text("set ngbehavior=ps\nset init_origin=work\n")
    deck = work / "rc.sp"
    deck.write_text(RC_DECK)

    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SPICE_USERINIT_DIR", None)
    if userinit:
        environment["SPICE_USERINIT_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-c", PROBE, str(deck)], cwd=work,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_spiceinit_from_userinit_dir(tmp_path):
    output = probe_init(tmp_path, userinit=True)
    assert "probe ngbehavior=hsa origin=folder" in output
    assert "Note: Compatibility modes selected: hs a" in output


def test_spiceinit_from_current_folder(tmp_path):
    output = probe_init(tmp_path, userinit=False)
    assert "probe ngbehavior=ps origin=work" in output
