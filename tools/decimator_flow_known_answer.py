#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decimator_flow_known_answer.py    decimator flow figures against known answers
# ----------------------------------------------------------------------------

import argparse
import json
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_decimator as flow  # noqa: E402
from orfs import FlowError, route_violations  # noqa: E402

# A clock uncertainty comes off every path of its kind, so the worst slack
# at each corner moves by exactly that much, whichever path it is.
SETUP_UNCERTAINTY = 0.7
HOLD_UNCERTAINTY  = 0.5
TOLERANCE         = 0.0005

ANCHOR = "set_clock_transition 0.1 [get_clocks clk]\n"
OUTPUT_MAX = "set_output_delay -clock clk -max $half_period $outputs\n"


class KnownAnswerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Scratch constraints
# ----------------------------------------------------------------------------

def scratch_sdc(out, name, old, new):
    text = flow.SDC.read_text()
    if text.count(old) != 1:
        raise KnownAnswerError(f"{flow.SDC.name} holds {text.count(old)} copies of {old.strip()!r}, not one")
    path = out / f"{name}.sdc"
    path.write_text(text.replace(old, new))
    return path


def timing(out, name, sdc):
    try:
        return flow.timing(sdc, out / f"{name}.log")
    except FlowError as error:
        raise KnownAnswerError(f"{name}: {error}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="check the decimator flow's figures on a routed run")
    parser.add_argument("out", type=Path, help="scratch folder, outside the repository")
    out = parser.parse_args().out.resolve()
    if out == ROOT or ROOT in out.parents:
        raise KnownAnswerError(f"{out} is inside the repository")
    if not (flow.RESULTS / "6_final.odb").is_file():
        raise KnownAnswerError(f"no routed run in {flow.WORK}, run flow/run_decimator.py first")
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)

    missed = 0

    # timing
    base = timing(out, "base", flow.SDC)
    cases = {
        "setup": scratch_sdc(out, "setup_uncertainty", ANCHOR,
                             ANCHOR + f"set_clock_uncertainty -setup {SETUP_UNCERTAINTY} [get_clocks clk]\n"),
        "hold":  scratch_sdc(out, "hold_uncertainty", ANCHOR,
                             ANCHOR + f"set_clock_uncertainty -hold {HOLD_UNCERTAINTY} [get_clocks clk]\n"),
    }
    shifts = {"setup": SETUP_UNCERTAINTY, "hold": HOLD_UNCERTAINTY}
    for moved, sdc in cases.items():
        slack = timing(out, sdc.stem, sdc)
        for (kind, corner), value in sorted(slack.items()):
            expected = -shifts[moved] if kind == moved else 0.0
            shift = value - base[kind, corner]
            hit = abs(shift - expected) <= TOLERANCE
            missed += not hit
            print(f"{sdc.stem}: {kind} {corner} {base[kind, corner]:.4f} -> {value:.4f} ns, "
                  f"shift {shift:+.4f} against {expected:+.4f}: {'read back' if hit else 'MISSED'}")

    # A hole in the constraints must stop the script, not give a slack.
    sdc = scratch_sdc(out, "no_output_max", OUTPUT_MAX, "")
    try:
        flow.timing(sdc, out / "no_output_max.log")
        missed += 1
        print("no_output_max: gave figures: MISSED")
    except FlowError as error:
        print(f"no_output_max: stopped ({str(error)[:60]}...): read back")

    # The flow's own metrics against the figures read from its reports. The
    # metrics keep the power of the last corner reported, the fast one.
    metrics = json.loads((flow.LOGS / "6_report.json").read_text())
    area = flow.cell_area()
    watts = flow.power()
    violations = route_violations(flow.LOGS, flow.REPORTS)
    listed = (flow.REPORTS / "5_route_drc.rpt").read_text().count("violation type")
    checks = [
        ("area_um2", area, metrics["finish__design__instance__area"], 0.5),
        ("power_fast_mw", watts["fast"] * 1e3, metrics["finish__power__total"] * 1e3, 0.005),
        ("route_violations", violations, listed, 0),
    ]
    for name, figure, reference, allowed in checks:
        hit = abs(figure - reference) <= allowed
        missed += not hit
        print(f"{name}: {figure:g} against {reference:g}: {'read back' if hit else 'MISSED'}")

    if missed:
        raise KnownAnswerError(f"{missed} known answers were missed")


if __name__ == "__main__":
    try:
        main()
    except (KnownAnswerError, FlowError) as error:
        print(f"decimator_flow_known_answer: {error}", file=sys.stderr)
        sys.exit(1)
