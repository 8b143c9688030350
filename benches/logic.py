#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    phase gates logic bench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import random
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seam.icarus import BenchError, print_totals, require_tools, run, tally  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

DESIGN       = ["rtl/phase_gates.sv", "model/seam_model.sv"]
CELL_DELAY   = 0.02           # ns, every cell output in the first run
EQUAL_SETTLE = 0.5            # ns, inputs still before the first run checks
DRAWN        = (0.01, 0.1)    # ns, each instance's delay in the seeded runs
DRIVER_LOAD  = 1.0            # ns, added to one DAC's drivers in a seeded run
SEEDS        = [1, 2, 3]

# The two halves of the steering are mirror images, each cell with the load
# of its twin, so a pair shares one draw. Drawn apart, a Q reversal inside
# the feedback phase overlaps the two sides of a DAC, because the steering's
# break-before-make is the one inverter on Q or QB.
TWINS = {"xqb_n": "xq_n", "xselect_c": "xselect_s", "xcrossed_n": "xstraight_n",
         "xfb1c": "xfb1s", "xfb2c": "xfb2s"}

# The DAC drivers carry the switch gates, which the cell models lack. Each
# seed runs twice, once with each DAC's drivers DRIVER_LOAD slower, which is
# longer than the whole busy chain, so a handshake that skips either DAC
# lets precharge start while that DAC is still on.
DRIVERS = {1: ["xfb1s", "xfb1c"], 2: ["xfb2s", "xfb2c"]}

# The chopper gates may move only within a window after CLK falls, the
# longest sum of cell delays through xchop_clock, the phase flop, a gate and
# its driver, or after a CHOP change, through xchop_n or the flop's reset
# instead. With every cell at CELL_DELAY the windows are four and three cells.
CHOPPER_BRANCHES = [("xsink_straight", "xchs"), ("xsink_crossed", "xchc"),
                    ("xload_straight", "xcls"), ("xload_crossed", "xclc")]

# A DC input of 0.3 FS gives the model's decisions runs of equal bits,
# where an idle input would give a short repeating pattern.
PLUSARGS = ["+dc_input=3e-6"]

BENCHES = {
    "phase_gates_tb":       "tb/phase_gates_tb.sv",
    "phase_gates_reset_tb": "tb/phase_gates_reset_tb.sv",
}


# ----------------------------------------------------------------------------
# Kit cell models
# ----------------------------------------------------------------------------

def kit_cells(work, used):
    """The kit's cell models, made fit for Icarus, written into work.

    Icarus 13 stops on the kit's specify blocks, so they are removed. The
    flops read their inputs through delayed_* nets that only the timing
    checks drive, so each is tied to its own pin instead. Every cell output
    is then delayed by the cell's parameter DELAY, which each run sets for
    every instance, so that the bench sees the order in which the gates
    switch. The kit's 10 ps time precision would round the drawn delays, so
    the models are given 1 ps.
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
    text = text.replace("`timescale 1ns/10ps", "`timescale 1ns/1ps")
    if set(re.findall(r"`timescale\s+(\S+)", text)) != {"1ns/1ps"}:
        raise BenchError("kit cell models not in the expected time scale")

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
            return f"{match.group(1)}{match.group(2)} #(DELAY) ({match.group(3)}"

        module = re.sub(r"^(\s*)(not|buf|and|or|nand|nor|xor|ihp_\w+)\s*\(\s*(\w+)", delay, module, flags=re.M)
        if delayed:
            module = re.sub(r"^(module\s+\w+\s*\([^;]*\);)", rf"\1\n\tparameter real DELAY = {CELL_DELAY};",
                            module, count=1, flags=re.M)
            if "parameter real DELAY" not in module:
                raise BenchError(f"{name.group(1)}: no module header for the delay parameter")
        if name and name.group(1) in used and delayed != outputs:
            raise BenchError(f"{name.group(1)}: outputs {sorted(outputs - delayed)} not delayed")
        modules.append(module)

    cells = work / "sg13g2_stdcell.v"
    cells.write_text("".join(modules))
    return [cells, KIT / "sg13g2_udp.v"]


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def instances(rtl):
    found = re.findall(r"^\s*sg13g2_\w+\s+(\w+)\s*\(", rtl, re.M)
    if not found:
        raise BenchError(f"no kit cell instances in {DESIGN[0]}")
    return found


def runs(names):
    """The equal-delay run, then two runs a seed, one with each DAC's drivers slower."""
    needed = set(TWINS) | set(TWINS.values()) | {name for group in DRIVERS.values() for name in group}
    needed |= {name for branch in CHOPPER_BRANCHES for name in branch} | {"xchop_clock", "xchop_phase", "xchop_n"}
    missing = needed - set(names)
    if missing:
        raise BenchError(f"{DESIGN[0]} has no instances {sorted(missing)}")
    found = [("equal", {name: CELL_DELAY for name in names})]
    for seed in SEEDS:
        draw = random.Random(seed)
        drawn = {name: round(draw.uniform(*DRAWN), 3) for name in names if name not in TWINS}
        drawn.update({name: drawn[twin] for name, twin in TWINS.items()})
        for slow, drivers in DRIVERS.items():
            delays = {name: drawn[name] + (DRIVER_LOAD if name in drivers else 0.0) for name in names}
            found.append((f"seed_{seed}_dac{slow}_slow", delays))
    return found


