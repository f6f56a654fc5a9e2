# ----------------------------------------------------------------------------
# test_quiescent_post.py    Idle current count of the held-terminal bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, quiescent_post

STEP = 10e-6
SWAP = 4e-3


# ============================================================================
# Held-terminal runs
# ============================================================================
def run(vdd=(1.0e-6, 1.0e-6), rail=(3e-9, 3e-9), high=(100e-9, 60e-9), pushed=(50e-9, 20e-9)):
    """Source branch currents of an ideal run, each pair (state a, state b).
    Drawn current is negative in a source's branch. The high terminal draws
    and the low one takes current pushed out of the IP."""
    time = np.arange(0, 8e-3 + STEP / 2, STEP)
    first = time < SWAP

    def pick(pair):
        return np.where(first, pair[0], pair[1])

    return {
        "time": time,
        "i(vsupply)": -pick(vdd),
        "i(vrail)": -pick(rail),
        "i(vterm_a)": np.where(first, -high[0], pushed[1]),
        "i(vterm_b)": np.where(first, pushed[0], -high[1]),
    }


def write(path, data):
    names = list(data)
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Drawn part of a current
# ============================================================================
def test_drawn_average_keeps_only_the_drawn_part():
    time = np.linspace(0, 1e-3, 1001)
    current = np.where(time < 0.25e-3, 2e-6, -1e-6)
    assert measure.drawn_average(time, current, 0, 1e-3) == pytest.approx(0.5e-6, rel=1e-2)
    assert measure.drawn_average(time, -current, 0, 1e-3) == pytest.approx(0.75e-6, rel=1e-2)


def test_drawn_average_refuses_a_window_outside_the_data():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(ValueError):
        measure.drawn_average(time, np.ones_like(time), 0, 2e-3)


# ============================================================================
# Count
# ============================================================================
def test_count_sums_every_drawn_current():
    states, totals, worst = quiescent_post.figures(run())
    assert states["a"]["vdd"] == pytest.approx(1.0e-6)
    assert states["a"]["ina"] == pytest.approx(100e-9)
    assert states["a"]["inb"] == pytest.approx(0.0, abs=1e-15)
    assert totals["a"] == pytest.approx(1.103e-6)
    assert totals["b"] == pytest.approx(1.063e-6)
    assert worst == pytest.approx(1.103e-6)


def test_pushed_current_never_lowers_the_figure():
    _, _, light = quiescent_post.figures(run(pushed=(0.0, 0.0)))
    _, _, heavy = quiescent_post.figures(run(pushed=(400e-9, 400e-9)))
    assert heavy == pytest.approx(light)


def test_larger_state_counts_in_either_order():
    _, _, worst = quiescent_post.figures(run(vdd=(1.0e-6, 1.2e-6)))
    assert worst == pytest.approx(1.263e-6)
    _, _, worst = quiescent_post.figures(run(vdd=(1.2e-6, 1.0e-6), high=(60e-9, 100e-9)))
    assert worst == pytest.approx(1.263e-6)


def test_a_missing_source_fails():
    data = run()
    del data["i(vrail)"]
    with pytest.raises(ValueError, match="i\\(vrail\\)"):
        quiescent_post.figures(data)


def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "quiescent.dat", run())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quiescent_post.main() == 0
    assert "iq_ua = 1.1030" in capsys.readouterr().out


def test_main_fails_on_a_garbled_log(tmp_path, monkeypatch, capsys):
    write(tmp_path / "quiescent.dat", run())
    text = (tmp_path / "quiescent.dat").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "quiescent.dat").write_text("\n".join(text) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quiescent_post.main() == 1
    assert "iq_ua" not in capsys.readouterr().out


def test_main_fails_without_a_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert quiescent_post.main() == 1
    assert "iq_ua" not in capsys.readouterr().out
