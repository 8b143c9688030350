#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py    phase gates through ORFS, with routed timing
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

from orfs import ROOT, FlowError, folders, route_violations, run_orfs

PDK_ROOT = Path(os.environ["PDK_ROOT"])
WORK = Path(os.environ.get("FLOW_WORK", ROOT / "build" / "flow"))
RESULTS, LOGS, REPORTS = folders(WORK, "phase_gates")

KIT_CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
PHYSICAL = re.compile(r"sg13g2_(fill|decap)_\d+$")
TIES = {"sg13g2_tiehi": "VDD", "sg13g2_tielo": "VSS"}
SUPPLIES = {"VDD", "VSS"}

# every input pin on the handshake loop, plus the timer's own choice
LOOP_PINS = [
    "none",
    "xprecharge_n/B1", "xprecharge/B1", "xpre/A", "xpreb/A",
    "xprecharge_idle/A", "xprecharge_idle/B_N", "xprecharge_busy/A", "xfeedback/A",
    "xstraight_n/A", "xcrossed_n/A", "xfb1s/A", "xfb1c/A", "xfb2s/A", "xfb2c/A",
    "xdac1_idle/A", "xdac1_idle/B", "xdac2_idle/A", "xdac2_idle/B",
    "xdac_busy/A", "xdac_busy/B", "xdac_busy_delay/A", "xdac_busy_hold/A", "xdac_busy_late/A", "xdac_idle/A",
]

PAIRS = [f"{a}_{b}" for p in ("PRE", "PREB") for f in ("FB1S", "FB1C", "FB2S", "FB2C")
         for a, b in ((p, f), (f, p))]
CHECKS = ["flops", "steer_xstraight_n", "steer_xcrossed_n"] + PAIRS
CORNERS = ("slow", "fast")
CHOPPER_PORTS = ("CHS", "CHC", "CLS", "CLC")

# non-overlap at the switch gates, both ways (ns)
T_MIN = 0.3
T_MAX = 1.0


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def kit_pin_order():
    order = {}
    for line in KIT_CELLS.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            order[words[1]] = words[2:]
    return order


def spice_instances(path, order):
    instances = {}
    inside = False
    for line in path.read_text().splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            name, nodes, cell = words[0], words[1:-1], words[-1]
            pins = dict(zip(order[cell], nodes))
            instances[name] = (cell, {p: n for p, n in pins.items() if p not in SUPPLIES})
    return instances


def verilog_instances(path):
    text = path.read_text()
    instances = {}
    pattern = re.compile(r"^\s*(sg13g2_\w+)\s+(\\?\S+)\s*\((.*?)\);", re.S | re.M)
    for cell, name, body in pattern.findall(text):
        if PHYSICAL.match(cell):
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^()]*)\)", body))
        instances[name.lstrip("\\")] = (cell, {p: n.strip() for p, n in pins.items()})
    return instances


