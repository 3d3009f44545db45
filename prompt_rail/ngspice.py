# ------------------------------------------------------------------------------
# ngspice.py    batch runs and readings for command benches
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import time
from pathlib import Path

from prompt_rail.files import read_text


class SpiceError(Exception):
    """A run that failed or a reading that cannot be used."""


class Runner:
    """Writes decks into the bench's own folder and runs them, a few at a
    time."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SpiceError(f"{missing} is not set; run this bench through signoff") from None
        self.runs = 0

    def run_all(self, decks, at_once):
        """Runs (tag, text) decks, at most at_once ngspice processes at a time,
        each with one thread, and returns their outputs in the given order."""
        waiting = list(enumerate(decks))
        running = []
        outputs = [None] * len(decks)
        failed = []
        while waiting or running:
            while waiting and len(running) < at_once:
                index, (tag, text) = waiting.pop(0)
                self.runs += 1
                deck = self.folder / f"{tag}.sp"
                deck.write_text(text)
                # stdout and stderr apart, as in run, so that ngspice's notes
                # can't split a figure's line
                out = open(self.folder / f"{tag}.out", "w+")
                err = open(self.folder / f"{tag}.err", "w+")
                process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                           stdout=out, stderr=err, text=True)
                running.append((index, tag, process, out, err))
            done = next((job for job in running if job[2].poll() is not None), None)
            if done is None:
                time.sleep(0.2)
                continue
            running.remove(done)
            index, tag, process, out, err = done
            out.seek(0)
            err.seek(0)
            outputs[index] = out.read()
            (self.folder / f"{tag}.log").write_text(outputs[index] + err.read())
            out.close()
            err.close()
            (self.folder / f"{tag}.out").unlink()
            (self.folder / f"{tag}.err").unlink()
            if process.returncode != 0:
                failed.append(f"{tag} (exit {process.returncode})")
        if failed:
            raise SpiceError(f"ngspice failed on {', '.join(failed)}")
        return outputs


class Session:
    """One ngspice process kept open on one deck, fed commands through its pipe
    mode, so that a search of several readings parses the corner's models and
    the netlist once. Each exchange ends with an echoed marker; everything
    ngspice printed, its notes after its output, goes to TAG.log in the bench's
    folder."""

    def __init__(self, runner, tag, text):
        self.tag = tag
        self.exchanges = 0
        self.log = []
        deck = runner.folder / f"{tag}.sp"
        deck.write_text(text)
        self.folder = runner.folder
        # stderr goes to a file of its own, as in Runner.run_all, so that
        # ngspice's notes can't split a reading's line
        self.err = open(runner.folder / f"{tag}.err", "w+")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=runner.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=self.err, text=True, bufsize=1)
        self.send(["set noaskquit", "set num_threads=1"])

    def send(self, commands):
        """Runs the commands and returns what ngspice printed for them."""
        self.exchanges += 1
        marker = f"end of exchange {self.exchanges}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self.close()
            raise SpiceError(f"ngspice stopped before exchange {self.exchanges} of {self.tag}") \
                from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.close()
                raise SpiceError(f"ngspice stopped during exchange {self.exchanges} of {self.tag}")
            if line.strip() == marker:
                break
            lines.append(line)
        self.log += lines
        return "".join(lines)

    def close(self):
        """Ends the process once and writes the log; returns its exit code."""
        if self.process.stdout.closed:
            return self.process.returncode
        # stdin is closed here even when ngspice has already stopped, since a
        # pipe left open would be flushed into a dead process when collected
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.process.stdout.close()
        self.process.wait()
        self.err.seek(0)
        (self.folder / f"{self.tag}.log").write_text("".join(self.log) + rest + self.err.read())
        self.err.close()
        (self.folder / f"{self.tag}.err").unlink()
        return self.process.returncode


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
