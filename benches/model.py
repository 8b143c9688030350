#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    real-number model SNDR and jitter loss at one corner
# ----------------------------------------------------------------------------

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import seam  # noqa: E402
from seam import model  # noqa: E402

JITTERS = (0.0, 0.01, 0.03)
# The model draws its jitter from seed + 1, so odd seeds keep every run's
# noise and jitter sequences apart.
SEEDS   = tuple(range(1, 17, 2))
LABELS  = {-0.5: "minus_half", 0.5: "plus_half"}


def main():
    # block figures at this corner
    found = model.block_figures()
    for name in sorted(found):
        print(f"{name} = {found[name]:.6g}", flush=True)

    values = model.parameters(found)
    _, memory, decay, misfit = model.fit_memory(found)
    print(f"dac1_memory_fc = {memory:.4f}")
    print(f"dac1_decay = {decay:.3f}")
    print(f"dac1_fit_misfit_fc = {misfit:.4f}")
    scale = found["dc_full_scale_ua"] * 1e-6
    print(f"width_slope_dac1_pct = {values['slope1']:.5f}")
    print(f"width_slope_dac2_pct = {values['slope2']:.5f}")
    print(f"width_shape_dac1 = {values['shape1']:.4f}")
    print(f"width_shape_dac2 = {values['shape2']:.4f}")
    print(f"centroid_t = {values['centroid']:.4f}")
    print(f"interstage_gain = {values['gm1'] * values['period'] / values['c1']:.4f}")
    print(f"noise_charge_fc = {values['noise'] * 1e15:.5f}")
    print(f"noise_chopped_share = {values['noise_chopped_share']:.4f}")
    print(f"model_full_scale_ua = {model.full_scale(values) * 1e6:.4f}")

    # -6 dBFS tone at each jitter and seed, one noise sequence a seed
    image = model.compile_model(Path(os.environ["SIGNOFF_DIR"]) / "model")
    runs = {}
    with ThreadPoolExecutor(max_workers=3) as pool:
        for seed in SEEDS:
            for jitter in JITTERS:
                settings = dict(values, jitter=jitter)
                runs[seed, jitter] = pool.submit(model.tone_run, image, settings,
                                                 f"tone_{jitter * 100:g}pct_seed{seed}", seed=seed, scale=scale)
    sndr_db = {}
    tones = {}
    for (seed, jitter), run in runs.items():
        tone, record = run.result()
        sndr_db[seed, jitter] = tone.sndr_db
        if jitter == 0.01:
            tones[seed] = (tone, record)
        print(f"sndr_{jitter * 100:g}pct_jitter_seed{seed}_db = {tone.sndr_db:.3f}")

    at_one = np.array([sndr_db[seed, 0.01] for seed in SEEDS])
    losses = np.array([sndr_db[seed, 0.0] - sndr_db[seed, 0.03] for seed in SEEDS])
    worst = SEEDS[int(np.argmin(at_one))]
    print(f"signal_dbfs = {tones[worst][0].signal_dbfs:.3f}")
    print(f"sndr_db = {np.min(at_one):.3f}")
    print(f"sndr_max_db = {np.max(at_one):.3f}")
    print(f"sndr_mean_db = {np.mean(at_one):.3f}")
    print(f"sndr_worst_seed = {worst}")
    print(f"jitter_loss_db = {np.mean(losses):.3f}")
    print(f"jitter_loss_min_db = {np.min(losses):.3f}")
    print(f"jitter_loss_max_db = {np.max(losses):.3f}")
    print(f"seeds = {len(SEEDS)}")

    # state extremes against the swing that each integrator holds
    y1_peaks = {"tone": max(record.y1_peak(model.SETTLE) for _, record in tones.values())}
    y2_peaks = {"tone": max(record.y2_peak(model.SETTLE) for _, record in tones.values())}
    quiet = model.quiet(values)
    for fraction in (-0.5, 0.5):
        decoded, dc_record = model.dc_run(image, quiet, fraction, f"dc_{fraction:+g}", scale=scale)
        y1_peaks[fraction] = dc_record.y1_peak(model.SETTLE)
        y2_peaks[fraction] = dc_record.y2_peak(model.SETTLE)
        print(f"model_decoded_{LABELS[fraction]} = {decoded:.5f}")
    print(f"y1_peak_tone_mv = {y1_peaks['tone'] * 1e3:.2f}")
    print(f"y1_peak_half_mv = {max(y1_peaks[-0.5], y1_peaks[0.5]) * 1e3:.2f}")
    print(f"y1_limit_mv = {values['y1_limit'] * 1e3:.2f}")
    print(f"y2_peak_tone_mv = {y2_peaks['tone'] * 1e3:.2f}")
    print(f"y2_peak_half_mv = {max(y2_peaks[-0.5], y2_peaks[0.5]) * 1e3:.2f}")
    print(f"y2_limit_mv = {values['y2_limit'] * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except seam.MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
