# ------------------------------------------------------------------------------
# model.py    VOUT against trim code, temperature, supply and mismatch
# ------------------------------------------------------------------------------
"""The reference follows the current-mode bandgap:

    node a:  I1 = IE1 + VA / R2a,             VA = VBE(IE1)
    node b:  I2 = IE2 + VB / R2b,             VB = IE2 R1 + VBE(IE2 / 8)
    A1:      VA = VB + Vos_a1
    mirror:  I2 = m12 I1,   I3 = m13 I1
    ladder:  VREF(k) = I3 (R3 + k Rstep)
    loop:    VOUT(k) = G (VREF(k) + Vos_ea)

With an ideal mirror and A1, IE1 = IE2 = VT ln 8 / R1 and I3 = VT ln 8 / R1
+ VBE1 / R2. The unit's VBE(I, T) is the Gummel-Poon diode, every resistor
is a count of one poly unit with R(T) = R27 (1 + tc1 dT + tc2 dT^2), and the
leg ratios and the two offsets are tables over temperature and supply, read
from the core's and the loop's own runs."""

import json
import math
from dataclasses import dataclass, field, fields

import numpy as np
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from prompt_rail.noise import largest

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15
T_REF_C   = 27.0
CODES     = 32


class ModelError(Exception):
    """Parameters or readings that the model cannot use."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def finite(name, value):
    """A real, finite float, or ModelError naming the parameter."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite: {value!r}")
    return value


def positive(name, value):
    value = finite(name, value)
    if value <= 0:
        raise ModelError(f"parameter {name} must be positive: {value!r}")
    return value


# ------------------------------------------------------------------------------
# PNP unit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Pnp:
    """VBE = n VT ln(I / IS) - XTI VT ln(T / T0) + EG (1 - T / T0)"""
    n:      float
    log_is: float
    xti:    float
    eg:     float

    def vbe(self, current, temp_c):
        vt = thermal_voltage(temp_c)
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (T_REF_C + KELVIN)
        return (self.n * vt * (np.log(current) - self.log_is)
                - self.xti * vt * np.log(ratio) + self.eg * (1 - ratio))

    def current(self, vbe, temp_c):
        vt = thermal_voltage(temp_c)
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (T_REF_C + KELVIN)
        exponent = (vbe + self.xti * vt * np.log(ratio) - self.eg * (1 - ratio)) / (self.n * vt)
        return np.exp(self.log_is + exponent)

    @classmethod
    def fit(cls, currents, temps_c, vbes):
        """Least squares on the four terms, which are linear in n, n ln IS,
        XTI and EG. Returns the unit and its largest residual in volts."""
        currents, temps_c, vbes = (np.asarray(a, dtype=float).ravel()
                                   for a in (currents, temps_c, vbes))
        if not (len(currents) == len(temps_c) == len(vbes)) or len(vbes) < 8:
            raise ModelError("PNP fit needs matching current, temperature and VBE arrays")
        if len(set(np.round(currents, 15))) < 2:
            raise ModelError("PNP fit needs at least two currents")
        vt = thermal_voltage(temps_c)
        ratio = (temps_c + KELVIN) / (T_REF_C + KELVIN)
        terms = np.column_stack([vt * np.log(currents), -vt, -vt * np.log(ratio), 1 - ratio])
        solution, *_ = np.linalg.lstsq(terms, vbes, rcond=None)
        n, n_log_is, xti, eg = solution
        unit = cls(n=float(n), log_is=float(n_log_is / n), xti=float(xti), eg=float(eg))
        residual = float(np.max(np.abs(unit.vbe(currents, temps_c) - vbes)))
        return unit, residual


# ------------------------------------------------------------------------------
# Poly resistor unit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    """R(T) = R27 (1 + tc1 (T - 27) + tc2 (T - 27)^2)"""
    r27: float
    tc1: float
    tc2: float

    def at(self, temp_c):
        delta = np.asarray(temp_c, dtype=float) - T_REF_C
        return self.r27 * (1 + self.tc1 * delta + self.tc2 * delta ** 2)

    @classmethod
    def fit(cls, temps_c, ohms):
        temps_c, ohms = np.asarray(temps_c, dtype=float), np.asarray(ohms, dtype=float)
        if len(temps_c) != len(ohms) or len(ohms) < 3:
            raise ModelError("resistor fit needs three or more temperatures")
        if np.any(ohms <= 0):
            raise ModelError("resistor fit got a resistance that is not positive")
        c2, c1, c0 = np.polyfit(temps_c - T_REF_C, ohms, 2)
        unit = cls(r27=float(c0), tc1=float(c1 / c0), tc2=float(c2 / c0))
        residual = float(np.max(np.abs(unit.at(temps_c) / ohms - 1)))
        return unit, residual


