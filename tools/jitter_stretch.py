#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# jitter_stretch.py    DAC1 width slope predicted from the kit's RC spread
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seam import model  # noqa: E402

# DAC1 loop of circuits/seam_core.spice and the kit's rppd and cap_cmim cards
RPPD_LENGTH = 14.3e-6
RPPD_WIDTH  = 1e-6 + 0.006e-6
RPPD_ENDS   = 2 * 35e-6 / 1e-6
RPPD_TC1    = 170e-6
RPPD_TC2    = 0.4e-6
RPPD_TC1_END = -950e-6
CMIM_SIDE   = 16.15e-6
CMIM_AREA   = 1.5e-15 / 1e-12
CMIM_EDGE   = 40e-18 / 1e-6
SHEET       = {"tt": 260.0, "ss_cold": 286.0, "ss_hot": 286.0, "ff_hot": 234.0}
CAP         = {"tt": 1.0, "ss_cold": 1.1, "ss_hot": 1.1, "ff_hot": 0.9}
TEMP        = {"tt": 27.0, "ss_cold": -40.0, "ss_hot": 105.0, "ff_hot": 105.0}
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_hot")


def loop_rc(corner, share):
    """Two rppd legs times cap_cmim at the corner, over the rppd share of the loop."""
    rise = TEMP[corner] - 27.0
    body = SHEET[corner] * RPPD_LENGTH / RPPD_WIDTH * (1 + RPPD_TC1 * rise + RPPD_TC2 * rise**2)
    ends = RPPD_ENDS * (1 + RPPD_TC1_END * rise)
    capacitance = CAP[corner] * (CMIM_AREA * CMIM_SIDE**2 + CMIM_EDGE * 4 * CMIM_SIDE)
    return 2 * (body + ends) * capacitance / share


def figures(folder, corner):
    log = Path(folder) / "spec/model" / corner
    found = model.logged_figures(log / "command.log")
    text = (log / "dac1_full_scale.log").read_text()
    share = re.search(r"(?m)^rppd_share_mid_pct = (\S+)$", text)
    if not share:
        raise SystemExit(f"{log}: no rppd_share_mid_pct in the dac1 log")
    found["share_mid"] = float(share.group(1)) / 100
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff sim output folder of the model bench at the four corners")
    arguments = parser.parse_args()
    found = {corner: figures(arguments.runs, corner) for corner in CORNERS}

    # tt sets the effective RC that the measured slope implies, and the other
    # corners scale it by their own RC against tt's
    reference = found["tt"]["tau_ns"] * 1e-9 / model.charge_shape(found["tt"]["width_slope_dac1_pct"])
    reference_rc = loop_rc("tt", found["tt"]["share_mid"])

    # The jitter's noise power grows with S squared. tt sets its size against
    # tt's floor at 0% jitter, and each corner adds it to its own floor.
    slope_tt = found["tt"]["width_slope_dac1_pct"]
    jitter_tt = (10 ** (found["tt"]["jitter_loss_db"] / 10) - 1) * 10 ** (-floor_db(found["tt"]) / 10)

    def loss(slope, row):
        return 10 * math.log10(1 + jitter_tt * (slope / slope_tt) ** 2 * 10 ** (floor_db(row) / 10))

    print("| Corner | w (ns) | RC from kit (ns) | S from kit | RC scaled from tt (ns) | S scaled from tt "
          "| S measured | SNDR at 0% (dB) | Loss from S (dB) | Loss measured (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        row = found[corner]
        width = row["tau_ns"] * 1e-9
        kit = loop_rc(corner, row["share_mid"])
        scaled = reference * kit / reference_rc
        measured = row["width_slope_dac1_pct"]
        print(f"| {corner} | {width * 1e9:.2f} | {kit * 1e9:.3f} | {model.exponential_slope(width / kit):.4f} "
              f"| {scaled * 1e9:.3f} | {model.exponential_slope(width / scaled):.4f} | {measured:.4f} "
              f"| {floor_db(row):.2f} | {loss(measured, row):.2f} | {row['jitter_loss_db']:.2f} |")

    # the slope that 1 dB allows at the tt floor, and the w / RC it needs
    allowed = slope_tt * math.sqrt((10 ** 0.1 - 1) / (10 ** (found["tt"]["jitter_loss_db"] / 10) - 1))
    print(f"\nslope for 1 dB at the tt floor = {allowed:.4f}, w / RC = {model.charge_shape(allowed):.2f}")
    exact = model.exponential_slope(5.0)
    print(f"RC = T/10, w = T/2: slope = {exact:.4f}, loss at the tt floor = {loss(exact, found['tt']):.2f} dB")


def floor_db(row):
    """Mean SNDR at 0% jitter over the seeds that the model bench ran."""
    values = [value for name, value in row.items() if name.startswith("sndr_0pct_jitter_seed")]
    if not values:
        raise SystemExit("the model bench printed no SNDR at 0% jitter a seed")
    return sum(values) / len(values)


if __name__ == "__main__":
    main()