def compare_netlists():
    order = kit_pin_order()
    drawn = spice_instances(ROOT / "circuits" / "phase_gates.spice", order)
    routed = verilog_instances(RESULTS / "6_final.v")

    # A tie cell stands for the supply its output carries in the schematic.
    tied = {}
    for name, (cell, pins) in list(routed.items()):
        if cell in TIES:
            for net in pins.values():
                tied[net] = TIES[cell]
            del routed[name]

    faults = []
    for name in sorted(set(drawn) | set(routed)):
        if name not in routed:
            faults.append(f"{name} missing from the routed netlist")
            continue
        if name not in drawn:
            faults.append(f"{name} ({routed[name][0]}) is not in the schematic")
            continue
        cell, pins = drawn[name]
        routed_cell, routed_pins = routed[name]
        if routed_cell != cell:
            faults.append(f"{name} is {routed_cell}, the schematic has {cell}")
            continue
        for pin, net in pins.items():
            routed_net = tied.get(routed_pins.get(pin, ""), routed_pins.get(pin, ""))
            if routed_net != net:
                faults.append(f"{name}/{pin} on {routed_net or 'nothing'}, the schematic has {net}")
    return len(drawn), faults


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def timing(break_pin):
    env = dict(os.environ, SEAM_ROOT=str(ROOT), FLOW_RESULTS=str(RESULTS), BREAK_PIN=break_pin)
    log = WORK / f"timing_{break_pin.replace('/', '_')}.log"
    with open(log, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")],
                                stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    text = log.read_text()
    if status != 0 or "timing: done" not in text:
        raise FlowError(f"timing with the loop cut at {break_pin} did not finish, see {log}")
    figures = {}
    for kind, corner, name, cut, value in re.findall(r"^slack (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        figures[kind, corner, name] = None if value == "none" else float(value)
    chopper = {}
    for corner, port, cut, early, late in re.findall(r"^chopper (\S+) (\S+) (\S+) (\S+) (\S+)$", text, re.M):
        chopper[corner, port] = tuple(None if value == "none" else float(value) for value in (early, late))
    return figures, chopper


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    run_orfs(ROOT / "flow" / "config.mk", WORK, RESULTS, ("6_final.odb", "6_final.v", "6_final.spef"))
    violations = route_violations(LOGS, REPORTS)

    count, faults = compare_netlists()
    for fault in faults:
        print(f"flow: {fault}", file=sys.stderr)
    if faults:
        raise FlowError(f"the routed netlist differs from the schematic ({len(faults)} differences)")
    print(f"flow: {count} routed instances match circuits/phase_gates.spice")

    # Each figure takes its worst over the cuts at which its paths are whole.
    worst = {}
    chopper = {}
    for break_pin in LOOP_PINS:
        slacks, delays = timing(break_pin)
        if break_pin == "none":
            chopper = delays
        for key, value in slacks.items():
            if value is None:
                continue
            better = max if key[0] == "gap_max" else min
            if key not in worst or better(value, worst[key][0]) != worst[key][0]:
                worst[key] = (value, break_pin)

    # A phase turns on only once every phase that switches off with it is
    # off, so each of those gives a bound on the gap and the tightest holds.
    for corner in CORNERS:
        for pair in PAIRS:
            bounds = {}
            for kind in ("gap_min", "gap_max"):
                found = [(value, f"{name.split(':')[1]} sensed, loop cut at {cut}")
                         for (which, where, name), (value, cut) in worst.items()
                         if which == kind and where == corner and name.split(":")[0] == pair]
                if not found:
                    raise FlowError(f"no {kind} bound at any cut for {pair} at the {corner} corner")
                bounds[kind] = max(found)
                worst[kind, corner, pair] = bounds[kind]
            worst["hold", corner, pair] = (bounds["gap_min"][0] - T_MIN, bounds["gap_min"][1])
            worst["setup", corner, pair] = (T_MAX - bounds["gap_max"][0], bounds["gap_max"][1])

    missing = [f"{kind} {corner} {name}" for name in CHECKS for corner in CORNERS
               for kind in ("setup", "hold") if (kind, corner, name) not in worst]
    if missing:
        raise FlowError("no path at any cut for " + ", ".join(missing))

    for (kind, corner, name), (value, where) in sorted(worst.items()):
        if ":" in name:
            continue
        where = where if "sensed" in where else f"loop cut at {where}"
        print(f"flow: {kind:7s} {corner:4s} {name:20s} {value:9.4f} ns  ({where})")

    figures = {}
    for kind in ("setup", "hold"):
        figures[f"{kind}_slack_ns"] = min(worst[kind, c, n][0] for c in CORNERS for n in CHECKS)
        figures[f"flop_{kind}_slack_ns"] = min(worst[kind, c, "flops"][0] for c in CORNERS)
        figures[f"steering_{kind}_slack_ns"] = min(
            worst[kind, c, g][0] for c in CORNERS for g in ("steer_xstraight_n", "steer_xcrossed_n"))
        figures[f"pair_{kind}_slack_ns"] = min(worst[kind, c, p][0] for c in CORNERS for p in PAIRS)
    figures["nonoverlap_min_ns"] = min(worst["gap_min", c, p][0] for c in CORNERS for p in PAIRS)
    figures["nonoverlap_max_ns"] = max(worst["gap_max", c, p][0] for c in CORNERS for p in PAIRS)
    figures["route_violations"] = violations

    # The chopper gates have no requirement, so their delays from the
    # falling CLK edge are printed for information alone.
    unread = [f"{corner} {port}" for corner in CORNERS for port in CHOPPER_PORTS
              if None in chopper.get((corner, port), (None, None))]
    if unread:
        raise FlowError("no chopper gate delay for " + ", ".join(unread))
    for corner in CORNERS:
        for port in CHOPPER_PORTS:
            early, late = chopper[corner, port]
            print(f"flow: chopper {corner:4s} {port}  {early:.4f} to {late:.4f} ns after CLK falls")
    figures["chopper_latest_slow_ns"] = max(chopper["slow", port][1] for port in CHOPPER_PORTS)
    figures["chopper_earliest_fast_ns"] = min(chopper["fast", port][0] for port in CHOPPER_PORTS)

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
