# ------------------------------------------------------------------------------
# test_trim_yield.py    trim-yield sweep on hand-built parameters
# ------------------------------------------------------------------------------

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail import model  # noqa: E402
from prompt_rail import trim_yield  # noqa: E402
from prompt_rail.trim_yield import Part, YieldError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PTAT  = CASES / "yield_ptat.json"
FLAT  = CASES / "yield_flat.json"

# Ideal PTAT core of both cases: VOUT = 1.5 VT ln 8 (14 + 0.05 code)
VT_27   = 1.380649e-23 * 300.15 / 1.602176634e-19
LADDER  = 1.5 * VT_27 * math.log(8)
CODE_16 = LADDER * (14 + 0.05 * 16)      # 1.19402 V, -0.498%
CODE_17 = LADDER * (14 + 0.05 * 17)      # 1.19805 V, the nearest to 1.2 V


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def write_case(path, source, change):
    data = json.loads(source.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


def part(index, code, error_v, where=(0, 0)):
    """A trimmed part whose VOUT is 1.2 V but for one point."""
    vout = np.full((len(trim_yield.SWEEP_VIN_V), len(trim_yield.SWEEP_TEMPS_C)), 1.2)
    vout[where] += error_v
    return Part(index, model.NOMINAL, 1.2 + error_v, code=code, vout=vout)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ptat_core_fails_every_draw():
    params = trim_yield.load(PTAT)
    parts = trim_yield.sweep(params, trim_yield.draw_samples(params, 20, seed=3))
    figures = trim_yield.summarize(parts)

    assert figures["yield_pct"] == 0
    assert figures["code_min"] == figures["code_max"] == 17
    assert figures["code_min_parts"] == 20
    assert figures["untrimmed_mean_pct"] == pytest.approx(100 * (CODE_16 / 1.2 - 1), abs=1e-5)
    assert figures["untrimmed_sigma_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["vout_min_v"] == pytest.approx(CODE_17 * 253.15 / 300.15, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(CODE_17 * 358.15 / 300.15, abs=1e-6)
    assert figures["worst_err_pct"] == pytest.approx(100 * (CODE_17 * 358.15 / 300.15 / 1.2 - 1),
                                                     abs=1e-4)
    assert figures["worst_temp_c"] == 85
    assert figures["unreachable_parts"] == 0


def test_flat_core_passes_every_draw():
    params = trim_yield.load(FLAT)
    parts = trim_yield.sweep(params, trim_yield.draw_samples(params, 20, seed=3))
    figures = trim_yield.summarize(parts)

    assert figures["yield_pct"] == 100
    assert figures["yield_parts"] == 20
    assert figures["code_min"] == figures["code_max"] == 17
    assert figures["vout_min_v"] == pytest.approx(CODE_17, abs=1e-6)
    assert figures["vout_max_v"] == pytest.approx(CODE_17, abs=1e-6)
    assert figures["worst_err_pct"] == pytest.approx(100 * (CODE_17 / 1.2 - 1), abs=1e-4)


def test_trim_reach_of_the_nominal_part():
    reach = trim_yield.reach(trim_yield.load(PTAT))
    assert reach["reach_low_pct"] == pytest.approx(100 * (14 / 14.8 - 1), abs=1e-5)
    assert reach["reach_high_pct"] == pytest.approx(100 * (15.55 / 14.8 - 1), abs=1e-5)


def test_draws_follow_the_covariance():
    params = trim_yield.load(PTAT)
    covariance = np.diag([0.0, 0.0, 0.0, 4e-6])
    params = model.Parameters.from_dict({**params.to_dict(), "mismatch": {
        "names": list(model.Mismatch.names), "covariance": covariance.tolist()}})
    draws = trim_yield.draw_samples(params, 2000, seed=5)

    assert all(draw.vos_a1 == draw.m12 == draw.m13 == 0 for draw in draws)
    assert np.std([draw.vos_ea for draw in draws]) == pytest.approx(2e-3, rel=0.05)
    assert draws == trim_yield.draw_samples(params, 2000, seed=5)
    assert draws != trim_yield.draw_samples(params, 2000, seed=6)


def test_workers_give_the_same_parts():
    params = trim_yield.load(PTAT)
    draws = [model.Draw(vos_ea=offset) for offset in np.linspace(-0.02, 0.02, 9)]
    alone = trim_yield.sweep(params, draws, jobs=1)
    shared = trim_yield.sweep(params, draws, jobs=2)
    assert [p.index for p in shared] == list(range(9))
    assert [p.code for p in shared] == [p.code for p in alone]
    assert all(np.array_equal(a.vout, b.vout) for a, b in zip(alone, shared))


# ------------------------------------------------------------------------------
# Parts beyond the trim
# ------------------------------------------------------------------------------

def test_draws_beyond_the_range_are_unreachable(capsys):
    params = trim_yield.load(PTAT)

    # 50 mV of error_amp offset puts code 0 at 1.2045 V, -60 mV puts code 31 at 1.1646 V
    draws = [model.NOMINAL, model.Draw(vos_ea=0.05), model.Draw(vos_ea=-0.06)]
    parts = trim_yield.sweep(params, draws)
    figures = trim_yield.summarize(parts)

    assert [p.code for p in parts] == [17, 0, 31]
    assert [p.unreachable for p in parts] == [False, True, True]
    assert figures["unreachable_parts"] == 2
    assert figures["above_reach_parts"] == 1
    assert figures["below_reach_parts"] == 1
    assert figures["trim_error_parts"] == 0

    trim_yield.print_table([("", figures, parts)])
    table = capsys.readouterr().err
    assert "unreachable draw 1:" in table and "out of range at code 0" in table
    assert "unreachable draw 2:" in table and "out of range at code 31" in table
    assert "unreachable draw 0:" not in table


def test_trim_error_is_unreachable():
    params = trim_yield.load(PTAT)

    # an output leg driven negative gives readings that fall with code
    parts = trim_yield.sweep(params, [model.Draw(m13=-2.0), model.NOMINAL])
    figures = trim_yield.summarize(parts)

    assert parts[0].failure.startswith("trim:")
    assert parts[0].code is None and parts[0].vout is None
    assert figures["trim_error_parts"] == 1
    assert figures["unreachable_parts"] == 1
    assert figures["yield_parts"] == 0


# ------------------------------------------------------------------------------
# Worst picks, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("errors, index", [([0.01, -0.02], 1), ([-0.02, 0.01], 0),
                                           ([0.02, -0.02], 0), ([-0.02, 0.02], 0)])
