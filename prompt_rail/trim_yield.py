# ------------------------------------------------------------------------------
# trim_yield.py    trim yield of the model over mismatch draws
# ------------------------------------------------------------------------------
"""Each parameter file gets its own draws from the same seed, so the corners
see the same normal deviates scaled by their own covariance. Figures go to
stdout as 'name = value', named model_ and suffixed by the file's label when
there are several files. The table goes to stderr."""

import argparse
import dataclasses
import sys
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from typing import Optional

import numpy as np

from prompt_rail import model
from prompt_rail.trim import FIRST_CODE, LAST_CODE, TrimError, trim

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
TARGET_V      = 1.2
LOW_V         = 1.176
HIGH_V        = 1.224
TRIM_TEMP_C   = 27.0
TRIM_VIN_V    = 1.8
NOMINAL_CODE  = 16
SWEEP_TEMPS_C = tuple(float(temp) for temp in range(-20, 86, 5))
SWEEP_VIN_V   = (1.62, 1.8, 1.98)
DRAWS         = 2000
SEED          = 1


class YieldError(Exception):
    """A parameter file or a draw set that the sweep cannot use."""


# ------------------------------------------------------------------------------
# Parameters and draws
# ------------------------------------------------------------------------------

def load(path):
    try:
        params = model.Parameters.load(path)
    except model.ModelError as error:
        raise YieldError(str(error)) from None
    except (OSError, UnicodeDecodeError) as reason:
        raise YieldError(f"{path}: cannot be read ({reason})") from None
    check_span(params, path)
    check_covariance(params.mismatch.covariance, path)
    return params


def check_span(params, path):
    """The tables hold their edge values outside their grid, so a file that
    stops short of the sweep would pass silently. A one-row table (the
    divider gain) is meant to hold over supply."""
    for name in ("gain", "m12", "m13", "vos_a1", "vos_ea"):
        table = getattr(params, name)
        if table.temps[0] > SWEEP_TEMPS_C[0] or table.temps[-1] < SWEEP_TEMPS_C[-1]:
            raise YieldError(f"{path}: table {name} spans {table.temps[0]} to "
                             f"{table.temps[-1]} C, short of the sweep")
        if len(table.vins) > 1 and (table.vins[0] > SWEEP_VIN_V[0]
                                    or table.vins[-1] < SWEEP_VIN_V[-1]):
            raise YieldError(f"{path}: table {name} spans VIN {table.vins[0]} to "
                             f"{table.vins[-1]} V, short of the sweep")


def check_covariance(covariance, path):
    covariance = np.asarray(covariance, dtype=float)
    if not np.allclose(covariance, covariance.T, rtol=1e-9, atol=0):
        raise YieldError(f"{path}: mismatch covariance is not symmetric")
    scale = max(float(np.max(np.abs(covariance))), 1e-300)
    if np.min(np.linalg.eigvalsh(covariance)) < -1e-9 * scale:
        raise YieldError(f"{path}: mismatch covariance is not positive semi-definite")


def draw_samples(params, count, seed):
    if count < 1:
        raise YieldError(f"draw count must be 1 or more, not {count}")
    generator = np.random.default_rng(seed)
    covariance = np.asarray(params.mismatch.covariance, dtype=float)
    samples = generator.multivariate_normal(np.zeros(len(covariance)), covariance,
                                            size=count, method="eigh")
    return [model.Draw(**dict(zip(params.mismatch.names, map(float, row)))) for row in samples]


class HeldTable:
    """A table read through a memo of its (vin, temp) points."""

    def __init__(self, table):
        self.table = table
        self.values = {}

    def __call__(self, vin, temp_c):
        key = (float(vin), float(temp_c))
        if key not in self.values:
            self.values[key] = self.table(vin, temp_c)
        return self.values[key]


def held(params):
    """Every draw reads the tables at the same 67 conditions and adds its own
    offsets on top, so the tables are memoized for the sweep, which then runs
    about 1.5 times as fast."""
    return dataclasses.replace(params, **{name: HeldTable(getattr(params, name))
                                          for name in ("gain", "m12", "m13", "vos_a1", "vos_ea")})


# ------------------------------------------------------------------------------
# One part
# ------------------------------------------------------------------------------