# ------------------------------------------------------------------------------
# Tables over supply and temperature
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """One figure on a grid of supply (rows) and temperature (columns),
    linear between points and held at the edges, so that a table of one
    point holds its value everywhere."""
    vins:   tuple
    temps:  tuple
    values: tuple

    def __post_init__(self):
        vins = np.asarray(self.vins, dtype=float)
        temps = np.asarray(self.temps, dtype=float)
        values = np.asarray(self.values, dtype=float)
        if vins.ndim != 1 or temps.ndim != 1 or len(vins) < 1 or len(temps) < 1:
            raise ModelError("a table needs a supply list and a temperature list")
        if values.shape != (len(vins), len(temps)):
            raise ModelError(f"table values are {values.shape}, not {(len(vins), len(temps))}")
        if not (np.all(np.isfinite(values)) and np.all(np.isfinite(vins))
                and np.all(np.isfinite(temps))):
            raise ModelError("a table holds a value that is not finite")
        if np.any(np.diff(temps) <= 0) or np.any(np.diff(vins) <= 0):
            raise ModelError("table axes must rise")
        grid = None if len(vins) == 1 or len(temps) == 1 else \
            RegularGridInterpolator((vins, temps), values)
        object.__setattr__(self, "_grid", grid)

    def __call__(self, vin, temp_c):
        temps = self.temps
        temp_c = min(max(float(temp_c), temps[0]), temps[-1])
        if self._grid is None:
            if len(temps) == 1:
                vin = min(max(float(vin), self.vins[0]), self.vins[-1])
                return float(np.interp(vin, self.vins, [row[0] for row in self.values]))
            return float(np.interp(temp_c, temps, self.values[0]))
        vin = min(max(float(vin), self.vins[0]), self.vins[-1])
        return float(self._grid([vin, temp_c])[0])

    def to_dict(self):
        return {"vins": list(self.vins), "temps": list(self.temps),
                "values": [list(row) for row in self.values]}

    @classmethod
    def from_dict(cls, name, data):
        try:
            return cls(vins=tuple(finite(f"{name}.vins", v) for v in data["vins"]),
                       temps=tuple(finite(f"{name}.temps", t) for t in data["temps"]),
                       values=tuple(tuple(finite(f"{name}.values", v) for v in row)
                                    for row in data["values"]))
        except (KeyError, TypeError) as reason:
            raise ModelError(f"table {name} is incomplete ({reason})") from None


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    """Unit counts of the schematic: every core resistor is one poly unit."""
    r1_units:   float
    r2_units:   float
    r3_units:   float
    q2_units:   float
    step_units: float


@dataclass(frozen=True)
class Mismatch:
    """One-sigma spread of the leg parameters over seeds, as a covariance of
    (Vos_a1 in V, m12 - 1, m13 - 1, Vos_ea in V)."""
    names:      tuple = ("vos_a1", "m12", "m13", "vos_ea")
    covariance: tuple = ((0.0,) * 4,) * 4

    def sigma(self):
        return dict(zip(self.names, np.sqrt(np.diag(np.asarray(self.covariance)))))


