#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    decode and reset benches of rail_ctrl in Icarus
# ------------------------------------------------------------------------------
"""Runs the decode bench and the reset test on the RTL and on the Yosys gate
netlist with the kit's functional cell models. Figures go to stdout as
'name = value'; everything else goes to stderr."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
RTL      = ROOT / "rtl" / "rail_ctrl.sv"
GATES    = ROOT / "build" / "rail_ctrl" / "rail_ctrl.v"
BENCHES  = ROOT / "benches" / "rail_ctrl"
VECTORS  = 128
SAMPLES  = 1047

# The cell models need FUNCTIONAL for the plain logic view, and UNIT_DELAY is
# expanded in the sequential cells of the same file, so it must be defined.
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

LINE = re.compile(r"^(decode|reset): (\w+) = (-?\d+)$")


def cell_models():
    try:
        pdk = Path(os.environ["PDK_ROOT"])
    except KeyError:
        raise SystemExit("error: PDK_ROOT is not set")
    folder = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def views():
    return {
        "rtl": ([], [RTL]),
        "gates": (CELL_DEFINES, cell_models() + [GATES]),
    }


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
def run(bench, view, defines, sources, work):
    for path in sources + [BENCHES / f"{bench}_tb.sv"]:
        if not path.is_file():
            raise SystemExit(f"error: {path} not found (run make netlist first)")

    image = work / f"{bench}_{view}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines,
                       "-s", f"{bench}_tb", "-o", str(image),
                       *map(str, sources), str(BENCHES / f"{bench}_tb.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"error: iverilog failed on {bench}/{view} (exit {result.returncode})")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"error: vvp failed on {bench}/{view} (exit {result.returncode})")
    return parse(result.stdout, bench, view)


def parse(text, bench, view):
    found = {}
    finished = False
    for line in text.splitlines():
        sys.stderr.write(f"{bench}/{view}: {line}\n")
        match = LINE.match(line)
        if match and match.group(1) == bench:
            if match.group(2) in found:
                raise SystemExit(f"error: {bench}/{view} printed {match.group(2)} twice")
            found[match.group(2)] = int(match.group(3))
        elif "$finish called" in line:
            finished = True
        elif not line.startswith(("mismatch: ", "unknown: ", "VCD info")):
            raise SystemExit(f"error: unparsed line from {bench}/{view}: '{line}'")
    if not finished:
        raise SystemExit(f"error: {bench}/{view} did not reach $finish")
    return found


def require(found, names, bench, view):
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"error: {bench}/{view} printed no {', '.join(missing)}")


# ------------------------------------------------------------------------------
# Both benches on both views
# ------------------------------------------------------------------------------
def main():
    failures = 0
    unknowns = 0
    with tempfile.TemporaryDirectory(prefix="logic_", dir=os.environ.get("SIGNOFF_DIR")) as folder:
        work = Path(folder)
        for view, (defines, sources) in views().items():
            decode = run("decode", view, defines, sources, work)
            require(decode, ["vectors", "failures"], "decode", view)
            if decode["vectors"] != VECTORS:
                raise SystemExit(f"error: decode/{view} ran {decode['vectors']} vectors, not {VECTORS}")
            failures += decode["failures"]

            reset = run("reset", view, defines, sources, work)
            require(reset, ["samples", "unknown_outputs"], "reset", view)
            if reset["samples"] != SAMPLES:
                raise SystemExit(f"error: reset/{view} took {reset['samples']} samples, not {SAMPLES}")
            unknowns += reset["unknown_outputs"]

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
