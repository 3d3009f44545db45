# ------------------------------------------------------------------------------
# test_model.py    reference model on hand-worked parameters
# ------------------------------------------------------------------------------

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prompt_rail import model
from prompt_rail.model import ModelError

TEMPS = (-20.0, 27.0, 85.0)
VINS  = (1.62, 1.98)


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def flat(value, vins=VINS):
    return model.Table(vins=vins, temps=TEMPS, values=tuple((value,) * len(TEMPS) for _ in vins))


def parameters(m12=1.0, m13=1.0, vos_a1=0.0, vos_ea=0.0, tc1=0.0):
    """Unit of 2 kohm, R1 26 k, R2 260 k, R3 160 k, step 500 ohm, ideal
    diode with IS 1e-17 A."""
    return model.Parameters(
        pnp=model.Pnp(n=1.0, log_is=math.log(1e-17), xti=3.0, eg=1.12),
        unit=model.Resistor(r27=2000.0, tc1=tc1, tc2=0.0),
        design=model.Design(r1_units=13, r2_units=130, r3_units=80, q2_units=8,
                            step_units=0.25),
        gain=flat(1.5, vins=(1.8,)), m12=flat(m12), m13=flat(m13),
        vos_a1=flat(vos_a1), vos_ea=flat(vos_ea))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_known_reference():
    # By hand at 27 C: VT = 25.8649 mV, IE = VT ln 8 / 26 k = 2.06864 uA,
    # VBE = VT ln(IE / 1e-17) = 0.673919 V, I3 = IE + VBE / 260 k = 4.66064 uA,
    # VREF(16) = I3 (160 k + 16 x 500) = 0.782987 V, VOUT = 1.5 VREF.
    params = parameters()
    assert model.thermal_voltage(27.0) == pytest.approx(0.0258649, rel=1e-5)
    assert model.vref(params, 16, 27.0, 1.8) == pytest.approx(0.782987, rel=1e-5)
    assert model.vout(params, 16, 27.0, 1.8) == pytest.approx(1.174480, rel=1e-5)
    assert model.vref(params, 0, 27.0, 1.8) == pytest.approx(4.66064e-6 * 160e3, rel=1e-5)


def test_codes_step_by_one_ladder_step():
    params = parameters()
    codes = model.vout_codes(params, 27.0, 1.8)
    assert len(codes) == model.CODES
    steps = np.diff(codes)
    assert np.allclose(steps, 1.5 * 4.66064e-6 * 500, rtol=1e-4)
    assert codes[16] == pytest.approx(model.vout(params, 16, 27.0, 1.8), rel=1e-12)


def test_offsets_and_ratios_move_the_right_way():
    base = model.vout(parameters(), 16, 27.0, 1.8)
    assert model.vout(parameters(vos_ea=1e-3), 16, 27.0, 1.8) - base == pytest.approx(1.5e-3, rel=1e-6)
    assert model.vout(parameters(m13=1.01), 16, 27.0, 1.8) / base == pytest.approx(1.01, rel=1e-6)
    # VA - VB comes off the PTAT drop across R1: about 8 times the offset at VREF
    shift = model.vout(parameters(vos_a1=1e-3), 16, 27.0, 1.8) / base - 1
    assert -0.012 < shift < -0.008
    draw = model.Draw(vos_ea=-2e-3)
    assert model.vout(parameters(), 16, 27.0, 1.8, draw) - base == pytest.approx(-3e-3, rel=1e-6)


def test_legs_round_trip():
    """Nodes solved from known leg parameters give those parameters back."""
    params = parameters(m12=1.004, m13=0.997, vos_a1=0.6e-3, tc1=1e-3)
    temp = 60.0
    i1, i3 = model.core_currents(params, temp, 1.8)
    r = model.resistors(params.unit, params.design, temp)
    node_a = brent_node_a(params, temp, i1, r)
    node_b = node_a - 0.6e-3
    ie2 = 1.004 * i1 - node_b / r["r2"]
    node_q2 = node_b - ie2 * r["r1"]
    legs = model.legs_from_nodes(params.pnp, params.unit, params.design, temp,
                                 node_a, node_b, node_q2, i3 * r["r3"])
    assert legs["m12"] == pytest.approx(1.004, rel=1e-6)
    assert legs["m13"] == pytest.approx(0.997, rel=1e-6)
    assert legs["vos_a1"] == pytest.approx(0.6e-3, rel=1e-6)
    assert legs["i1"] == pytest.approx(i1, rel=1e-6)


def brent_node_a(params, temp, i1, r):
    return brentq(lambda v: float(params.pnp.current(v, temp)) + v / r["r2"] - i1, 0.3, 1.0,
                  xtol=1e-15)


