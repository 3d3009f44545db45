# ------------------------------------------------------------------------------
# ngspice.py    batch runs and readings for command benches
# ------------------------------------------------------------------------------

import math
import os
import subprocess
from pathlib import Path

from prompt_rail.files import read_text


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
    for line in read_text(path, SpiceError).splitlines():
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


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# The corner's models and cells, the two levels above the blocks and the
# benches' fixtures
HEAD = """\
* {title}
.include {header}
.include {netlist}
.include {root}/design/prompt_rail.spice
.include {root}/design/ldo_loop.spice
.include {root}/benches/lib/code16.spice
.include {root}/benches/lib/domain_load.spice
"""

# en and every trim bit driven through 1 kohm, as the benches drive logic inputs
REGULATOR = """\
xdut vin en trim0 trim1 trim2 trim3 trim4 vout 0 prompt_rail
xload vout 0 domain_load
iload vout 0 {load}

vsupply vin      0 {vin}
vpins   hi_drive 0 {vin}
ren     hi_drive en 1k
{trim_pins}

.control
{commands}
.endc

.end
"""


def deck_head(runner, root, title, header=None):
    return HEAD.format(title=title, header=header or runner.header, netlist=runner.netlist,
                       root=root)


def trim_pins():
    return "\n".join(f"vtrim{bit} trim{bit}_drive 0 0\nrtrim{bit} trim{bit}_drive trim{bit} 1k"
                     for bit in range(5))


def set_code(code, vin):
    return "\n".join(f"alter vtrim{bit} dc={vin if (code >> bit) & 1 else 0}"
                     for bit in range(5))


def regulator_deck(runner, title, root, load, vin, commands):
    return deck_head(runner, root, title) + REGULATOR.format(
        load=load, vin=vin, trim_pins=trim_pins(), commands=commands)
