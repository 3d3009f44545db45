#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py    production trim on the transistors, then the range sweep
# ------------------------------------------------------------------------------
"""Trims the whole regulator at 27 C, 1.8 V and 1 mA with the production
routine, then sweeps VOUT over -20 to 85 C at VIN 1.62, 1.8 and 1.98 V.

One ngspice process reads the deck once and takes every reading and the
sweep. Figures go to stdout as 'name = value'; everything else goes to
stderr."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail.ngspice import (Runner, Session, SpiceError, columns,  # noqa: E402
                                 figures, regulator_deck, set_code)
from prompt_rail.trim import TrimError, trim  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
TARGET_V      = 1.2
TRIM_TEMP_C   = 27.0
TRIM_VIN_V    = 1.8
LOAD_A        = 1e-3
NOMINAL_CODE  = 16
SWEEP_VIN_V   = (1.62, 1.8, 1.98)
SWEEP_TEMPS_C = (-20.0, 85.0, 15.0)      # start, stop, step of .dc temp

def set_supply(vin):
    return f"alter vsupply dc={vin}\nalter vpins dc={vin}"


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
class Bench(Runner):
    """Every reading and the sweep go through one ngspice process, which reads
    the corner's models and the netlist once, so that each reading sees the
    same mismatch sample as the sweep."""

    def __init__(self):
        super().__init__()
        self.session = Session(self, "trim", regulator_deck(
            self, "trim deck", ROOT, LOAD_A, TRIM_VIN_V, ""))

    def reading(self, code):
        """VOUT at the trim condition for one code. The plots of earlier
        readings are destroyed first, so an operating point that fails leaves
        no v(vout) to be read in its place."""
        name = f"reading_{code:02d}"
        output = self.session.send([
            f"option temp={TRIM_TEMP_C}",
            set_supply(TRIM_VIN_V),
            set_code(code, TRIM_VIN_V),
            "destroy all",
            "op",
            f"let {name} = v(vout)",
            f'echo "{name} = $&{name}"',
        ])
        return figures(output, [name])[name]

    def sweep(self, code):
        """VOUT over temperature at each supply, as rows of (vin, temp, vout)."""
        start, stop, step = SWEEP_TEMPS_C
        commands = ["destroy all"]
        for index, vin in enumerate(SWEEP_VIN_V):
            commands += [
                set_supply(vin),
                set_code(code, vin),
                f"dc temp {start} {stop} {step}",
                f"wrdata sweep_{index}.txt v(vout)",
            ]
        self.session.send(commands)
        expected = int(round((stop - start) / step)) + 1
        rows = []
        for index, vin in enumerate(SWEEP_VIN_V):
            values = columns(self.folder / f"sweep_{index}.txt", 2, rows=expected)
            rows += [(vin, temp, vout) for temp, vout in values]
        return rows

    def close(self):
        code = self.session.close()
        if code != 0:
            raise SpiceError(f"ngspice ended the trim session with exit {code}")


# ------------------------------------------------------------------------------
# Trim, then sweep
# ------------------------------------------------------------------------------
def main():
    bench = Bench()
    try:
        run(bench)
    finally:
        bench.session.close()


def run(bench):
    untrimmed = bench.reading(NOMINAL_CODE)
    cache = {NOMINAL_CODE: untrimmed}

    def measure(code):
        if code not in cache:
            cache[code] = bench.reading(code)
        return cache[code]

    try:
        result = trim(measure, target=TARGET_V)
    except TrimError as error:
        raise SystemExit(f"error: trim failed: {error}")

    if result.out_of_range:
        print(f"note: the target lies outside the trim range, code {result.code} is the end",
              file=sys.stderr)

    rows = bench.sweep(result.code)
    bench.close()
    for vin, temp, vout in rows:
        print(f"  vin {vin:.2f} V  temp {temp:6.1f} C  vout {vout:.5f} V", file=sys.stderr)

    trimmed = result.readings[result.code]
    vouts = [vout for _, _, vout in rows]
    print(f"code = {result.code}")
    print(f"readings = {len(result.readings)}")
    print(f"out_of_range = {int(result.out_of_range)}")
    print(f"untrimmed_err_pct = {100 * (untrimmed - TARGET_V) / TARGET_V:.4f}")
    print(f"trimmed_err_pct = {100 * (trimmed - TARGET_V) / TARGET_V:.4f}")
    print(f"vout_min_v = {min(vouts):.6f}")
    print(f"vout_max_v = {max(vouts):.6f}")


if __name__ == "__main__":
    try:
        main()
    except SpiceError as error:
        raise SystemExit(f"error: {error}")
