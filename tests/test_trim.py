# ------------------------------------------------------------------------------
# test_trim.py    level-trim search on known ladders
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from prompt_rail.trim import TrimError, check_code, nearest_code, trim

STEP = 0.003


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def ladder(error, nominal=1.2):
    """VOUT against code for an untrimmed error (a fraction) at code 16."""
    return lambda code: nominal * (1 + error) * (1 + STEP * (code - 16))


class Meter:
    def __init__(self, function):
        self.function = function
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.function(code)


def table(values):
    return lambda code: values[code]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error, best", [(-0.012, 20), (0.025, 8), (0.0, 16)])
def test_known_best_code(error, best):
    measure = ladder(error)
    result = trim(measure)
    assert result.code == best
    assert result.vout_v == measure(best)
    assert result.readings[best] == measure(best)
    assert not result.out_of_range
    assert abs(result.error_v) < 0.5 * STEP * 1.2


def test_matches_exhaustive_search():
    for error in np.linspace(-0.043, 0.045, 89):
        measure = ladder(error)
        volts = [measure(code) for code in range(32)]
        assert trim(measure).code == int(np.argmin(np.abs(np.array(volts) - 1.2)))


def test_target_keyword():
    measure = ladder(0.0)
    assert trim(measure, target=1.2 * (1 + 5 * STEP)).code == 21


# ------------------------------------------------------------------------------
# Nearer of two candidates, both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("below, above, best", [(0.0010, 0.0026, 12), (0.0026, 0.0010, 13)])
def test_nearer_candidate_wins(below, above, best):
    # codes 12 and 13 bracket the target, the rest follow the step
    values = {code: 1.2 - below + 0.0036 * (code - 12) for code in range(13)}
    values.update({code: 1.2 + above + 0.0036 * (code - 13) for code in range(13, 32)})
    result = trim(table(values))
    assert result.code == best
    assert {12, 13} <= set(result.readings)


def test_nearest_code_order_independent():
    forward = {7: 1.1990, 8: 1.2025}
    backward = {8: 1.2025, 7: 1.1990}
    assert nearest_code(forward) == 7
    assert nearest_code(backward) == 7
    assert nearest_code({7: 1.1975, 8: 1.2010}) == 8
    assert nearest_code({8: 1.2010, 7: 1.1975}) == 8


def test_tie_takes_lower_code():
    # exactly representable, so the two distances are equal
    assert nearest_code({7: 1.0, 8: 1.5}, target=1.25) == 7
    assert nearest_code({8: 1.5, 7: 1.0}, target=1.25) == 7


# ------------------------------------------------------------------------------
# Ends of the range
# ------------------------------------------------------------------------------

def test_target_above_range_flags_top_code():
    result = trim(ladder(-0.08))
    assert result.code == 31
    assert result.out_of_range
    assert result.vout_v < 1.2


def test_target_below_range_flags_bottom_code():
    result = trim(ladder(0.08))
    assert result.code == 0
    assert result.out_of_range
    assert result.vout_v > 1.2


def test_end_code_inside_range_is_not_flagged():
    # code 31 nearest, but the target still lies below its reading
    measure = ladder(0.0)
    result = trim(measure, target=measure(31) - 0.0005)
    assert result.code == 31
    assert not result.out_of_range


# ------------------------------------------------------------------------------
# Reading count
# ------------------------------------------------------------------------------

def test_fewer_than_ten_readings():
    worst = 0
    for error in np.linspace(-0.10, 0.10, 201):
        meter = Meter(ladder(error))
        result = trim(meter)
        assert len(meter.calls) == len(set(meter.calls)), "a code was read twice"
        assert len(meter.calls) == len(result.readings)
        worst = max(worst, len(meter.calls))
    assert worst < 10


# ------------------------------------------------------------------------------
# Readings and codes that must fail
# ------------------------------------------------------------------------------

def test_missing_reading_fails():
    measure = ladder(0.0)
    with pytest.raises(TrimError, match="no reading at code 15"):
        trim(lambda code: None if code == 15 else measure(code))


def test_string_reading_fails():
    measure = ladder(0.0)
    with pytest.raises(TrimError, match="not a number"):
        trim(lambda code: "1.2" if code == 15 else measure(code))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_reading_fails(value):
    measure = ladder(0.0)
    with pytest.raises(TrimError, match="not finite"):
        trim(lambda code: value if code == 15 else measure(code))


@pytest.mark.parametrize("code", [-1, 32, 3.0, True, "5"])
def test_code_outside_range_fails(code):
    with pytest.raises(TrimError, match="outside 0 to 31"):
        check_code(code)
    with pytest.raises(TrimError, match="outside 0 to 31"):
        nearest_code({code: 1.2})


def test_reversed_ladder_fails():
    measure = ladder(0.0)
    with pytest.raises(TrimError, match="do not rise"):
        trim(lambda code: measure(31 - code))
