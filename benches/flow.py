#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    rail_ctrl through the stock flow, then timed
# ------------------------------------------------------------------------------
"""Runs rail_ctrl through the kit's stock OpenROAD flow on sky130hd, times the
routed design at the slow and fast corners in OpenSTA, and reads the detailed
router's violation count. Figures go to stdout as 'name = value'; everything
else goes to stderr."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
CONFIG   = ROOT / "flow" / "rail_ctrl" / "config.mk"
SDC      = ROOT / "flow" / "rail_ctrl" / "constraint.sdc"
REPORT   = ROOT / "flow" / "rail_ctrl" / "report.tcl"
WORK     = ROOT / "build" / "flow"
CORNERS  = ("slow", "fast")
LIBERTY  = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
STAGE    = "sky130hd/rail_ctrl/base"

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise SystemExit(f"error: {name} is not set")
    kit = Path(env["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in LIBERTY.values():
        if not (kit / name).is_file():
            raise SystemExit(f"error: {kit / name} not found")
    env["PROJECT_ROOT"] = str(ROOT)

    # abc hangs when TMPDIR is long
    env["TMPDIR"] = "/tmp"

    # A make above this one would hand its job server and flags to the flow.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)

    # the timing run's own settings
    report = dict(env)
    report.update({
        "SLOW_LIB_FILES": str(kit / LIBERTY["slow"]),
        "FAST_LIB_FILES": str(kit / LIBERTY["fast"]),
        "SDC_FILE": str(SDC),
        "RESULTS_DIR": str(WORK / "results" / STAGE),
        "REPORTS_DIR": str(WORK / "reports" / STAGE),
    })
    return env, report


def run(command, log, env):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle,
                                stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise SystemExit(f"error: {command[0]} failed (exit {result.returncode}), see {log}")


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def slack(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} was not written")
    values = []
    for line in path.read_text().splitlines():
        match = SLACK.match(line)
        if match:
            values.append(float(match.group(1)))
    if len(values) != 1:
        raise SystemExit(f"error: {path.name} holds {len(values)} slack lines, not 1")
    return values[0]


def unconstrained(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} was not written")
    text = path.read_text().strip()
    if text:
        sys.stderr.write(text + "\n")
        raise SystemExit("error: OpenSTA finds ports without constraints")


def route_violations(path):
    if not path.is_file():
        raise SystemExit(f"error: {path} was not written")
    metrics = json.loads(path.read_text())
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise SystemExit(f"error: {path.name} holds no detailed-route violation count")
    return value


# ------------------------------------------------------------------------------
# Flow, then timing
# ------------------------------------------------------------------------------
def main():
    env, report = environment()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    start = time.monotonic()

    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
         f"WORK_HOME={WORK}", "NUM_CORES=1"], WORK / "flow.log", env)
    for name in ("6_final.odb", "6_final.spef"):
        if not (Path(report["RESULTS_DIR"]) / name).is_file():
            raise SystemExit(f"error: the flow wrote no {name}")

    run(["openroad", "-exit", "-no_init", "-threads", "1", str(REPORT)],
        WORK / "report.log", report)

    reports = Path(report["REPORTS_DIR"])
    unconstrained(reports / "sta_check_setup.rpt")
    setup = {corner: slack(reports / f"sta_{corner}_setup.rpt") for corner in CORNERS}
    hold = {corner: slack(reports / f"sta_{corner}_hold.rpt") for corner in CORNERS}
    violations = route_violations(WORK / "logs" / STAGE / "5_2_route.json")

    for corner in CORNERS:
        sys.stderr.write(f"{corner}: setup slack {setup[corner]:.4f} ns, "
                         f"hold slack {hold[corner]:.4f} ns\n")
    sys.stderr.write(f"flow wall time {time.monotonic() - start:.0f} s\n")

    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
