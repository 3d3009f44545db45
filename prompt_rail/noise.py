# ------------------------------------------------------------------------------
# noise.py    largest output-noise contributors from ngspice .noise
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from pathlib import Path

from prompt_rail.files import read_text

TOTAL  = "onoise_total"
LISTED = 8

# onoise_total.TYPE.PATH = VALUE, onoise_total_TYPE.PATH = VALUE or, for a
# top-level element, onoise_total_NAME = VALUE, as `print all` writes them
ENTRY = re.compile(r"^onoise_total[._](?:[a-z]\.)?(\S+)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    """Integrated noise that cannot be read."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_totals(path):
    """Return the output total and a dict of contributions by instance path,
    both in V rms."""
    path = Path(path)
    text = read_text(path, NoiseError)

    total = None
    entries = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(TOTAL):
            continue
        if re.match(rf"^{TOTAL}\s*=", line):
            total = parse_value(line.split("=", 1)[1], path, number)
            continue
        match = ENTRY.match(line)
        if not match:
            raise NoiseError(f"{path}:{number}: unreadable entry '{line}'")
        entries[match.group(1)] = parse_value(match.group(2), path, number)

    if total is None:
        raise NoiseError(f"{path}: no {TOTAL}")
    if not entries:
        raise NoiseError(f"{path}: no contributions")

    # Each device is listed as its own total and again as the sources that
    # make it up (rbody and rbody_thermal, m...nfet and m...nfet.id), so
    # only entries that extend no other entry are kept.
    squares = {}
    for name, value in entries.items():
        if any(name[:index] in entries
               for index, char in enumerate(name) if char in "._"):
            continue
        instance = instance_of(name)
        squares[instance] = squares.get(instance, 0.0) + value * value
    return total, {name: math.sqrt(power) for name, power in squares.items()}


def parse_value(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise NoiseError(f"{path}:{number}: '{text.strip()}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"{path}:{number}: noise {value} is not a finite rms value")
    return value


def instance_of(name):
    """xdut.xloop.xamp.xrg.rbody_thermal -> xdut.xloop.xamp.xrg"""
    parts = name.split(".")
    last = max((index for index, part in enumerate(parts) if part.startswith("x")),
               default=None)
    if last is None:
        return parts[0]
    return ".".join(parts[:last + 1])


def largest(contributions, count=LISTED):
    return sorted(contributions.items(), key=lambda item: (-item[1], item[0]))[:count]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if not arguments:
        print("usage: python3 -m prompt_rail.noise FILE ...", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    for argument in arguments:
        try:
            total, contributions = read_totals(folder / argument)
        except NoiseError as error:
            print(f"noise: {error}", file=sys.stderr)
            return 1
        print(f"{argument}: total {total * 1e6:.1f} uV rms, largest contributors")
        for name, value in largest(contributions):
            print(f"  {name:40s} {value * 1e6:8.1f} uV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
