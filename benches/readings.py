#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readings.py    decimator reading noise and settling from the model
# ----------------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import seam  # noqa: E402
from seam import model, sinc3  # noqa: E402

JITTER = 0.01
WORDS  = 64                        # valid words a reading
INPUTS = {0.0: "zero", -0.5: "minus_half", 0.5: "plus_half"}
CODES  = range(sinc3.HOLD)
BEFORE = 4                         # words before the step, which falls on a word boundary
AFTER  = 12                        # words after it
FINAL  = 6                         # last words, whose mean is the settled value
STEPS  = 16                        # seeded step runs, averaged word by word
PEAK   = 6.6                       # peak-to-peak over sigma for noise-free bits


# ----------------------------------------------------------------------------
# Model runs through the golden sinc3
# ----------------------------------------------------------------------------

def words_of(record, code, count):
    words = [sinc3.fraction(word) for word in sinc3.valid_words(sinc3.sinc3_words(record.bits, code))]
    if len(words) < count:
        raise seam.MeasurementError(f"R = {sinc3.decimation(code)}: {len(words)} valid words, {count} expected")
    return np.array(words[:count])


def periods_for(code, words):
    """Periods after reset that give this many valid words."""
    return (sinc3.SETTLING + words) * sinc3.decimation(code) + sinc3.LATENCY + 1


def reading(image, values, code, fraction, seed, scale, chop):
    """WORDS valid words at a DC input, and the model's run time."""
    start = time.monotonic()
    record = model.run_model(image, values, f"reading_{code}_{INPUTS[fraction]}", periods_for(code, WORDS),
                             seed=seed, chop=chop, dc_input=fraction * scale)
    return words_of(record, code, WORDS), time.monotonic() - start


def step(image, values, code, seed, scale, chop):
    """Valid words of a step from 0 to +0.5 FS at the start of word BEFORE + 1."""
    start = time.monotonic()
    ratio = sinc3.decimation(code)
    record = model.run_model(image, values, f"step_{code}_{seed}", periods_for(code, BEFORE + AFTER - sinc3.SETTLING),
                             seed=seed, chop=chop, dc_input=0.0, step_input=0.5 * scale, step_period=BEFORE * ratio)
    return words_of(record, code, BEFORE + AFTER - sinc3.SETTLING), time.monotonic() - start


def settle_words(runs, sigma):
    """Words from the first one that holds a sample after the step until the mean of the runs stays within sigma.

    A word is outside only when its mean is further than sigma from the
    settled value by more than three standard errors of that mean, so the
    runs' own scatter does not count as a slow step.
    """
    runs = np.asarray(runs)[:, BEFORE - sinc3.SETTLING:]
    mean = np.mean(runs, axis=0)
    error = np.std(runs, axis=0, ddof=1) / math.sqrt(runs.shape[0])
    final = np.mean(mean[-FINAL:])
    outside = np.flatnonzero(np.abs(mean - final) > sigma + 3 * error)
    count = 1 if outside.size == 0 else int(outside[-1]) + 2
    if count > AFTER - FINAL:
        raise seam.MeasurementError(f"the step had not settled {AFTER - FINAL} words after it")
    return count


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record_table(figures):
    """Markdown table of the printed figures, one row a ratio."""
    lines = ["| R | Words (kHz) | Record (bits) | Sigma at -0.5 / 0 / +0.5 FS (ppm FS) | Sigma (ppm FS) "
             "| Sigma (LSB) | Noise-free bits | Words to settle | Model time (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    try:
        for code in CODES:
            ratio = sinc3.decimation(code)
            sigmas = " / ".join(f"{figures[f'reading_noise_{INPUTS[fraction]}_ppm_r{ratio}']:.1f}"
                                for fraction in (-0.5, 0.0, 0.5))
            lines.append(f"| {ratio} | {1e-3 / (ratio * model.PERIOD):.2f} | {figures[f'record_bits_r{ratio}']:.0f} "
                         f"| {sigmas} | {figures[f'reading_noise_ppm_r{ratio}']:.1f} "
                         f"| {figures[f'reading_noise_lsb_r{ratio}']:.0f} | {figures[f'noise_free_bits_r{ratio}']:.2f} "
                         f"| {figures[f'settle_words_r{ratio}']:.0f} | {figures[f'model_seconds_r{ratio}']:.1f} |")
    except KeyError as missing:
        raise seam.MeasurementError(f"no reading figure {missing}") from None
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="decimator reading noise and settling from the model")
    parser.add_argument("--chop", action="store_true", help="run the model in CHOP mode")
    chop = parser.parse_args().chop

    # block figures at this corner
    found = model.block_figures()
    for name in sorted(found):
        print(f"{name} = {found[name]:.6g}", flush=True)
    values = model.parameters(found, jitter=JITTER)
    scale = found["dc_full_scale_ua"] * 1e-6
    print(f"chop = {int(chop)}")

    # Seeds are odd and apart, so no two runs share a noise or jitter sequence.
    # The readings take 1 to 41 and the steps 101 to 131.
    folder = Path(os.environ["SIGNOFF_DIR"])
    image = model.compile_model(folder / "model")
    with ThreadPoolExecutor(max_workers=2) as pool:
        readings = {(code, fraction): pool.submit(reading, image, values, code, fraction,
                                                  1 + 2 * (len(INPUTS) * code + index), scale, chop)
                    for code in CODES for index, fraction in enumerate(INPUTS)}
        steps = {(code, seed): pool.submit(step, image, values, code, seed, scale, chop)
                 for code in CODES for seed in range(101, 101 + 2 * STEPS, 2)}

        figures = {}
        for code in CODES:
            ratio = sinc3.decimation(code)
            row, sigmas, seconds = {}, [], 0.0
            for fraction, label in INPUTS.items():
                words, spent = readings[code, fraction].result()
                sigmas.append(float(np.std(words, ddof=1)))
                seconds += spent
                row[f"reading_{label}_r{ratio}"] = float(np.mean(words))
                row[f"reading_noise_{label}_ppm_r{ratio}"] = sigmas[-1] * 1e6
            sigma = math.sqrt(np.mean(np.square(sigmas)))
            runs = [steps[code, seed].result() for seed in range(101, 101 + 2 * STEPS, 2)]
            seconds += sum(spent for _, spent in runs)
            row[f"reading_noise_ppm_r{ratio}"] = sigma * 1e6
            row[f"reading_noise_lsb_r{ratio}"] = sigma * sinc3.FULL_SCALE
            row[f"noise_free_bits_r{ratio}"] = math.log2(2 / (PEAK * sigma))
            row[f"record_bits_r{ratio}"] = WORDS * ratio
            row[f"settle_words_r{ratio}"] = settle_words([words for words, _ in runs], sigma)
            row[f"model_seconds_r{ratio}"] = seconds
            for name, value in row.items():
                print(f"{name} = {value:.7g}", flush=True)
            figures.update(row)

    mode = "CHOP" if chop else "base"
    (folder / "readings.md").write_text(
        f"Readings of the real-number model at {os.environ['SIGNOFF_CORNER']} in {mode} mode, with "
        f"{JITTER * 100:g}% width jitter and the noise fits of this run, through the golden sinc3. Each "
        f"sigma is that of {WORDS} valid words at one DC input, one seed each, and each step the mean of "
        f"{STEPS} seeded runs.\n\n" + record_table(figures))


if __name__ == "__main__":
    try:
        main()
    except seam.MeasurementError as error:
        print(f"readings: {error}", file=sys.stderr)
        sys.exit(1)