@dataclass(frozen=True)
class Parameters:
    pnp:      Pnp
    unit:     Resistor
    design:   Design
    gain:     Table       # VOUT / fb of the divider
    m12:      Table       # I2 / I1
    m13:      Table       # I3 / I1
    vos_a1:   Table       # VA - VB
    vos_ea:   Table       # fb - vref in the closed loop
    mismatch: Mismatch = field(default_factory=Mismatch)

    def to_dict(self):
        return {
            "pnp": {f.name: getattr(self.pnp, f.name) for f in fields(Pnp)},
            "unit": {f.name: getattr(self.unit, f.name) for f in fields(Resistor)},
            "design": {f.name: getattr(self.design, f.name) for f in fields(Design)},
            "gain": self.gain.to_dict(), "m12": self.m12.to_dict(), "m13": self.m13.to_dict(),
            "vos_a1": self.vos_a1.to_dict(), "vos_ea": self.vos_ea.to_dict(),
            "mismatch": {"names": list(self.mismatch.names),
                         "covariance": [list(row) for row in self.mismatch.covariance]},
        }

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ModelError("parameters must be a mapping")
        try:
            pnp = Pnp(**{f.name: finite(f"pnp.{f.name}", data["pnp"][f.name]) for f in fields(Pnp)})
            unit = Resistor(**{f.name: finite(f"unit.{f.name}", data["unit"][f.name])
                               for f in fields(Resistor)})
            design = Design(**{f.name: positive(f"design.{f.name}", data["design"][f.name])
                               for f in fields(Design)})
            tables = {name: Table.from_dict(name, data[name])
                      for name in ("gain", "m12", "m13", "vos_a1", "vos_ea")}
            names = tuple(data["mismatch"]["names"])
            covariance = tuple(tuple(finite("mismatch.covariance", v) for v in row)
                               for row in data["mismatch"]["covariance"])
        except KeyError as missing:
            raise ModelError(f"parameter {missing} is missing") from None
        except TypeError as reason:
            raise ModelError(f"parameters are garbled ({reason})") from None
        if names != Mismatch.names or np.asarray(covariance).shape != (4, 4):
            raise ModelError("mismatch covariance must be 4 by 4 over "
                             + ", ".join(Mismatch.names))
        for name, value in (("pnp.n", pnp.n), ("unit.r27", unit.r27)):
            positive(name, value)
        return cls(pnp=pnp, unit=unit, design=design, mismatch=Mismatch(names, covariance),
                   **tables)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.to_dict(), handle, indent=1)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                return cls.from_dict(json.load(handle))
        except FileNotFoundError:
            raise ModelError(f"{path}: no such file") from None
        except json.JSONDecodeError as reason:
            raise ModelError(f"{path}: not JSON ({reason})") from None


@dataclass(frozen=True)
class Draw:
    """One mismatch sample, added to the nominal tables."""
    vos_a1: float = 0.0
    m12:    float = 0.0
    m13:    float = 0.0
    vos_ea: float = 0.0


NOMINAL = Draw()


# ------------------------------------------------------------------------------
# Reference and output
# ------------------------------------------------------------------------------

def resistors(unit, design, temp_c):
    unit = float(unit.at(temp_c))
    return {"r1": design.r1_units * unit, "r2": design.r2_units * unit,
            "r3": design.r3_units * unit, "step": design.step_units * unit}


def core_currents(params, temp_c, vin, draw=NOMINAL):
    """I1 and I3 of the core, solved for IE1."""
    r = resistors(params.unit, params.design, temp_c)
    m12 = params.m12(vin, temp_c) + draw.m12
    m13 = params.m13(vin, temp_c) + draw.m13
    vos = params.vos_a1(vin, temp_c) + draw.vos_a1
    q2_units = params.design.q2_units

    def node_b_error(ie1):
        va = params.pnp.vbe(ie1, temp_c)
        i1 = ie1 + va / r["r2"]
        vb = va - vos
        ie2 = m12 * i1 - vb / r["r2"]
        if ie2 <= 0:
            return -1.0
        return float(vb - ie2 * r["r1"] - params.pnp.vbe(ie2 / q2_units, temp_c))

    # The core also balances near zero current, so the working point is the
    # highest-current crossing on a log grid.
    grid = np.logspace(-10, -4, 61)
    errors = np.array([node_b_error(current) for current in grid])
    crossings = np.nonzero((errors[:-1] > 0) & (errors[1:] <= 0))[0]
    if len(crossings) == 0:
        raise ModelError(f"core has no working point at {temp_c} C, {vin} V")
    index = crossings[-1]
    ie1 = brentq(node_b_error, grid[index], grid[index + 1], xtol=1e-16, rtol=1e-12)
    i1 = ie1 + float(params.pnp.vbe(ie1, temp_c)) / r["r2"]
    return i1, m13 * i1


