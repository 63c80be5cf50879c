#!/usr/bin/env python3
"""Channel control through the stock OpenROAD flow"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
CONFIG = "../../flow/orfs/config.mk"
RESULTS = "results/sky130hd/nepramp_ctrl/base"
LOGS = "logs/sky130hd/nepramp_ctrl/base"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def fail(message):
    print(f"ctrl_flow: error: {message}", flush=True)
    sys.exit(1)


def run(command, log):
    print(f"ctrl_flow: {' '.join(command)} (log in {WORK / log})", flush=True)
    with open(WORK / log, "w") as out:
        result = subprocess.run(command, cwd=WORK, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (WORK / log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), flush=True)
        fail(f"{command[0]} exited with {result.returncode}")
    return (WORK / log).read_text(errors="replace")


def route_drc_errors():
    metrics = WORK / LOGS / "5_2_route.json"
    if not metrics.exists():
        fail(f"{metrics} is missing")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        fail(f"{metrics} has no {key}")
    return int(values[key])


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not hold the ORFS flow")

    # Start from an empty work folder
    WORK.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        subprocess.run(["rm", "-rf", str(WORK / folder)], check=True)

    # Run the stock flow to the routed and filled block
    make = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}", "NUM_CORES=2"]
    run(make + ["finish"], "make.log")
    for name in ("6_final.odb", "6_final.spef"):
        if not (WORK / RESULTS / name).exists():
            fail(f"{RESULTS}/{name} is missing")

    # Time both corners and check antennas on the routed block
    environment = dict(os.environ,
                       SLOW_LIB=str(KIT_LIB / "sky130_fd_sc_hd__ss_100C_1v60.lib"),
                       FAST_LIB=str(KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib"),
                       RESULTS=RESULTS, NEPRAMP_SDC="../../flow/orfs/nepramp_ctrl.sdc")
    print("ctrl_flow: timing the routed block (log in build/flow/sta.log)", flush=True)
    with open(WORK / "sta.log", "w") as out:
        result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "../../flow/orfs/final_sta.tcl"],
                                cwd=WORK, env=environment, stdout=out, stderr=subprocess.STDOUT)
    log = (WORK / "sta.log").read_text(errors="replace")
    if result.returncode != 0:
        print("\n".join(log.splitlines()[-20:]))
        fail(f"openroad exited with {result.returncode}")
    figures = dict(re.findall(r"^sta_(\w+) = (\S+)$", log, re.M))
    for line in re.findall(r"^corner .*$", log, re.M):
        print(f"ctrl_flow: {line}")
    try:
        setup = float(figures["setup_slack_ns"])
        hold = float(figures["hold_slack_ns"])
        antenna_nets = int(figures["antenna_nets"])
    except (KeyError, ValueError):
        fail("the timing report has no slack or antenna count")

    drc_errors = route_drc_errors()
    print(f"ctrl_flow: {drc_errors} routing DRC errors, {antenna_nets} antenna nets")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {drc_errors + antenna_nets}")


if __name__ == "__main__":
    main()
