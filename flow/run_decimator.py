#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_decimator.py    decimation filter through ORFS, with routed timing
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from orfs import ROOT, FlowError, folders, route_violations, run_orfs

DESIGN = "decimator"
CONFIG = ROOT / "flow" / "decimator" / "config.mk"
SDC = ROOT / "flow" / "decimator" / "decimator.sdc"
WORK = Path(os.environ.get("FLOW_DECIMATOR_WORK", ROOT / "build" / "flow_decimator"))
RESULTS, LOGS, REPORTS = folders(WORK, DESIGN)

PRODUCTS = ("6_final.odb", "6_final.v", "6_final.spef", "6_final.gds")
CORNERS = ("slow", "fast")

# The flow's power is read at the fast corner (1.32 V, -40 C), the larger of
# its two, with OpenSTA's default activity of 0.1 transitions a clock period
# on every input port, propagated through the logic.
POWER_CORNER = "fast"


# ----------------------------------------------------------------------------
# Routed timing
# ----------------------------------------------------------------------------

def timing(sdc=SDC, log=None):
    """Worst slack by kind and corner of the routed design under sdc."""
    log = log or WORK / "timing.log"
    env = dict(os.environ, DECIMATOR_SDC=str(sdc), FLOW_RESULTS=str(RESULTS))
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit",
                                 str(ROOT / "flow" / "decimator" / "timing.tcl")],
                                stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text()
    if status != 0 or "timing: done" not in text:
        raise FlowError(f"timing did not finish, see {log}")

    holes = re.findall(r"^Warning: There (?:is|are) .*$", text, re.M)
    if holes:
        raise FlowError("the constraints leave holes: " + " ".join(holes) + f" See {log}")
    untimed = re.findall(r"^untimed (\S+) (max|min)$", text, re.M)
    if untimed:
        raise FlowError("ports without a timed path: " + ", ".join(" ".join(port) for port in untimed))
    counts = re.findall(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", text, re.M)
    if [kind for count, kind in counts] != ["unannotated", "partially unannotated"]:
        raise FlowError(f"no parasitic annotation count in {log}")
    listed = re.search(r"^Found \d+ unannotated drivers\.$\n(.*?)^Found", text, re.M | re.S).group(1).split()
    unconnected = set(re.findall(r"^unconnected (\S+)$", text, re.M))
    bare = [pin for pin in listed if pin not in unconnected]
    if len(listed) != int(counts[0][0]) or bare or int(counts[1][0]):
        raise FlowError(f"drivers without routed parasitics, see {log}")

    slack = {}
    for kind, corner, value in re.findall(r"^slack (setup|hold) (\w+) (\S+)$", text, re.M):
        if value == "none":
            raise FlowError(f"no {kind} path at the {corner} corner")
        slack[kind, corner] = float(value)
    missing = [f"{kind} {corner}" for kind in ("setup", "hold") for corner in CORNERS
               if (kind, corner) not in slack]
    if missing:
        raise FlowError("no slack read for " + ", ".join(missing))
    return slack


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def cell_area():
    log = LOGS / "6_report.log"
    if not log.is_file():
        raise FlowError("no final report log")
    found = re.findall(r"^Design area ([\d.]+) um\^2", log.read_text(), re.M)
    if not found:
        raise FlowError(f"no design area in {log}")
    return float(found[-1])


def power():
    report = REPORTS / "6_finish.rpt"
    if not report.is_file():
        raise FlowError("no final report")
    text = report.read_text()
    start = text.find("finish report_power")
    if start < 0:
        raise FlowError(f"no power section in {report}")

    # Each corner's table ends in a row of internal, switching, leakage and
    # total power in watts.
    watts = {}
    corner = None
    for line in text[start:].splitlines()[1:]:
        words = line.split()
        if line.startswith("=" * 10):
            break
        if words[:1] == ["Corner:"]:
            corner = words[1]
        elif words[:1] == ["Total"] and corner is not None and corner not in watts:
            watts[corner] = float(words[4])
    missing = [corner for corner in CORNERS if corner not in watts]
    if missing:
        raise FlowError(f"no power in {report} at " + ", ".join(missing))
    return watts


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    run_orfs(CONFIG, WORK, RESULTS, PRODUCTS)
    violations = route_violations(LOGS, REPORTS)
    slack = timing()
    watts = power()

    figures = {
        "setup_slack_ns":   min(slack["setup", corner] for corner in CORNERS),
        "hold_slack_ns":    min(slack["hold", corner] for corner in CORNERS),
        "route_violations": violations,
        "area_um2":         cell_area(),
        "power_mw":         watts[POWER_CORNER] * 1e3,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack["setup", corner]
        figures[f"hold_slack_{corner}_ns"] = slack["hold", corner]
        figures[f"power_{corner}_mw"] = watts[corner] * 1e3

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"decimator flow: {error}", file=sys.stderr)
        sys.exit(1)
