# ------------------------------------------------------------------------------
# ngspice.py    batch runs and readings for command benches
# ------------------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path


class SpiceError(Exception):
    """A run that failed or a reading that cannot be used."""


class Runner:
    """Writes decks into the bench's own folder and runs them one at a time."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SpiceError(f"{missing} is not set; run this bench through signoff") from None
        self.runs = 0

    def run(self, tag, text):
        self.runs += 1
        deck = self.folder / f"{tag}.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                capture_output=True, text=True)
        (self.folder / f"{tag}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SpiceError(f"ngspice failed on {tag} (exit {result.returncode})")
        return result.stdout


def figures(text, names):
    """name = value lines of a run's output; every name must be there."""
    found = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                value = float(parts[1])
            except ValueError:
                raise SpiceError(f"unreadable figure line '{line}'") from None
            if not math.isfinite(value):
                raise SpiceError(f"figure line '{line}' is not finite")
            found[parts[0].strip()] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def columns(path, count, rows=None):
    """Numbers of a wrdata file, as a list of rows of count values."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name} was not written")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields[:count]]
        except ValueError:
            raise SpiceError(f"unreadable line in {path.name}: '{line}'") from None
        if len(row) != count or not all(math.isfinite(value) for value in row):
            raise SpiceError(f"line in {path.name} does not hold {count} finite values: '{line}'")
        values.append(row)
    if rows is not None and len(values) != rows:
        raise SpiceError(f"{path.name} holds {len(values)} points, not {rows}")
    if not values:
        raise SpiceError(f"{path.name} is empty")
    return values
