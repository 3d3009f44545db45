# ------------------------------------------------------------------------------
# test_noise.py    noise contributor listing against known totals
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail import noise
from prompt_rail.noise import NoiseError, largest, read_totals

CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_known_totals():
    total, contributions = read_totals(CASES / "noise_totals.txt")
    assert total == pytest.approx(5e-4)
    assert contributions["xdut.xamp.xm1"] == pytest.approx(3e-4)
    assert contributions["xdut.xbgr.xq1"] == pytest.approx(4e-4)
    # rbody and rhead add as powers: 120 and 50 uV give 130 uV
    assert contributions["xdut.xamp.xrg"] == pytest.approx(1.3e-4)
    # a top-level element has no instance path
    assert contributions["rdomain"] == pytest.approx(1e-5)
    assert [name for name, _ in largest(contributions, 3)] == [
        "xdut.xbgr.xq1", "xdut.xamp.xm1", "xdut.xamp.xrg"]


def test_ranking_both_orders():
    assert largest({"a": 2.0, "b": 1.0}, 1) == [("a", 2.0)]
    assert largest({"a": 1.0, "b": 2.0}, 1) == [("b", 2.0)]


def test_command_lists_largest(tmp_path, monkeypatch, capsys):
    (tmp_path / "band.txt").write_text((CASES / "noise_totals.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["band.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "500.0 uV" in lines[0]
    assert lines[1].split()[0] == "xdut.xbgr.xq1"


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(NoiseError, match="no such file"):
        read_totals(tmp_path / "absent.txt")


def test_missing_total(tmp_path):
    path = tmp_path / "band.txt"
    path.write_text("onoise_total_r.xdut.xrg.rbody = 1e-4\n")
    with pytest.raises(NoiseError, match="no onoise_total"):
        read_totals(path)


@pytest.mark.parametrize("line", [
    "onoise_total_r.xdut.xrg.rbody = nan",
    "onoise_total_r.xdut.xrg.rbody = -1e-4",
    "onoise_total_r.xdut.xrg.rbody = 1e-4 V",
    "onoise_total_r.xdut.xrg.rbody",
])
def test_garbled_entry(tmp_path, line):
    path = tmp_path / "band.txt"
    path.write_text(f"onoise_total = 1e-4\n{line}\n")
    with pytest.raises(NoiseError):
        read_totals(path)


def test_command_fails_on_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main(["absent.txt"]) == 1
