#!/usr/bin/env python3
"""Calibration controller through the stock OpenROAD flow, timed after routing at both libraries."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"


def fail(message):
    sys.exit(f"flow: {message}")


def orfs_command(flow_home, *targets):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def orfs_variables(flow_home, environment, names):
    result = subprocess.run(orfs_command(flow_home, "-s", *(f"print-{name}" for name in names)),
                            env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"could not read the flow's variables\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        values[name.strip()] = value.split()
    for name in names:
        if not values.get(name):
            fail(f"the flow has no {name}")
    return values


def run_logged(command, log, environment):
    with open(log, "w") as handle:
        code = subprocess.run(command, env=environment, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    if code != 0:
        tail = "".join(open(log).readlines()[-30:])
        fail(f"{command[0]} exited with {code}, see {log}\n{tail}")


def read_figures(log, names):
    text = open(log).read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"{log} has {len(found)} values of {name}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            fail(f"{log} gives {name} as {found[0]!r}")
    return figures


def route_violations(log_dir):
    metrics_file = Path(log_dir) / "5_2_route.json"
    if not metrics_file.is_file():
        fail(f"no routing metrics in {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            fail(f"{metrics_file} gives {key} as {value!r}")
        total += value
    return total


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        fail("FLOW_HOME is not set")

    # The outer make's flags and jobserver stay out of the flow's own make
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    variables = orfs_variables(flow_home, environment,
                               ["RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(variables["RESULTS_DIR"][0])

    # RTL to routed layout
    run_logged(orfs_command(flow_home, "finish"), WORK / "orfs.log", environment)
    violations = route_violations(variables["LOG_DIR"][0])

    # Each library alone, on the routed database and the flow's extraction
    slacks = {}
    derates = []
    for corner in ("slow", "fast"):
        libraries = variables[f"{corner.upper()}_LIB_FILES"]
        if len(libraries) != 1:
            fail(f"expected one {corner} library, got {libraries}")
        for required in (results / "6_final.odb", results / "6_final.spef"):
            if not required.is_file():
                fail(f"the flow wrote no {required}")
        log = WORK / f"timing_{corner}.log"
        run_logged(["openroad", "-no_splash", "-exit", "-threads", "1", str(TIMING)], log,
                   {**environment,
                    "LIBERTY": libraries[0],
                    "ODB": str(results / "6_final.odb"),
                    "SPEF": str(results / "6_final.spef"),
                    "SDC": str(SDC)})
        figures = read_figures(log, ["setup_slack", "hold_slack",
                                     "derate_late_pct", "derate_early_pct"])
        slacks[f"setup_slack_{corner}_ns"] = figures["setup_slack"]
        slacks[f"hold_slack_{corner}_ns"] = figures["hold_slack"]
        derates += [figures["derate_late_pct"], figures["derate_early_pct"]]

    print(f"route_violations = {violations}")
    print(f"derate_pct = {min(derates):.2f}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {slacks[name]:.4f}")


if __name__ == "__main__":
    main()