@dataclass
class Part:
    index:        int
    draw:         model.Draw
    untrimmed_v:  float
    code:         Optional[int] = None
    out_of_range: bool = False
    failure:      Optional[str] = None
    vout:         Optional[np.ndarray] = None      # VIN rows, temperature columns

    @property
    def unreachable(self):
        return self.out_of_range or self.failure is not None

    @property
    def inside(self):
        return self.vout is not None and bool(np.all((self.vout >= LOW_V) & (self.vout <= HIGH_V)))


def trim_part(params, draw, index=0):
    try:
        readings = model.vout_codes(params, TRIM_TEMP_C, TRIM_VIN_V, draw)
    except model.ModelError as error:
        return Part(index, draw, float("nan"), failure=f"model: {error}")
    part = Part(index, draw, float(readings[NOMINAL_CODE]))

    try:
        result = trim(lambda code: float(readings[code]), target=TARGET_V)
    except TrimError as error:
        part.failure = f"trim: {error}"
        return part
    part.code, part.out_of_range = result.code, result.out_of_range

    # over temperature and supply at the trimmed code
    try:
        part.vout = np.array([[model.vout(params, result.code, temp, vin, draw)
                               for temp in SWEEP_TEMPS_C] for vin in SWEEP_VIN_V])
    except model.ModelError as error:
        part.failure = f"sweep: {error}"
    return part


def trim_parts(params, draws, first_index):
    return [trim_part(params, draw, first_index + offset) for offset, draw in enumerate(draws)]


