# ------------------------------------------------------------------------------
# test_stability.py    phase-margin arithmetic against known loops
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail import stability
from prompt_rail.stability import LoopError, loop_curve, loop_gain, phase_margin, read_loop

CASES = ROOT / "tests" / "cases"
FREQ  = np.logspace(1, 9, 161)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def two_pole_margin(dc_gain, pole_1, pole_2):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (pole_1 ** 2 * pole_2 ** 2)
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - dc_gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / pole_1) + math.atan(crossover / pole_2))
    return margin, crossover


def broken_loop(drive, source_z, load_z):
    """Injection readings of a driver (open-circuit gain -drive behind
    source_z) loaded by load_z, with ngspice's sign of i(Vinj)."""
    ratio = source_z / load_z
    vl = 1 / (1 + drive + ratio)
    vd = vl - 1
    node = 1 / ((1 + drive) / source_z + 1 / load_z)
    iv = -node / load_z
    return vd, vl, iv


def write_loop(path, freq, vd, vl, iv):
    lines = [" frequency       vd              vd              vl              vl"
             "              iv              iv             "]
    for row in zip(freq, vd.real, vd.imag, vl.real, vl.imag, iv.real, iv.imag):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


# A transconductance chain of 3.33 S with a 1 kHz pole drives 3 kohm || 50 pF
# against a load of 1 kohm || 20 pF. The node pole is 1 / (2 pi 750 ohm 70 pF),
# so T has two poles and a closed-form margin, while vd / vl and the current
# ratio each carry the 3 to 1 divider of the break.
CHAIN_GM     = 10 / 3
CHAIN_POLE   = 1e3
SOURCE_R     = 3e3
SOURCE_C     = 50e-12
LOAD_R       = 1e3
LOAD_C       = 20e-12


def analytic_case(freq=FREQ):
    s = 2j * np.pi * freq
    source_z = SOURCE_R / (1 + s * SOURCE_R * SOURCE_C)
    load_z = LOAD_R / (1 + s * LOAD_R * LOAD_C)
    drive = CHAIN_GM / (1 + s / (2 * np.pi * CHAIN_POLE)) * source_z
    truth = drive * load_z / (source_z + load_z)
    parallel = SOURCE_R * LOAD_R / (SOURCE_R + LOAD_R)
    node_pole = 1 / (2 * np.pi * parallel * (SOURCE_C + LOAD_C))
    return broken_loop(drive, source_z, load_z), truth, \
        two_pole_margin(CHAIN_GM * parallel, CHAIN_POLE, node_pole)


@pytest.fixture
def loop_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_two_pole_known_margin():
    (vd, vl, iv), truth, (margin, crossover) = analytic_case()
    gain = loop_gain(vd, vl, iv)

    np.testing.assert_allclose(gain, truth, rtol=1e-9)
    assert abs(gain[0]) == pytest.approx(2500, rel=1e-3)
    assert abs(np.angle(gain[0], deg=True)) < 1

    pm, fc = phase_margin(FREQ, gain)
    assert pm == pytest.approx(margin, abs=0.05)
    assert fc == pytest.approx(crossover, rel=2e-3)


def test_two_pole_single_injections_are_wrong():
    # Guards the case itself: each half alone must miss the margin by several
    # degrees or find no crossover at all.
    (vd, vl, iv), _, (margin, _) = analytic_case()
    for half in (-vd / vl, -(1 + iv) / iv):
        try:
            assert abs(phase_margin(FREQ, half)[0] - margin) > 5
        except LoopError as error:
            assert "no unity-gain crossover" in str(error)


