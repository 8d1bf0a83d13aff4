#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the encoder and prints its timing, violation and power figures."""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "encoder.mk"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "nelta_encoder" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "nelta_encoder" / "base"
LOGS = WORK / "logs" / "sky130hd" / "nelta_encoder" / "base"
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
SLOW_LIB = LIBERTY / "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = LIBERTY / "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = LIBERTY / "sky130_fd_sc_hd__tt_025C_1v80.lib"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), log {log}:\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def figure(text, name, source):
    found = re.findall(rf"^{name} = {NUMBER}$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source} printed {name} {len(found)} times")
    return float(found[0])


def flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    start = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "NUM_CORES=1", "finish"],
        WORK / "make.log")
    print(f"flow wall time: {time.monotonic() - start:.0f} s")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")


def timing_and_power():
    environment = dict(os.environ, ENCODER_RESULTS=str(RESULTS), ENCODER_SDC=str(ROOT / "flow" / "encoder.sdc"),
                       SLOW_LIB_FILES=str(SLOW_LIB), FAST_LIB_FILES=str(FAST_LIB), TYPICAL_LIB_FILE=str(TYPICAL_LIB))
    openroad = ["openroad", "-no_init", "-exit", "-threads", "1"]
    timing = run(openroad + [str(ROOT / "flow" / "encoder_timing.tcl")], WORK / "timing.log", environment)
    power = run(openroad + [str(ROOT / "flow" / "encoder_power.tcl")], WORK / "power.log", environment)
    if re.search(r"^\[ERROR", timing + power, re.MULTILINE):
        raise FlowError("openroad reported an error, see build/flow/timing.log and power.log")
    return (figure(timing, "setup_slack_ns", "the timing run"), figure(timing, "hold_slack_ns", "the timing run"),
            figure(power, "power_mw", "the power run"))


def violations():
    # ROUTING DRC
    # The metrics and the DRC report of the router must agree.
    metrics_path = LOGS / "5_2_route.json"
    drc_path = REPORTS / "5_route_drc.rpt"
    antenna_log = LOGS / "5_2_route.log"
    for path in (metrics_path, drc_path, antenna_log):
        if not path.is_file():
            raise FlowError(f"no {path}")
    metrics = json.loads(metrics_path.read_text())
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
            "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise FlowError(f"{metrics_path.name} lacks {', '.join(missing)}")
    drc = int(metrics["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"^\s*violation type:", drc_path.read_text(), re.MULTILINE))
    if listed != drc:
        raise FlowError(f"{drc_path.name} lists {listed} violations, the metrics {drc}")

    # ANTENNAS
    # The last check_antennas of the route step counts what is left after diode repair.
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", antenna_log.read_text())
    if not nets:
        raise FlowError(f"{antenna_log.name} holds no antenna check")
    antenna = int(nets[-1])
    if antenna != int(metrics["detailedroute__antenna__violating__nets"]):
        raise FlowError("the antenna count of the route log and of its metrics differ")
    print(f"routing DRC {drc}, antenna nets {antenna}")
    return drc + antenna


def main():
    try:
        flow()
        setup, hold, power = timing_and_power()
        count = violations()
    except (FlowError, OSError, ValueError) as error:
        print(f"encoder flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {count}")
    print(f"power_mw = {power:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
