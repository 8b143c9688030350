#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# conversion.py    whole-modulator DC conversion on transistors
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import seam  # noqa: E402
from seam import decimator_rtl, model  # noqa: E402

PERIOD      = 31.25e-9
DECIMATION  = 64
RESET       = 2
# RST_N rises in the high phase of period 1, clear of the CLK edge on which
# the phase gates release the DACs
RELEASE     = 1.25
SETTLE      = 24
BITS        = 5 * DECIMATION + 1
INPUTS      = (-0.5, 0.0, 0.5)
# RATIO code of the decimator run on each bitstream, R = 64
READING_CODE = 0

# This run is 350 clock periods of the whole circuit, so it trades the
# short benches' reltol of 1e-4 for 1e-3. With the chopper in the netlist a
# truncation tolerance of 20 stopped the +0.5 FS run at tt with a timestep
# too small, which the default of 7 with more iterations a step avoids.
OPTIONS = ".option reltol=1e-3 trtol=7 itl4=50 method=gear"

TOP = "xdut.xseam"

# CHOP port level, 1 with --chop
CHOP = 0

# Integrator 1 devices probed by name. The core's devices are renumbered when
# the extracted core stands in, so their V_ds comes from node voltages and
# their V_dsat from the bias replica at the same current density.
DEVICES = ["xint1.xmcp", "xint1.xmcn", "xint1.xmpcp", "xint1.xmpcn",
           "xint1.xmbp", "xint1.xmbn", "xint1.xmlbp", "xint1.xmlbn"]
CORE = {
    "xcore.xmn1p": (f"{TOP}.d1p", f"{TOP}.xcore.sn1p", "xbias.xms1"),
    "xcore.xmn1n": (f"{TOP}.d1n", f"{TOP}.xcore.sn1n", "xbias.xms1"),
    "xcore.xmp1p": (f"{TOP}.xcore.sp1p", f"{TOP}.l1p", "xbias.xmp1"),
    "xcore.xmp1n": (f"{TOP}.xcore.sp1n", f"{TOP}.l1n", "xbias.xmp1"),
}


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


# ----------------------------------------------------------------------------
# Full scale from the DAC1 charge at this corner
# ----------------------------------------------------------------------------

def full_scale():
    """DAC1 charge a period at DC over T at this corner, in A, and the DAC1 figures, from the dac1 testbench."""
    found = model.dac1_bench(lambda name, body: simulate("full_scale", body)[1], chop=bool(CHOP))
    return found["dc_full_scale_ua"] * 1e-6, found


# ----------------------------------------------------------------------------
# One DC input
# ----------------------------------------------------------------------------

def probe(device, quantity):
    return f"@n.{TOP}.{device}.nsg13_lv_{kind(device)}[{quantity}]"