def test_command_prints_named_figures(loop_dir, capsys):
    (vd, vl, iv), _, (margin, crossover) = analytic_case()
    write_loop(loop_dir / "heavy.loop", FREQ, vd, vl, iv)
    write_loop(loop_dir / "bgr.loop", FREQ, vd, vl, iv)

    assert stability.main(["heavy", "bgr=pm_deg"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(figures) == {"pm_heavy_deg", "fc_heavy_hz", "pm_deg", "fc_bgr_hz"}
    assert float(figures["pm_heavy_deg"]) == pytest.approx(margin, abs=0.05)
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.05)
    assert float(figures["fc_bgr_hz"]) == pytest.approx(crossover, rel=2e-3)


def test_ngspice_two_pole_deck(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"

    deck = CASES / "two_pole_loop.sp"
    run = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "two_pole.loop").is_file(), run.stdout + run.stderr

    # values of the deck: 1 mS into 100 kohm || 1.5915 nF, then 20 mS into
    # 1 kohm || 100 pF against 1 kohm || 218 pF
    parallel = 500.0
    margin, crossover = two_pole_margin(
        1e-3 * 100e3 * 20e-3 * parallel,
        1 / (2 * math.pi * 100e3 * 1.5915e-9),
        1 / (2 * math.pi * parallel * 318e-12))

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    post = subprocess.run([sys.executable, "-m", "prompt_rail.stability", "two_pole=pm_deg"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert post.returncode == 0, post.stderr
    figures = dict(line.split(" = ") for line in post.stdout.splitlines())
    assert float(figures["pm_deg"]) == pytest.approx(margin, abs=0.05)
    assert float(figures["fc_two_pole_hz"]) == pytest.approx(crossover, rel=2e-3)

    freq, vd, vl, iv = read_loop(tmp_path / "two_pole.loop")
    assert loop_gain(vd, vl, iv)[0].real == pytest.approx(1000, rel=1e-3)


def test_loop_curve_two_pole(tmp_path):
    (vd, vl, iv), _, _ = analytic_case()
    path = tmp_path / "light.loop"
    write_loop(path, FREQ, vd, vl, iv)

    parallel = SOURCE_R * LOAD_R / (SOURCE_R + LOAD_R)
    node_pole = 1 / (2 * math.pi * parallel * (SOURCE_C + LOAD_C))
    expected_db = 20 * np.log10(CHAIN_GM * parallel) \
        - 10 * np.log10(1 + (FREQ / CHAIN_POLE) ** 2) \
        - 10 * np.log10(1 + (FREQ / node_pole) ** 2)
    expected_deg = -np.degrees(np.arctan(FREQ / CHAIN_POLE) + np.arctan(FREQ / node_pole))

    freq, gain_db, phase_deg = loop_curve(path)
    np.testing.assert_allclose(freq, FREQ, rtol=1e-7)
    np.testing.assert_allclose(gain_db, expected_db, atol=0.02)
    np.testing.assert_allclose(phase_deg, expected_deg, atol=0.05)
    assert gain_db[0] == pytest.approx(67.96, abs=0.01)
    assert phase_deg[-1] == pytest.approx(-180, abs=0.5)


def test_loop_curve_missing_file_fails(tmp_path):
    with pytest.raises(LoopError, match="no such file"):
        loop_curve(tmp_path / "heavy.loop")


# ------------------------------------------------------------------------------
# Worst of several crossings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(60.0, 35.0), (35.0, 60.0)])
def test_lowest_margin_crossing_wins(first, second):
    # Gain falls through unity at 10^4.02 Hz and rises through it at
    # 10^6.03 Hz. The phase is flat around each crossing.
    x = np.log10(FREQ)
    level_db = 4 * (x - 4.02) * (x - 6.03)
    phase = np.interp(x, [1, 3.5, 4.5, 5.5, 6.5, 9],
                      [-5, first - 180, first - 180, second - 180, second - 180,
                       second - 200])
    gain = 10 ** (level_db / 20) * np.exp(1j * np.radians(phase))

    pm, fc = phase_margin(FREQ, gain)
    assert pm == pytest.approx(min(first, second), abs=1e-6)
    expected = 10 ** 4.02 if first < second else 10 ** 6.03
    assert fc == pytest.approx(expected, rel=1e-2)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(loop_dir, capsys):
    assert stability.main(["light"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stability.main(["light"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_one_bad_case_fails_the_run(loop_dir, capsys):
    (vd, vl, iv), _, _ = analytic_case()
    write_loop(loop_dir / "light.loop", FREQ, vd, vl, iv)
    assert stability.main(["light", "heavy"]) == 1
    assert "heavy" in capsys.readouterr().err


def garble(lines, how):
    if how == "header":
        lines[0] = " frequency vd vd vl vl iv"
    elif how == "text":
        lines[40] = lines[40].replace(lines[40].split()[3], "1.2e-0x")
    elif how == "short":
        lines[40] = " ".join(lines[40].split()[:5])
    elif how == "nan":
        lines[40] = lines[40].replace(lines[40].split()[5], "nan")
    elif how == "order":
        lines[40], lines[41] = lines[41], lines[40]
    elif how == "narrow":
        del lines[-25:]
    elif how == "coarse":
        del lines[60:62]
    elif how == "empty":
        del lines[:]
    return lines


@pytest.mark.parametrize("how", ["header", "text", "short", "nan", "order",
                                 "narrow", "coarse", "empty"])
def test_garbled_file_fails(loop_dir, capsys, how):
    (vd, vl, iv), _, _ = analytic_case()
    path = loop_dir / "light.loop"
    write_loop(path, FREQ, vd, vl, iv)
    path.write_text("\n".join(garble(path.read_text().splitlines(), how)) + "\n")

    with pytest.raises(LoopError):
        read_loop(path)
    assert stability.main(["light"]) == 1
    assert "light" in capsys.readouterr().err


def test_no_crossover_fails():
    gain = 0.5 / (1 + 1j * FREQ / 1e3)
    with pytest.raises(LoopError, match="no unity-gain crossover"):
        phase_margin(FREQ, gain)


def test_positive_feedback_fails():
    (vd, vl, iv), truth, _ = analytic_case()
    with pytest.raises(LoopError, match="not positive"):
        phase_margin(FREQ, -truth)