def sweep(params, draws, jobs=1):
    params = held(params)
    if jobs <= 1:
        return trim_parts(params, draws, 0)
    size = max(1, -(-len(draws) // (4 * jobs)))
    starts = range(0, len(draws), size)
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        chunks = pool.map(trim_parts, [params] * len(starts),
                          [draws[start:start + size] for start in starts], starts)
        return [part for chunk in chunks for part in chunk]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def worst_error(errors):
    """Index of the largest |error|; the first on a tie."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise YieldError("no finite errors to pick a worst from")
    return int(np.argmax(np.abs(errors)))


def percent(volts):
    return 100 * (np.asarray(volts, dtype=float) / TARGET_V - 1)


def summarize(parts):
    if not parts:
        raise YieldError("no parts to summarize")
    figures = {"draws": len(parts)}

    # yield after trim
    inside = sum(part.inside for part in parts)
    figures["yield_pct"] = 100 * inside / len(parts)
    figures["yield_parts"] = inside

    # untrimmed spread at code 16
    untrimmed = percent([part.untrimmed_v for part in parts])
    untrimmed = untrimmed[np.isfinite(untrimmed)]
    if untrimmed.size:
        figures["untrimmed_mean_pct"] = float(np.mean(untrimmed))
        figures["untrimmed_sigma_pct"] = float(np.std(untrimmed, ddof=1)) if untrimmed.size > 1 else 0.0
        figures["untrimmed_min_pct"] = float(np.min(untrimmed))
        figures["untrimmed_max_pct"] = float(np.max(untrimmed))

    # codes
    codes = Counter(part.code for part in parts if part.code is not None)
    if codes:
        figures["code_min"] = min(codes)
        figures["code_min_parts"] = codes[min(codes)]
        figures["code_max"] = max(codes)
        figures["code_max_parts"] = codes[max(codes)]

    # parts the trim cannot reach
    figures["unreachable_parts"] = sum(part.unreachable for part in parts)
    figures["above_reach_parts"] = sum(part.out_of_range and part.code == FIRST_CODE
                                       for part in parts)
    figures["below_reach_parts"] = sum(part.out_of_range and part.code == LAST_CODE
                                       for part in parts)
    figures["trim_error_parts"] = sum(part.failure is not None for part in parts)

    # worst trimmed error over temperature and supply
    swept = [part for part in parts if part.vout is not None]
    if swept:
        worsts = []
        for part in swept:
            flat = worst_error(part.vout - TARGET_V)
            worsts.append((part, *np.unravel_index(flat, part.vout.shape)))
        part, row, column = worsts[worst_error([entry[0].vout[entry[1], entry[2]] - TARGET_V
                                                for entry in worsts])]
        figures["worst_err_pct"] = float(percent(part.vout[row, column]))
        figures["worst_draw"] = part.index
        figures["worst_temp_c"] = SWEEP_TEMPS_C[column]
        figures["worst_vin_v"] = SWEEP_VIN_V[row]
        figures["worst_code"] = part.code
        figures["vout_min_v"] = float(min(np.min(part.vout) for part in swept))
        figures["vout_max_v"] = float(max(np.max(part.vout) for part in swept))
    return figures


def reach(params):
    """Trim reach of the nominal part at the trim condition, about code 16."""
    readings = model.vout_codes(params, TRIM_TEMP_C, TRIM_VIN_V)
    return {"reach_low_pct": 100 * (readings[FIRST_CODE] / readings[NOMINAL_CODE] - 1),
            "reach_high_pct": 100 * (readings[LAST_CODE] / readings[NOMINAL_CODE] - 1)}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def name(figure, label):
    return f"model_{figure}_{label}" if label else f"model_{figure}"


def print_figures(figures, label, stream=None):
    stream = stream or sys.stdout
    for figure, value in figures.items():
        text = f"{value:.6g}" if isinstance(value, float) else str(value)
        print(f"{name(figure, label)} = {text}", file=stream)


def print_table(results, stream=None):
    stream = stream or sys.stderr
    print(f"{'corner':<8} {'draws':>6} {'yield %':>8} {'untrimmed % mean':>17} {'sigma':>6} "
          f"{'min':>7} {'max':>7} {'codes':>7} {'unreach':>8} {'worst %':>8}", file=stream)
    for label, figures, _ in results:
        print(f"{label or '-':<8} {figures['draws']:>6} {figures['yield_pct']:>8.2f} "
              f"{figures.get('untrimmed_mean_pct', float('nan')):>17.3f} "
              f"{figures.get('untrimmed_sigma_pct', float('nan')):>6.3f} "
              f"{figures.get('untrimmed_min_pct', float('nan')):>7.3f} "
              f"{figures.get('untrimmed_max_pct', float('nan')):>7.3f} "
              f"{figures.get('code_min', '-'):>3}-{figures.get('code_max', '-'):<3} "
              f"{figures['unreachable_parts']:>8} "
              f"{figures.get('worst_err_pct', float('nan')):>8.3f}", file=stream)

    for label, _, parts in results:
        codes = Counter(part.code for part in parts if part.code is not None)
        print(f"\ncodes used, {label or 'parts'}: "
              + "  ".join(f"{code}:{codes[code]}" for code in sorted(codes)), file=stream)
        for part in parts:
            if part.unreachable:
                reason = part.failure or f"out of range at code {part.code}"
                draw = part.draw
                print(f"  unreachable draw {part.index}: untrimmed "
                      f"{float(percent(part.untrimmed_v)):+.3f} %, vos_a1 {1e3 * draw.vos_a1:+.3f} mV, "
                      f"m12 {100 * draw.m12:+.3f} %, m13 {100 * draw.m13:+.3f} %, "
                      f"vos_ea {1e3 * draw.vos_ea:+.3f} mV, {reason}", file=stream)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_inputs(arguments):
    inputs = []
    for argument in arguments:
        label, separator, path = argument.partition("=")
        if not separator:
            label, path = "", argument
        elif not label.isidentifier():
            raise YieldError(f"label {label!r} of {path} is not a plain name")
        inputs.append((label, path))
    if len(inputs) > 1:
        inputs = [(label or f"file{index + 1}", path) for index, (label, path) in enumerate(inputs)]
    labels = [label for label, _ in inputs]
    if len(set(labels)) != len(labels):
        raise YieldError("every parameter file needs its own label")
    return inputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prompt_rail.trim_yield",
                                     description="Trim yield of the model over mismatch draws.")
    parser.add_argument("params", nargs="+", metavar="[LABEL=]PARAMS.json",
                        help="fitted parameters of one corner, from the model bench")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--jobs", type=int, default=1, help="worker processes")
    options = parser.parse_args(argv)

    try:
        inputs = parse_inputs(options.params)
        loaded = [(label, load(path)) for label, path in inputs]
        results = []
        for label, params in loaded:
            parts = sweep(params, draw_samples(params, options.draws, options.seed), options.jobs)
            figures = {**summarize(parts), **reach(params)}
            print_figures(figures, label)
            results.append((label, figures, parts))
    except (YieldError, model.ModelError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print_table(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
