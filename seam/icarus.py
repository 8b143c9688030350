# ----------------------------------------------------------------------------
# icarus.py    self-checking Icarus testbench runs
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class BenchError(Exception):
    pass


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")


def run(command, log):
    """One command from the project's root, its output kept in log."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout + result.stderr


def tally(top, output, log, label=None):
    """Checks and failures that a testbench printed; its FAIL lines are echoed."""
    name = f"{top} {label}" if label else top
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{name}: {line}")
    counts = {key: re.findall(rf"^{key} = (\d+)$", output, re.M) for key in ("checks", "failures")}
    if f"{top} done" not in output or any(len(found) != 1 for found in counts.values()):
        raise BenchError(f"{top} did not finish, see {log}")
    checks, failures = (int(counts[key][0]) for key in ("checks", "failures"))
    if checks == 0:
        raise BenchError(f"{top} made no checks")
    print(f"{name}: {checks} checks, {failures} failures")
    return checks, failures


def print_totals(totals):
    """Checks and failures summed over (checks, failures) pairs, as the rows read them."""
    print(f"checks = {sum(checks for checks, _ in totals)}")
    print(f"failures = {sum(failures for _, failures in totals)}")