def chopper_windows(delays):
    """Windows (ns) after CLK falls and after a CHOP change in which the chopper gates may move."""
    branch = max(delays[gate] + delays[driver] for gate, driver in CHOPPER_BRANCHES)
    toggle = delays["xchop_clock"] + delays["xchop_phase"] + branch
    settle = max(delays["xchop_n"], delays["xchop_phase"]) + branch
    return toggle, settle


def delay_file(top, delays, folder):
    """defparams that give each instance of the design under top its own delay."""
    path = folder / f"{top}_delays.v"
    lines = [f"// generated by benches/logic.py: cell delays (ns) of the run in {folder.name}",
             "module cell_delays;"]
    lines += [f"    defparam {top}.dut.{name}.DELAY = {value:.3f};" for name, value in delays.items()]
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return path


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def bench(top, source, cells, folder, delays, drawn):
    """One testbench in one run.

    With drawn delays a phase can only start at least one cell after the
    other has ended, so the least gap is the run's smallest cell delay, and
    a settling passes each cell at most once, so the outputs settle within
    the sum of the delays. The equal-delay run keeps its own figures.
    """
    image = folder / f"{top}.vvp"
    sources = [ROOT / source] + [ROOT / path for path in DESIGN] + cells
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing source: {path}")
    if drawn:
        defines = ["-DDRAWN", f"-DLEAST_GAP={min(delays.values()):.3f}", f"-DSETTLE={sum(delays.values()):.3f}"]
    else:
        defines = [f"-DLEAST_GAP={CELL_DELAY}", f"-DSETTLE={EQUAL_SETTLE}"]
    toggle, settle = chopper_windows(delays)
    defines += [f"-DCHOP_TOGGLE={toggle:.3f}", f"-DCHOP_SETTLE={settle:.3f}"]
    run(["iverilog", "-g2012", *defines, "-o", str(image), "-s", top, "-s", "cell_delays"]
        + [str(path) for path in sources + [delay_file(top, delays, folder)]],
        folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image)] + PLUSARGS, folder / f"{top}.log")

    return tally(top, output, folder / f"{top}.log", folder.name)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    require_tools()
    if not (ROOT / DESIGN[0]).is_file():
        raise BenchError(f"missing source: {ROOT / DESIGN[0]}")

    rtl = (ROOT / DESIGN[0]).read_text()
    cells = kit_cells(work, set(re.findall(r"^\s*(sg13g2_\w+)\s", rtl, re.M)))
    totals = []
    for name, delays in runs(instances(rtl)):
        folder = work / name
        folder.mkdir(exist_ok=True)
        toggle, settle = chopper_windows(delays)
        print(f"{name}: cell delays {min(delays.values()):.3f} to {max(delays.values()):.3f} ns, "
              f"chopper windows {toggle:.3f} ns after CLK falls and {settle:.3f} ns after CHOP moves")
        totals += [bench(top, source, cells, folder, delays, name != "equal") for top, source in BENCHES.items()]
    print_totals(totals)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