def test_core_picks_the_working_point_not_the_zero_current_one():
    i1, _ = model.core_currents(parameters(), 27.0, 1.8)
    assert i1 == pytest.approx(4.66064e-6, rel=1e-5)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_pnp_fit_recovers_the_unit():
    unit = model.Pnp(n=1.02, log_is=-39.5, xti=4.5, eg=1.11)
    temps = np.repeat(np.arange(-20, 90, 5.0), 3)
    currents = np.tile([0.25e-6, 1e-6, 4e-6], len(temps) // 3)
    fitted, residual = model.Pnp.fit(currents, temps, unit.vbe(currents, temps))
    assert residual < 1e-9
    for name in ("n", "log_is", "xti", "eg"):
        assert getattr(fitted, name) == pytest.approx(getattr(unit, name), rel=1e-6)
    assert float(fitted.current(fitted.vbe(2e-6, 40.0), 40.0)) == pytest.approx(2e-6, rel=1e-9)


def test_pnp_fit_needs_two_currents():
    temps = np.arange(-20, 90, 5.0)
    with pytest.raises(ModelError):
        model.Pnp.fit(np.full(len(temps), 1e-6), temps, np.full(len(temps), 0.7))


def test_resistor_fit_recovers_the_unit():
    temps = np.arange(-20, 90, 5.0)
    unit = model.Resistor(r27=2120.0, tc1=4.5e-4, tc2=1.1e-6)
    fitted, residual = model.Resistor.fit(temps, unit.at(temps))
    assert residual < 1e-12
    assert fitted.r27 == pytest.approx(2120.0)
    assert fitted.tc1 == pytest.approx(4.5e-4, rel=1e-6)
    assert fitted.tc2 == pytest.approx(1.1e-6, rel=1e-6)


def test_table_is_linear_between_points_and_held_beyond():
    table = model.Table(vins=(1.62, 1.98), temps=(-20.0, 85.0),
                        values=((1.0, 2.0), (3.0, 4.0)))
    assert table(1.62, -20.0) == pytest.approx(1.0)
    assert table(1.98, 85.0) == pytest.approx(4.0)
    assert table(1.80, 32.5) == pytest.approx(2.5)
    assert table(2.50, 200.0) == pytest.approx(4.0)


def test_table_of_one_temperature_is_held_over_temperature():
    point = model.Table(vins=(1.8,), temps=(85.0,), values=((0.7,),))
    assert point(1.8, 85.0) == pytest.approx(0.7)
    assert point(1.62, -20.0) == pytest.approx(0.7)
    column = model.Table(vins=(1.62, 1.98), temps=(27.0,), values=((1.0,), (3.0,)))
    assert column(1.80, -20.0) == pytest.approx(2.0)
    assert column(2.50, 85.0) == pytest.approx(3.0)


def test_table_without_a_temperature_fails():
    with pytest.raises(ModelError):
        model.Table(vins=(1.8,), temps=(), values=((),))


# ------------------------------------------------------------------------------
# Worst difference, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model_values, transistors, worst, index", [
    ([1.200, 1.205, 1.210], [1.200, 1.202, 1.210], 0.003, 1),
    ([1.200, 1.202, 1.210], [1.200, 1.205, 1.210], 0.003, 1),
    ([1.199, 1.205, 1.210], [1.200, 1.205, 1.213], 0.003, 2),
    ([1.200, 1.205, 1.213], [1.199, 1.205, 1.210], 0.003, 2),
    ([1.204, 1.205, 1.210], [1.200, 1.205, 1.213], 0.004, 0),
])
def test_worst_difference(model_values, transistors, worst, index):
    found, where = model.worst_difference(model_values, transistors)
    assert found == pytest.approx(worst)
    assert where == index


def test_worst_difference_refuses_unequal_lengths_and_nan():
    with pytest.raises(ModelError):
        model.worst_difference([1.2, 1.2], [1.2])
    with pytest.raises(ModelError):
        model.worst_difference([1.2, float("nan")], [1.2, 1.2])
    with pytest.raises(ModelError):
        model.worst_difference([], [])


# ------------------------------------------------------------------------------
# Missing and garbled parameters
# ------------------------------------------------------------------------------

def saved(tmp_path, data):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    return path


def test_parameters_round_trip(tmp_path):
    params = parameters(m12=1.001, vos_ea=-0.8e-3)
    path = tmp_path / "params.json"
    params.save(path)
    loaded = model.Parameters.load(path)
    assert model.vout(loaded, 7, 40.0, 1.7) == pytest.approx(model.vout(params, 7, 40.0, 1.7),
                                                             rel=1e-12)


@pytest.mark.parametrize("spoil", [
    lambda data: data["pnp"].pop("eg"),
    lambda data: data.pop("vos_ea"),
    lambda data: data["unit"].update(r27="2k"),
    lambda data: data["unit"].update(r27=float("nan")),
    lambda data: data["design"].update(r1_units=0),
    lambda data: data["m13"]["values"].pop(),
    lambda data: data["gain"].pop("temps"),
    lambda data: data["mismatch"]["covariance"].pop(),
    lambda data: data["pnp"].update(n=True),
])
def test_broken_parameters_fail(tmp_path, spoil):
    data = copy.deepcopy(parameters().to_dict())
    spoil(data)
    with pytest.raises(ModelError):
        model.Parameters.load(saved(tmp_path, data))


def test_unreadable_parameter_files_fail(tmp_path):
    with pytest.raises(ModelError):
        model.Parameters.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"pnp": {"n": 1.0,')
    with pytest.raises(ModelError):
        model.Parameters.load(garbled)


def test_code_outside_the_ladder_fails():
    with pytest.raises(ModelError):
        model.vref(parameters(), 32, 27.0, 1.8)
    with pytest.raises(ModelError):
        model.vref(parameters(), -1, 27.0, 1.8)
