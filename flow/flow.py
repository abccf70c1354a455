#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py  baritone_ctrl through ORFS, then OpenSTA per corner
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT = FLOW_DIR.parent
KIT_LIB_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": KIT_LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NAME = "baritone_ctrl"
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    pass


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError("%s exited with %d, see %s" % (command[0], result.returncode, log))


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError("missing or empty: %s" % path)
    return path


def figure(text, name, source):
    found = re.findall(r"^%s = (\S+)$" % re.escape(name), text, re.M)
    if len(found) != 1:
        raise FlowError("no single %s in %s" % (name, source))
    value = float(found[0])
    if abs(value) > 1e20:
        raise FlowError("%s is unbounded in %s, so no path was timed" % (name, source))
    return value


# ----------------------------------------------------------------------------
# Detailed routing result
# ----------------------------------------------------------------------------

# The router logs its violation count after every iteration, and the last
# count is the one left after the final iteration. The DRC report must agree.
def route_violations(work):
    log = require(work / "logs" / PLATFORM / NAME / "base" / "5_2_route.log")
    report = work / "reports" / PLATFORM / NAME / "base" / "5_route_drc.rpt"
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError("no violation count in %s" % log)
    count = int(counts[-1])
    if not report.is_file():
        raise FlowError("missing: %s" % report)
    listed = len(re.findall(r"^\s*violation type", report.read_text(), re.M | re.I))
    if listed != count:
        raise FlowError("%s lists %d violations, the router log %d" % (report, listed, count))
    return count


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    start = time.time()
    top = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
    work = (top / "flow").resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")

    # One thread everywhere, so the flow shares the machine with the benches.
    run(["make", "-C", flow_home, "DESIGN_CONFIG=%s" % (FLOW_DIR / "config.mk"),
         "WORK_HOME=%s" % work, "NUM_CORES=1", "finish"], work / "orfs.log")
    flow_seconds = time.time() - start

    results = work / "results" / PLATFORM / NAME / "base"
    netlist = require(results / "6_final.v")
    spef = require(results / "6_final.spef")
    violations = route_violations(work)

    figures = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ, TIMING_LIBERTY=str(require(liberty)), TIMING_NETLIST=str(netlist),
                   TIMING_SPEF=str(spef), TIMING_SDC=str(FLOW_DIR / "constraint.sdc"))
        log = work / ("timing_%s.log" % corner)
        run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW_DIR / "timing.tcl")],
            log, env)
        text = log.read_text()
        if re.search(r"^Error", text, re.M):
            raise FlowError("OpenSTA reported an error in %s" % log)
        figures[corner] = {key: figure(text, key, log) for key in ("setup_slack", "hold_slack", "cells", "area")}
        if figure(text, "unannotated", log) != 0:
            raise FlowError("nets without parasitics in %s" % log)

    print("setup_slack_ns = %.4f" % min(values["setup_slack"] for values in figures.values()))
    print("hold_slack_ns = %.4f" % min(values["hold_slack"] for values in figures.values()))
    print("route_violations = %d" % violations)
    for corner, values in figures.items():
        print("setup_slack_%s_ns = %.4f" % (corner, values["setup_slack"]))
        print("hold_slack_%s_ns = %.4f" % (corner, values["hold_slack"]))
    print("cells = %d" % figures["slow"]["cells"])
    print("cell_area_um2 = %.2f" % figures["slow"]["area"])
    print("flow_s = %.0f" % flow_seconds)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, KeyError) as error:
        print("flow: %s" % error, file=sys.stderr)
        sys.exit(1)