def test_worst_error(errors, index):
    assert trim_yield.worst_error(errors) == index


def test_worst_error_needs_finite_values():
    with pytest.raises(YieldError):
        trim_yield.worst_error([])
    with pytest.raises(YieldError):
        trim_yield.worst_error([0.01, float("nan")])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_picks_the_worst_part(order):
    small = part(4, code=12, error_v=0.006, where=(2, 21))
    large = part(9, code=20, error_v=-0.012, where=(1, 3))
    figures = trim_yield.summarize([(small, large)[position] for position in order])

    assert figures["worst_err_pct"] == pytest.approx(-1.0)
    assert figures["worst_draw"] == 9
    assert figures["worst_vin_v"] == 1.8
    assert figures["worst_temp_c"] == -5
    assert figures["worst_code"] == 20
    assert (figures["code_min"], figures["code_max"]) == (12, 20)
    assert figures["vout_min_v"] == pytest.approx(1.188)
    assert figures["vout_max_v"] == pytest.approx(1.206)
    assert figures["untrimmed_min_pct"] == pytest.approx(-1.0)
    assert figures["untrimmed_max_pct"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_band_edges(order):
    inside = part(0, code=16, error_v=0.024 - 1e-9)
    outside = part(1, code=16, error_v=-0.024 - 1e-6)
    figures = trim_yield.summarize([(inside, outside)[position] for position in order])
    assert figures["yield_parts"] == 1
    assert figures["yield_pct"] == 50


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(YieldError):
        trim_yield.load(tmp_path / "absent.json")
    assert trim_yield.main([str(tmp_path / "absent.json"), "--draws", "5"]) != 0


@pytest.mark.parametrize("text", ["{", "", "[1, 2]", '{"pnp": null}', "\u00ff\u00fe"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "garbled.json"
    path.write_text(text, encoding="latin-1")
    with pytest.raises(YieldError):
        trim_yield.load(path)
    assert trim_yield.main([str(path), "--draws", "5"]) != 0


def test_missing_parameter_fails(tmp_path):
    path = write_case(tmp_path / "short.json", PTAT, lambda data: data["pnp"].pop("eg"))
    assert trim_yield.main([str(path), "--draws", "5"]) != 0


def test_covariance_not_semidefinite_fails(tmp_path):
    def negative(data):
        data["mismatch"]["covariance"][3][3] = -1e-6
    path = write_case(tmp_path / "negative.json", PTAT, negative)
    with pytest.raises(YieldError):
        trim_yield.load(path)


def test_covariance_not_symmetric_fails(tmp_path):
    def lopsided(data):
        data["mismatch"]["covariance"][0][1] = 1e-7
    path = write_case(tmp_path / "lopsided.json", PTAT, lopsided)
    with pytest.raises(YieldError):
        trim_yield.load(path)


def test_tables_short_of_the_sweep_fail(tmp_path):
    def short(data):
        data["m12"]["temps"] = [0.0, 85.0]
    path = write_case(tmp_path / "short.json", PTAT, short)
    with pytest.raises(YieldError):
        trim_yield.load(path)


def test_one_bad_file_fails_the_run(tmp_path):
    assert trim_yield.main([f"tt={PTAT}", f"ss={tmp_path / 'absent.json'}", "--draws", "5"]) != 0


def test_command_exit_status(tmp_path):
    command = [sys.executable, "-m", "prompt_rail.trim_yield"]
    failed = subprocess.run(command + [str(tmp_path / "absent.json")], cwd=ROOT,
                            capture_output=True, text=True)
    assert failed.returncode != 0
    assert "no such file" in failed.stderr

    passed = subprocess.run(command + [f"tt={FLAT}", "--draws", "3", "--seed", "1"], cwd=ROOT,
                            capture_output=True, text=True)
    assert passed.returncode == 0
    assert "model_yield_pct_tt = 100\n" in passed.stdout
    assert "model_code_min_tt = 17\n" in passed.stdout


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def test_labels():
    assert trim_yield.parse_inputs(["a.json"]) == [("", "a.json")]
    assert trim_yield.parse_inputs(["tt=a.json", "b.json"]) == [("tt", "a.json"), ("file2", "b.json")]
    with pytest.raises(YieldError):
        trim_yield.parse_inputs(["tt=a.json", "tt=b.json"])
    with pytest.raises(YieldError):
        trim_yield.parse_inputs(["t t=a.json"])
