# ----------------------------------------------------------------------------
# orfs.py    ORFS runs and the reports they leave
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


def flow_home():
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    home = Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def folders(work, design):
    """Results, logs and reports of one design's run under work."""
    return tuple(Path(work) / kind / PLATFORM / design / "base" for kind in ("results", "logs", "reports"))


def run_orfs(config, work, results, products):
    home = flow_home()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError("not on the path: " + ", ".join(missing))

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "make.log"
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={config}",
               f"SEAM_ROOT={ROOT}", f"WORK_HOME={work}"]
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"ORFS stopped with status {status}, see {log}")
    for name in products:
        if not (results / name).is_file():
            raise FlowError(f"ORFS left no {name}")


def route_violations(logs, reports):
    log = logs / "5_2_route.log"
    if not log.is_file() or not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("no detailed-route log or report")
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError("the detailed-route log gives no violation count")
    return int(counts[-1])