def vref(params, code, temp_c, vin, draw=NOMINAL):
    if not 0 <= code < CODES:
        raise ModelError(f"code {code} is outside 0 to {CODES - 1}")
    r = resistors(params.unit, params.design, temp_c)
    _, i3 = core_currents(params, temp_c, vin, draw)
    return i3 * (r["r3"] + code * r["step"])


def vout(params, code, temp_c, vin, draw=NOMINAL):
    level = vref(params, code, temp_c, vin, draw)
    offset = params.vos_ea(vin, temp_c) + draw.vos_ea
    return params.gain(vin, temp_c) * (level + offset)


def vout_codes(params, temp_c, vin, draw=NOMINAL):
    """VOUT at every code; the core is solved once."""
    r = resistors(params.unit, params.design, temp_c)
    _, i3 = core_currents(params, temp_c, vin, draw)
    offset = params.vos_ea(vin, temp_c) + draw.vos_ea
    codes = np.arange(CODES)
    return params.gain(vin, temp_c) * (i3 * (r["r3"] + codes * r["step"]) + offset)


# ------------------------------------------------------------------------------
# Leg parameters from node voltages
# ------------------------------------------------------------------------------

def legs_from_nodes(pnp, unit, design, temp_c, node_a, node_b, node_q2, r3_top):
    """Mirror ratios and A1 offset that reproduce one core run's diode nodes
    and r3_top with the fitted unit and resistors."""
    r = resistors(unit, design, temp_c)
    ie1 = float(pnp.current(node_a, temp_c))
    i1 = ie1 + node_a / r["r2"]
    ie2 = (node_b - node_q2) / r["r1"]
    i2 = ie2 + node_b / r["r2"]
    i3 = r3_top / r["r3"]
    if min(i1, i2, i3, ie2) <= 0:
        raise ModelError(f"core run at {temp_c} C is not biased (node_b - node_q2 = "
                         f"{node_b - node_q2:.4g} V)")
    return {"m12": i2 / i1, "m13": i3 / i1, "vos_a1": node_a - node_b, "i1": i1}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_difference(model, transistors):
    """Largest |model - transistors| and the index where it falls; the first
    index on a tie."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise ModelError(f"cannot compare {model.shape} model values with "
                         f"{transistors.shape} transistor values")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ModelError("a value to compare is not finite")
    difference = np.abs(model - transistors)
    index = int(np.argmax(difference))
    return float(difference[index]), index


# ------------------------------------------------------------------------------
# Output noise, an estimate from .noise
# ------------------------------------------------------------------------------

def band_rms(freqs, density, low, high):
    """rms of a noise density (V/sqrt(Hz)) over low to high, trapezoidal in
    power on the analysis points."""
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if freqs.shape != density.shape or freqs.size < 2:
        raise ModelError("noise density and frequencies do not match")
    if np.any(np.diff(freqs) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("noise density must be finite on rising frequencies")
    if low < freqs[0] * (1 - 1e-9) or high > freqs[-1] * (1 + 1e-9) or high <= low:
        raise ModelError(f"band {low:g} to {high:g} Hz is outside the analysis")
    inside = (freqs >= low * (1 - 1e-9)) & (freqs <= high * (1 + 1e-9))
    power = density[inside] ** 2
    band = freqs[inside]
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(band))))


def output_noise(freqs, reference, transfer, loop):
    """VOUT noise density: the reference's density at vref through the
    closed loop's transfer from vref, plus the loop's own with a quiet
    reference. The two are uncorrelated."""
    reference, transfer, loop = (np.asarray(a, dtype=float) for a in (reference, transfer, loop))
    if not (reference.shape == transfer.shape == loop.shape == np.shape(freqs)):
        raise ModelError("noise spectra are not on one frequency grid")
    return np.sqrt((transfer * reference) ** 2 + loop ** 2)


def largest_contributors(reference, reference_gain, loop, count=5):
    """Contributors at VOUT: the reference's scaled by its band gain to VOUT,
    the loop's as they are. Each a dict of instance to V rms."""
    merged = {f"reference {name}": value * reference_gain for name, value in reference.items()}
    merged.update({f"loop {name}": value for name, value in loop.items()})
    return largest(merged, count)
