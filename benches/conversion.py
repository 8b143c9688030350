#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py    whole-modulator DC conversion on transistors
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import seam  # noqa: E402

PERIOD      = 31.25e-9
DECIMATION  = 64
RESET       = 2
SETTLE      = 24
BITS        = 5 * DECIMATION + 1
INPUTS      = (-0.5, 0.0, 0.5)

# This run is 350 clock periods of the whole circuit, so it trades the
# short benches' reltol of 1e-4 for 1e-3 and a looser truncation error.
OPTIONS = ".option reltol=1e-3 trtol=20 method=gear"

TOP = "xdut.xseam"
# PSP reports V_ds and V_dsat of a PMOS as positive numbers too
STACK = ["xcore.xmn1p", "xcore.xmn1n", "xint1.xmcp", "xint1.xmcn",
         "xint1.xmpcp", "xint1.xmpcn", "xcore.xmp1p", "xcore.xmp1n"]


# ----------------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------------

def simulate(name, body):
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        f"* {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        body,
        ".end",
    ]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", log):
        raise seam.MeasurementError(f"ngspice failed on {deck}; see {name}.log")
    return folder, log


def measured(log, name):
    match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", log)
    if not match:
        raise seam.MeasurementError(f"ngspice printed no {name}")
    return float(match[1])


# ----------------------------------------------------------------------------
# Full scale from the DAC1 charge at this corner
# ----------------------------------------------------------------------------

def full_scale():
    """The full scale that the dac1 testbench measures at this corner, in A."""
    deck = (ROOT / "benches/dac1.sp").read_text().splitlines()
    fixture = f".include {ROOT}/benches/dac_fixture.spice"
    body = [fixture if line.strip() == ".include dac_fixture.spice" else line
            for line in deck[1:] if line.strip().lower() != ".end"]
    if fixture not in body:
        raise seam.MeasurementError("benches/dac1.sp no longer includes dac_fixture.spice as expected")
    _, log = simulate("full_scale", "\n".join(body))
    return measured(log, "full_scale_ua") * 1e-6


# ----------------------------------------------------------------------------
# One DC input
# ----------------------------------------------------------------------------

def convert(index, current):
    periods = RESET + SETTLE + BITS + 1
    vectors = [
        "v(dout)", f"v({TOP}.fb1s)", f"v({TOP}.fb1c)",
        f"v({TOP}.xint1.y1p)", f"v({TOP}.xint1.y1n)",
    ]
    for device in STACK:
        vectors += [f"@n.{TOP}.{device}.nsg13_lv_{kind(device)}[vds]", f"@n.{TOP}.{device}.nsg13_lv_{kind(device)}[vdss]"]
    cascode = [f"@n.{TOP}.xint1.xmcp.nsg13_lv_nmos[ids]", f"@n.{TOP}.xint1.xmcn.nsg13_lv_nmos[ids]"]
    vectors += cascode

    folder, _ = simulate(f"input{index}", f"""
{OPTIONS}
.include {ROOT}/circuits/seam.spice
.param period = {PERIOD}
vdd     vdd   0     {{vdd}}
vrefp   refp0 0     0.9
rrefp   refp0 vrefp 100
vrefn   refn0 0     0.1
rrefn   refn0 vrefn 100
vclk    clk0  0     pulse(0 {{vdd}} 0 100p 100p {{period/2-100p}} {{period}})
xclk    clk   clk0  vdd 0 sg13g2_buf_4
vrst    rst0  0     pwl(0 0 {{{RESET}*period}} 0 {{{RESET}*period+100p}} {{vdd}})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1
rinp    inp   0     1meg
cinp    inp   0     2p
rinn    inn   0     1meg
cinn    inn   0     2p
iinp    0     inp   {current:.6e}
iinn    inn   0     {current:.6e}
xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1
.control
save {' '.join(vectors)}
tran 1n {periods * PERIOD:.6e}
wrdata input{index}.txt {' '.join(vectors)}
.endc""")

    time, dout, straight, crossed, y1p, y1n, *rest = seam.read_wrdata(folder / f"input{index}.txt", len(vectors))
    vdd = float(os.environ["SIGNOFF_VDD"])

    first = RESET + SETTLE
    bits = seam.output_bits(time, dout, PERIOD, first, BITS, vdd)
    decoded = seam.dc_decode(bits, DECIMATION)
    errors = seam.polarity_errors(time, bits, straight, crossed, PERIOD, first, vdd)

    settled = time >= first * PERIOD
    swing = float(np.max(np.abs(y1p - y1n)[settled]) / 2)
    margin = min(seam.saturation_margin(rest[2 * number][settled], rest[2 * number + 1][settled])
                 for number in range(len(STACK)))
    cascode_currents = rest[2 * len(STACK):]
    pulse = settled & (np.mod(time, PERIOD) > PERIOD / 2)
    smallest_cascode = float(min(np.min(current[pulse]) for current in cascode_currents))
    return {
        "decoded": decoded, "density": seam.ones_density(bits), "polarity_errors": errors,
        "swing": swing, "margin": margin, "cascode": smallest_cascode,
    }


def kind(device):
    return "pmos" if re.search(r"xmp", device) else "nmos"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    scale = full_scale()
    if not 5e-6 < scale < 20e-6:
        raise seam.MeasurementError(f"full scale of {scale:.3e} A is outside any working range")

    results = [convert(index, fraction * scale) for index, fraction in enumerate(INPUTS)]
    error, worst = seam.largest_error([result["decoded"] for result in results], INPUTS)
    high = results[INPUTS.index(0.5)]

    print(f"full_scale_ua = {scale * 1e6:.4f}")
    for fraction, result in zip(INPUTS, results):
        label = {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}[fraction]
        print(f"decoded_{label} = {result['decoded']:.5f}")
    print(f"tracking_error_pct = {error * 100:.4f}")
    print(f"worst_input_fs = {INPUTS[worst]:.2f}")
    print(f"density_plus_half = {high['density']:.5f}")
    print(f"polarity_errors = {sum(result['polarity_errors'] for result in results)}")
    print(f"y1_swing_mv = {max(result['swing'] for result in results) * 1e3:.2f}")
    print(f"stack_margin_mv = {min(result['margin'] for result in results) * 1e3:.2f}")
    print(f"cascode_min_ua = {high['cascode'] * 1e6:.3f}")


if __name__ == "__main__":
    try:
        main()
    except seam.MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
