# ------------------------------------------------------------------------------
# stability.py    phase margin from double-injection loop data
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from prompt_rail.files import read_text

# ------------------------------------------------------------------------------
# Loop file format
# ------------------------------------------------------------------------------

# wrdata with wr_singlescale and wr_vecnames writes the real scale once, then
# the real and imaginary part of every complex vector under its name repeated.
HEADER            = ("frequency", "vd", "vd", "vl", "vl", "iv", "iv")
SWEEP_START_HZ    = 10.0
SWEEP_STOP_HZ     = 1e9
POINTS_PER_DECADE = 20
RELATIVE_SLACK    = 1e-6

NAME = re.compile(r"[A-Za-z0-9_]+")


class LoopError(Exception):
    """Loop data that cannot give a phase margin."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_loop(path):
    path = Path(path)
    text = read_text(path, LoopError)

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise LoopError(f"{path}: empty file")

    number, line = lines[0]
    header = tuple(line.split())
    if header != HEADER:
        raise LoopError(f"{path}:{number}: header '{' '.join(header)}' "
                        f"is not '{' '.join(HEADER)}'")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(HEADER):
            raise LoopError(f"{path}:{number}: {len(fields)} columns, "
                            f"expected {len(HEADER)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}:{number}: value not finite in '{line.strip()}'")
        rows.append((number, values))
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequency points")

    numbers = [number for number, _ in rows]
    data = np.array([values for _, values in rows])
    freq = data[:, 0]

    # sweep
    if freq[0] <= 0:
        raise LoopError(f"{path}:{numbers[0]}: frequency {freq[0]:g} Hz is not positive")
    steps = np.diff(freq)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise LoopError(f"{path}:{numbers[index]}: frequency does not increase")
    if freq[0] > SWEEP_START_HZ * (1 + RELATIVE_SLACK) or \
       freq[-1] < SWEEP_STOP_HZ * (1 - RELATIVE_SLACK):
        raise LoopError(f"{path}: sweep {freq[0]:g} to {freq[-1]:g} Hz does not "
                        f"cover {SWEEP_START_HZ:g} to {SWEEP_STOP_HZ:g} Hz")
    widest = float(np.max(np.diff(np.log10(freq))))
    if widest > (1 + RELATIVE_SLACK) / POINTS_PER_DECADE:
        raise LoopError(f"{path}: a step of {widest:.3g} decade is coarser than "
                        f"{POINTS_PER_DECADE} points a decade")

    vd = data[:, 1] + 1j * data[:, 2]
    vl = data[:, 3] + 1j * data[:, 4]
    iv = data[:, 5] + 1j * data[:, 6]
    return freq, vd, vl, iv


# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

def loop_gain(vd, vl, iv):
    vd = np.asarray(vd, dtype=complex)
    vl = np.asarray(vl, dtype=complex)
    iv = np.asarray(iv, dtype=complex)

    # ngspice counts i(Vinj) from L through the source into D. With the unit
    # current injected into D, the load takes -iv and the driver 1 + iv, so
    # the current return ratio carries a minus sign.
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -vd / vl
        ti = -(1 + iv) / iv
        gain = (tv * ti - 1) / (tv + ti + 2)
    if not np.all(np.isfinite(gain)):
        raise LoopError("loop gain is not finite (vl or iv is zero, or Tv + Ti = -2)")
    return gain


def phase_margin(freq, gain):
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != gain.shape or len(freq) < 2:
        raise LoopError("frequency and loop gain must be equal 1-D arrays of two points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise LoopError("frequencies must be positive and increasing")
    if np.any(gain == 0):
        raise LoopError("loop gain is zero at some frequency")

    # A negative-feedback loop is positive real at low frequency, and the
    # phase is unwrapped from there.
    if gain[0].real <= 0:
        raise LoopError(f"loop gain at {freq[0]:g} Hz is {gain[0]:.4g}, not positive: "
                        f"the feedback is not negative there, or the break is reversed")

    level = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = level >= 0
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        side = "above" if above[0] else "below"
        raise LoopError(f"no unity-gain crossover: the loop gain stays {side} 1 "
                        f"from {freq[0]:g} to {freq[-1]:g} Hz")

    # lowest margin over crossings
    logf = np.log10(freq)
    worst = None
    for index in crossings:
        weight = level[index] / (level[index] - level[index + 1])
        crossover = 10 ** (logf[index] + weight * (logf[index + 1] - logf[index]))
        margin = 180 + phase[index] + weight * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[0]:
            worst = (float(margin), float(crossover))
    return worst


def loop_curve(path):
    """Frequency, loop gain in dB and phase in degrees from a .loop file,
    with the phase unwrapped from 0 at the low end of the sweep."""
    freq, vd, vl, iv = read_loop(path)
    gain = loop_gain(vd, vl, iv)
    if gain[0].real <= 0:
        raise LoopError(f"{path}: loop gain at {freq[0]:g} Hz is {gain[0]:.4g}, not positive")
    return freq, 20 * np.log10(np.abs(gain)), np.degrees(np.unwrap(np.angle(gain)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_case(argument):
    case, _, figure = argument.partition("=")
    if not NAME.fullmatch(case) or ("=" in argument and not NAME.fullmatch(figure)):
        raise LoopError(f"'{argument}' is not CASE or CASE=FIGURE")
    return case, figure or f"pm_{case}_deg"


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not arguments:
        print("usage: python3 -m prompt_rail.stability CASE[=FIGURE] ...", file=sys.stderr)
        return 2

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stability: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    failed = False
    for argument in arguments:
        try:
            case, figure = parse_case(argument)
            freq, vd, vl, iv = read_loop(Path(folder) / f"{case}.loop")
            margin, crossover = phase_margin(freq, loop_gain(vd, vl, iv))
        except LoopError as error:
            print(f"stability: {argument}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {margin:.3f}")
        print(f"fc_{case}_hz = {crossover:.6e}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
