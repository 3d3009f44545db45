#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py    production trim on the transistors, then the range sweep
# ------------------------------------------------------------------------------
"""Trims the whole regulator at 27 C, 1.8 V and 1 mA with the production
routine, then sweeps VOUT over -20 to 85 C at VIN 1.62, 1.8 and 1.98 V.

Every ngspice run uses the same deck text and the same seed, so each reading
sees the same mismatch sample as the sweep. Figures go to stdout as
'name = value'; everything else goes to stderr."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail.ngspice import (Runner, SpiceError, columns, figures,  # noqa: E402
                                 regulator_deck, set_code)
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
    def deck(self, commands):
        return regulator_deck(self, "trim deck", ROOT, LOAD_A, TRIM_VIN_V, commands)

    def reading(self, code):
        """VOUT at the trim condition for one code."""
        commands = "\n".join([
            "set num_threads=1",
            f"option temp={TRIM_TEMP_C}",
            set_supply(TRIM_VIN_V),
            set_code(code, TRIM_VIN_V),
            "op",
            "let reading = v(vout)",
            'echo "reading = $&reading"',
        ])
        return figures(self.run(f"read_{code:02d}", self.deck(commands)), ["reading"])["reading"]

    def sweep(self, code):
        """VOUT over temperature at each supply, as rows of (vin, temp, vout)."""
        start, stop, step = SWEEP_TEMPS_C
        commands = ["set num_threads=1"]
        for index, vin in enumerate(SWEEP_VIN_V):
            commands += [
                set_supply(vin),
                set_code(code, vin),
                f"dc temp {start} {stop} {step}",
                f"wrdata sweep_{index}.txt v(vout)",
            ]
        self.run("sweep", self.deck("\n".join(commands)))
        expected = int(round((stop - start) / step)) + 1
        rows = []
        for index, vin in enumerate(SWEEP_VIN_V):
            values = columns(self.folder / f"sweep_{index}.txt", 2, rows=expected)
            rows += [(vin, temp, vout) for temp, vout in values]
        return rows


# ------------------------------------------------------------------------------
# Trim, then sweep
# ------------------------------------------------------------------------------
def main():
    bench = Bench()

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
