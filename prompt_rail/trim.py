# ------------------------------------------------------------------------------
# trim.py    production level-trim search
# ------------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, field

FIRST_CODE = 0
LAST_CODE  = 31
TARGET_V   = 1.2


class TrimError(Exception):
    """A reading or code that the trim search cannot use."""


@dataclass
class TrimResult:
    code:         int
    vout_v:       float
    target_v:     float
    out_of_range: bool
    readings:     dict = field(default_factory=dict)

    @property
    def error_v(self):
        return self.vout_v - self.target_v


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) \
            or not FIRST_CODE <= code <= LAST_CODE:
        raise TrimError(f"code {code!r} is outside {FIRST_CODE} to {LAST_CODE}")
    return int(code)


def check_volts(code, value):
    if value is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"reading at code {code} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"reading at code {code} is not finite: {value!r}")
    return float(value)


def nearest_code(readings, target=TARGET_V):
    """Code whose reading is nearest the target; the lower code on a tie."""
    if not readings:
        raise TrimError("no readings")
    checked = {check_code(code): check_volts(code, volts) for code, volts in readings.items()}
    return min(sorted(checked), key=lambda code: abs(checked[code] - target))


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def trim(measure, target=TARGET_V):
    target = check_volts("target", target)
    readings = {}

    def read(code):
        code = check_code(code)
        if code not in readings:
            readings[code] = check_volts(code, measure(code))
        return readings[code]

    # Bisect for the pair of adjacent codes that brackets the target. The ends
    # are read only when the search runs into them.
    low, high = FIRST_CODE, LAST_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if read(middle) < target:
            low = middle
        else:
            high = middle
    read(low)
    read(high)

    # neighbours of the pick
    code = nearest_code(readings, target)
    for neighbour in (code - 1, code + 1):
        if FIRST_CODE <= neighbour <= LAST_CODE:
            read(neighbour)
    code = nearest_code(readings, target)

    # A reversed or stuck trim bus shows as readings that do not rise.
    ordered = [readings[key] for key in sorted(readings)]
    if any(upper <= lower for lower, upper in zip(ordered, ordered[1:])):
        raise TrimError("readings do not rise with code: "
                        + ", ".join(f"{key}: {readings[key]:.6f} V" for key in sorted(readings)))

    out_of_range = (code == FIRST_CODE and readings[code] > target) or \
                   (code == LAST_CODE and readings[code] < target)
    return TrimResult(code=code, vout_v=readings[code], target_v=target,
                      out_of_range=out_of_range, readings=dict(sorted(readings.items())))
