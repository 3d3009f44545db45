# ------------------------------------------------------------------------------
# test_plot_datasheet.py    datasheet plots from test inputs
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import matplotlib.image

ROOT   = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES  = ROOT / "tests" / "cases"


def draw(output, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), str(output), *arguments],
                          capture_output=True, text=True)


def test_trim_code_plot(tmp_path):
    run = draw(tmp_path, "--model-codes", str(CASES / "model_codes.csv"))
    assert run.returncode == 0, run.stderr

    image = matplotlib.image.imread(tmp_path / "vout_code.png")
    assert image.shape[:2] == (400, 640)
    caption = (tmp_path / "vout_code.txt").read_text()
    assert "model_codes.csv" in caption and "not simulated" in caption


def test_missing_csv_fails(tmp_path):
    run = draw(tmp_path, "--model-codes", str(tmp_path / "model_codes.csv"))
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert not (tmp_path / "vout_code.png").exists()


def test_missing_runs_fail(tmp_path):
    run = draw(tmp_path / "plots", "--runs", str(tmp_path))
    assert run.returncode != 0
    assert "commit.txt" in run.stderr


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "model_codes.csv"
    path.write_text("code,vout_model_v,vout_transistors_v\n0,1.14,1.14\n1,1.15,1.15\n")
    run = draw(tmp_path, "--model-codes", str(path))
    assert run.returncode != 0
    assert "header" in run.stderr


def test_release_needs_typical_corner(tmp_path):
    # A CI run folder holds every corner; one with only ss points has no
    # typical curve to draw
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_datasheet

    point = tmp_path / "step_light_tt" / "spec" / "step_light" / "ss_temp_85"
    point.mkdir(parents=True)
    netlists = tmp_path / "step_light_tt" / "netlists"
    netlists.mkdir()
    (netlists / "bgr_core.schematic.spice").write_text("* schematic\n")
    run = plot_datasheet.Run(tmp_path / "step_light_tt", "step_light", "test")
    assert run.corners == ["ss"]
    try:
        run.only("tt")
    except plot_datasheet.PlotError as error:
        assert "corner tt" in str(error)
    else:
        raise AssertionError("a run with no typical point was accepted")