def convert(index, current):
    # The input steps on as reset ends. Held in reset with the input on,
    # integrator 1 saturates and takes some 60 periods to recover, more than
    # the settling window allows.
    periods = RESET + SETTLE + BITS + 1
    vectors = {"dout": "v(dout)", "fb1s": f"v({TOP}.fb1s)", "fb1c": f"v({TOP}.fb1c)",
               "fb2s": f"v({TOP}.fb2s)", "fb2c": f"v({TOP}.fb2c)",
               "pre": f"v({TOP}.pre)", "preb": f"v({TOP}.preb)",
               "y1p": f"v({TOP}.xint1.y1p)", "y1n": f"v({TOP}.xint1.y1n)",
               "x1p": "v(inp)", "x1n": "v(inn)",
               "cascode_p": probe("xint1.xmcp", "ids"), "cascode_n": probe("xint1.xmcn", "ids")}
    for device in DEVICES:
        vectors[f"{device} vds"] = probe(device, "vds")
        vectors[f"{device} vdsat"] = probe(device, "vdss")
    for device, (high, low, replica) in CORE.items():
        vectors[f"{device} high"] = f"v({high})"
        vectors[f"{device} low"] = f"v({low})"
        vectors[f"{device} vdsat"] = probe(replica, "vdss")
    names = list(vectors)
    columns = " ".join(dict.fromkeys(vectors.values()))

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
vrst    rst0  0     pwl(0 0 {{{RELEASE}*period}} 0 {{{RELEASE}*period+100p}} {{vdd}})
xrst    rst_n rst0  vdd 0 sg13g2_buf_1
rinp    inp   0     1meg
cinp    inp   0     2p
rinn    inn   0     1meg
cinn    inn   0     2p
iinp    0     inp   pwl(0 0 {{{RELEASE}*period}} 0 {{{RELEASE}*period+1n}} {current:.6e})
iinn    inn   0     pwl(0 0 {{{RELEASE}*period}} 0 {{{RELEASE}*period+1n}} {current:.6e})
vchop   chop  0     pwl(0 0 100p {{{CHOP}*vdd}})
xdut    vdd 0 inp inn clk rst_n vrefp vrefn dout chop seam
xload   dq    dqn   clk dout rst_n vdd 0 sg13g2_dfrbp_1
.control
save {columns}
tran 1n {periods * PERIOD:.6e}
wrdata input{index}.txt {columns}
.endc""")

    unique = list(dict.fromkeys(vectors.values()))
    time, *data = seam.read_wrdata(folder / f"input{index}.txt", len(unique))
    wave = {name: data[unique.index(vectors[name])] for name in names}
    vdd = float(os.environ["SIGNOFF_VDD"])

    first = RESET + SETTLE
    bits = seam.output_bits(time, wave["dout"], PERIOD, first, BITS, vdd)
    decoded = seam.dc_decode(bits, DECIMATION)
    words, mismatches = reading(index, time, wave["dout"], vdd)
    errors = seam.polarity_errors(time, bits, wave["fb1s"], wave["fb1c"], PERIOD, first, vdd)

    settled = time >= first * PERIOD
    swing = float(np.max(np.abs(wave["y1p"] - wave["y1n"])[settled]) / 2)
    excursion = max(seam.pulse_excursion(time, wave[leg], PERIOD, first, BITS) for leg in ("x1p", "x1n"))
    margins = {device: seam.saturation_margin(wave[f"{device} vds"][settled], wave[f"{device} vdsat"][settled])
               for device in DEVICES}
    for device in CORE:
        vds = wave[f"{device} high"] - wave[f"{device} low"]
        margins[device] = seam.saturation_margin(vds[settled], wave[f"{device} vdsat"][settled])
    # a switch conducts from VDD/2 on its gate, so each phase is the most
    # conducting of its gates
    half = vdd / 2
    precharge = np.maximum(wave["pre"] - half, half - wave["preb"])
    feedback = np.maximum.reduce([wave[gate] for gate in ("fb1s", "fb1c", "fb2s", "fb2c")]) - half
    gaps = np.concatenate(seam.non_overlap(time, precharge, feedback, PERIOD, first, BITS))

    pulse = settled & (np.mod(time, PERIOD) > PERIOD / 2)
    smallest_cascode = float(min(np.min(wave[leg][pulse]) for leg in ("cascode_p", "cascode_n")))
    return {
        "decoded": decoded, "density": seam.ones_density(bits), "polarity_errors": errors,
        "swing": swing, "excursion": excursion, "margins": margins, "cascode": smallest_cascode,
        "gaps": gaps, "words": words, "mismatches": mismatches,
    }


def reading(index, time, dout, vdd):
    """Valid decimator words of the whole bitstream from reset release, and the words that differ from the golden model's.

    Edge 0 of the decimator is the first rising CLK edge with RST_N high, at
    2 T, where DOUT holds the bit of period 1.
    """
    stream = seam.output_bits(time, dout, PERIOD, 1, RESET - 1 + SETTLE + BITS, vdd)
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"decimator{index}"
    rtl = decimator_rtl.rtl_words(stream, READING_CODE, folder, chop=CHOP)
    golden = seam.sinc3_words(stream, READING_CODE, chop=CHOP)
    mismatches = sum(a != b for a, b in zip(rtl, golden)) + abs(len(rtl) - len(golden))
    valid = [word for word in rtl if word.valid]
    if not valid:
        raise seam.MeasurementError(f"input {index}: the decimator gave no valid word in {len(stream)} bits")
    return valid, mismatches


def kind(device):
    return "pmos" if re.search(r"\.xmp|\.xml", "." + device) else "nmos"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    global CHOP
    parser = argparse.ArgumentParser(description="DC conversion of the whole modulator on transistors")
    parser.add_argument("--chop", action="store_true", help="CHOP high, the chopped first integrator")
    if parser.parse_args().chop:
        CHOP = 1

    scale, found = full_scale()
    if not 5e-6 < scale < 20e-6:
        raise seam.MeasurementError(f"full scale of {scale:.3e} A is outside any working range")
    print(f"full_scale_ua = {scale * 1e6:.4f}", flush=True)

    # The inputs are independent runs of one thread each, so they run side
    # by side and each decoded value is printed as its run ends. The model's
    # other parameter benches take two more threads beside them.
    labels = {-0.5: "minus_half", 0.0: "zero", 0.5: "plus_half"}
    results = [None] * len(INPUTS)
    with ThreadPoolExecutor(max_workers=len(INPUTS) + 2) as pool:
        runs = {pool.submit(convert, index, fraction * scale): index for index, fraction in enumerate(INPUTS)}
        parameter_runs = [pool.submit(bench, lambda name, body: simulate(name, body)[1])
                          for bench in model.PARAMETER_BENCHES if bench is not model.dac1_bench]
        # CHOP mode also measures the straight full scale, so that one run
        # gives the change the chopper makes
        straight = pool.submit(model.dac1_bench, lambda name, body: simulate("full_scale_straight", body)[1]) if CHOP else None
        for run in as_completed(runs):
            index = runs[run]
            results[index] = run.result()
            print(f"decoded_{labels[INPUTS[index]]} = {results[index]['decoded']:.5f}", flush=True)
            print(f"reading_{labels[INPUTS[index]]} = {seam.fraction(results[index]['words'][-1]):.6f}", flush=True)
        for run in parameter_runs:
            found.update(run.result())
        if straight:
            straight_scale = straight.result()["dc_full_scale_ua"] * 1e-6
            print(f"full_scale_straight_ua = {straight_scale * 1e6:.4f}")
            print(f"full_scale_change_pct = {(scale / straight_scale - 1) * 100:.4f}")

    # model at the same inputs, without noise or jitter like the transistor runs
    values = model.parameters(found, noise=False)
    image = model.compile_model(Path(os.environ["SIGNOFF_DIR"]) / "model")
    mode = {"chop": True} if CHOP else {}
    decoded = [model.dc_run(image, values, fraction, f"model_{labels[fraction]}", bits=BITS, scale=scale, **mode)[0]
               for fraction in INPUTS]
    for fraction, value in zip(INPUTS, decoded):
        print(f"model_decoded_{labels[fraction]} = {value:.5f}")
    model_error, model_worst = model.largest_difference(decoded, [result["decoded"] for result in results])

    error, worst = seam.largest_error([result["decoded"] for result in results], INPUTS)
    high = results[INPUTS.index(0.5)]
    margins = {}
    for result in results:
        for device, margin in result["margins"].items():
            margins[device] = min(margin, margins.get(device, margin))
    device, margin = seam.smallest_margin(margins)

    print(f"tracking_error_pct = {error * 100:.4f}")
    print(f"worst_input_fs = {INPUTS[worst]:.2f}")
    print(f"density_plus_half = {high['density']:.5f}")
    print(f"polarity_errors = {sum(result['polarity_errors'] for result in results)}")
    print(f"y1_swing_mv = {max(result['swing'] for result in results) * 1e3:.2f}")
    print(f"x1_excursion_mv = {max(result['excursion'] for result in results) * 1e3:.2f}")
    print(f"stack_margin_mv = {margin * 1e3:.2f}")
    print(f"stack margin set by {device}")
    print(f"cascode_min_ua = {high['cascode'] * 1e6:.3f}")
    gaps = np.concatenate([result["gaps"] for result in results])
    print(f"t_no_min_ns = {np.min(gaps) * 1e9:.4f}")
    print(f"t_no_max_ns = {np.max(gaps) * 1e9:.4f}")
    print(f"decimator_words = {sum(len(result['words']) for result in results)}")
    print(f"decimator_mismatches = {sum(result['mismatches'] for result in results)}")
    print(f"model_error_pct = {model_error * 100:.4f}")
    print(f"model_worst_input_fs = {INPUTS[model_worst]:.2f}")


if __name__ == "__main__":
    try:
        main()
    except seam.MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
