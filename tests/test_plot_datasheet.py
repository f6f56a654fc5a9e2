# ----------------------------------------------------------------------------
# test_plot_datasheet.py    Readers of the datasheet curve inputs
# ----------------------------------------------------------------------------
import json

import pytest

from doc import plot_datasheet as pd

HEADER = "sweep,rail_v,peak_ua,result_rail_v,efficiency_pct,reverse_pct,origin\n"
CURVES = HEADER + """rail,1.2000,50.00,1.2000,91.0000,0.00000,model
rail,1.8000,50.00,1.8000,94.0000,0.00000,model
source,1.2500,42.00,1.2500,92.0000,0.00000,model
source,1.7500,60.00,1.7500,93.5000,0.00000,model
rail,1.2000,50.00,1.2010,90.5000,0.00200,transistors
rail,1.8000,50.00,1.8005,93.8000,0.01000,transistors
source,1.2600,42.00,1.2600,91.7000,0.00100,transistors
source,1.7400,60.00,1.7400,93.1000,0.00100,transistors
"""


def test_curves_are_read(tmp_path):
    path = tmp_path / "model_curves.csv"
    path.write_text(CURVES)
    rows = pd.read_curves(path)
    assert len(rows) == 8
    assert rows[1]["efficiency_pct"] == pytest.approx(94.0)
    assert rows[4]["origin"] == "transistors"


@pytest.mark.parametrize("text", [
    CURVES.replace("efficiency_pct", "efficiency"),
    CURVES.replace("transistors\n", "typed\n", 1),
    "\n".join(line for line in CURVES.splitlines() if "source" not in line or "model" not in line) + "\n",
    CURVES.replace("93.5000", "n/a"),
])
def test_garbled_curves_fail(tmp_path, text):
    path = tmp_path / "model_curves.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        pd.read_curves(path)


def seed_log(shift=0.0):
    lines = ["offset: trial forward a code  8 reads late"]
    for index, name in enumerate(pd.COMPARATORS):
        lines.append(f"pre_mv_{name} = {1.5 * index - 2.0 + shift:.4f}")
        lines.append(f"trimmed_mv_{name} = {0.3 * index + shift:.4f}")
    return "\n".join(lines) + "\n"


def test_offsets_of_twenty_seeds(tmp_path):
    paths = []
    for seed in range(20):
        path = tmp_path / f"tt_sample_{seed + 1}.log"
        path.write_text(seed_log(0.1 * seed))
        paths.append(path)
    seeds = pd.read_offsets(paths)
    assert seeds[0]["pre_mv_clamp_b"] == pytest.approx(2.5)
    assert seeds[19]["trimmed_mv_forward_a"] == pytest.approx(1.9)


def test_offsets_need_every_figure_and_seed(tmp_path):
    path = tmp_path / "tt_sample_1.log"
    path.write_text(seed_log().replace("trimmed_mv_clamp_a", "trimmed_clamp_a"))
    with pytest.raises(ValueError):
        pd.read_offsets([path] * 20)
    path.write_text(seed_log())
    with pytest.raises(ValueError):
        pd.read_offsets([path] * 19)


def test_thresholds_are_early_positive(tmp_path):
    blocks = {kind: {"threshold_mv": [float(code) for code in range(16)],
                     "trip_threshold_mv": [float(code) + 1 for code in range(16)]} for kind in ("forward", "clamp")}
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"blocks": blocks}))
    result = pd.read_thresholds(path)
    assert result[("forward", "threshold_mv")][3] == 3.0
    assert result[("clamp", "threshold_mv")][3] == -3.0
    blocks["clamp"]["threshold_mv"] = blocks["clamp"]["threshold_mv"][:15]
    path.write_text(json.dumps({"blocks": blocks}))
    with pytest.raises(ValueError):
        pd.read_thresholds(path)
