#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    phase gates logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

DESIGN     = ["rtl/phase_gates.sv", "model/seam_model.sv"]
CELL_DELAY = 0.02

# A DC input of 0.3 FS gives the model's decisions runs of equal bits,
# where an idle input would give a short repeating pattern.
PLUSARGS = ["+dc_input=3e-6"]

BENCHES = {
    "phase_gates_tb":       "tb/phase_gates_tb.sv",
    "phase_gates_reset_tb": "tb/phase_gates_reset_tb.sv",
}


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cell models
# ----------------------------------------------------------------------------

def kit_cells(work, used):
    """The kit's cell models, made fit for Icarus, written into work.

    Icarus 13 stops on the kit's specify blocks, so they are removed. The
    flops read their inputs through delayed_* nets that only the timing
    checks drive, so each is tied to its own pin instead. Every cell output
    is then given the same delay, CELL_DELAY, so that the bench sees the
    order in which the gates switch.
    """
    source = KIT / "sg13g2_stdcell.v"
    if not source.is_file():
        raise BenchError(f"kit cell models not found: {source}")
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", "", source.read_text(), flags=re.S | re.M)

    def tie(match):
        names = [name.strip() for name in match.group(1).split(",")]
        return "wire " + ", ".join(f"{name} = {name[len('delayed_'):]}" for name in names) + ";"

    text = re.sub(r"\bwire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;", tie, text)
    if "specify" in text or re.search(r"\bwire\s+delayed_\w+\s*[,;]", text):
        raise BenchError("kit cell models not in the expected form")

    modules = []
    for module in re.split(r"(?=^module\s)", text, flags=re.M):
        name = re.match(r"module\s+(\w+)", module)
        outputs = set()
        for declaration in re.findall(r"^\s*output\s+([^;]*);", module, re.M):
            outputs.update(port.strip() for port in declaration.split(","))
        delayed = set()

        def delay(match):
            if match.group(3) not in outputs:
                return match.group(0)
            delayed.add(match.group(3))
            return f"{match.group(1)}{match.group(2)} #(`CELL_DELAY) ({match.group(3)}"

        module = re.sub(r"^(\s*)(not|buf|and|or|nand|nor|xor|ihp_\w+)\s*\(\s*(\w+)", delay, module, flags=re.M)
        if name and name.group(1) in used and delayed != outputs:
            raise BenchError(f"{name.group(1)}: outputs {sorted(outputs - delayed)} not delayed")
        modules.append(module)

    cells = work / "sg13g2_stdcell.v"
    cells.write_text("".join(modules))
    return [cells, KIT / "sg13g2_udp.v"]


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def bench(top, source, cells, work):
    image = work / f"{top}.vvp"
    sources = [ROOT / source] + [ROOT / path for path in DESIGN] + cells
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing source: {path}")
    run(["iverilog", "-g2012", f"-DCELL_DELAY={CELL_DELAY}", "-o", str(image), "-s", top]
        + [str(path) for path in sources],
        work / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)] + PLUSARGS, work / f"{top}.log")

    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(f"{top}: {line}")
    counts = {name: re.findall(rf"^{name} = (\d+)$", output, re.M) for name in ("checks", "failures")}
    if f"{top} done" not in output or any(len(found) != 1 for found in counts.values()):
        raise BenchError(f"{top} did not finish, see {work / f'{top}.log'}")
    checks, failures = (int(counts[name][0]) for name in ("checks", "failures"))
    if checks == 0:
        raise BenchError(f"{top} made no checks")
    print(f"{top}: {checks} checks, {failures} failures")
    return checks, failures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")

    rtl = (ROOT / DESIGN[0]).read_text() if (ROOT / DESIGN[0]).is_file() else ""
    cells = kit_cells(work, set(re.findall(r"^\s*(sg13g2_\w+)\s", rtl, re.M)))
    totals = [bench(top, source, cells, work) for top, source in BENCHES.items()]
    print(f"checks = {sum(checks for checks, _ in totals)}")
    print(f"failures = {sum(failures for _, failures in totals)}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
