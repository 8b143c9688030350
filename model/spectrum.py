#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# spectrum.py    model spectra, SNDR sweeps and DC transfer as CSV
# ----------------------------------------------------------------------------

import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import seam  # noqa: E402
from seam import model  # noqa: E402

LONG_BITS   = 2**16
LONG_CYCLES = 127           # coherent, odd, about 62 kHz in the long record
SWEEP_BITS  = 2**15
SWEEP_CYCLES = 61
JITTER      = 0.01
LEVELS      = [float(level) for level in range(-60, 1, 2)]
JITTERS     = [round(0.0025 * step, 4) for step in range(21)]
DC_INPUTS   = [round(-1 + 0.02 * step, 2) for step in range(101)]
DC_PERIODS  = 2048
TYPICAL     = "tt"


def write(path, header, rows):
    with open(path, "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(header)
        table.writerows(rows)


def tone_sndr(image, values, name, dbfs, bits, cycles, scale):
    """SNDR and signal level, or nan for both where no tone stands out."""
    try:
        tone, _ = model.tone_run(image, values, name, dbfs=dbfs, bits=bits, cycles=cycles, scale=scale)
    except seam.MeasurementError:
        return float("nan"), float("nan")
    return tone.sndr_db, tone.signal_dbfs


def long_spectrum(image, values, scale, corner, folder):
    tone, record = model.tone_run(image, values, f"{corner}_long", bits=LONG_BITS, cycles=LONG_CYCLES, scale=scale)
    power = seam.power_spectrum(2.0 * record.bits[model.SETTLE:] - 1.0)
    frequency = np.arange(power.size) / (LONG_BITS * values["period"])
    level = 10 * np.log10(np.maximum(power, 1e-30) / 0.5)
    write(folder / f"spectrum_{corner}.csv", ["frequency_hz", "power_dbfs"],
          ([f"{f:.6g}", f"{p:.3f}"] for f, p in zip(frequency, level)))
    return tone


def level_sweep(image, values, scale, corner, folder):
    rows = []
    for level in LEVELS:
        sndr_db, signal = tone_sndr(image, values, f"{corner}_level", level, SWEEP_BITS, SWEEP_CYCLES, scale)
        rows.append([f"{level:g}", f"{signal:.3f}", f"{sndr_db:.3f}"])
    write(folder / f"sndr_level_{corner}.csv", ["input_dbfs", "signal_dbfs", "sndr_db"], rows)
    return max(float(row[2]) for row in rows if row[2] != "nan")


def jitter_sweep(image, found, scale, corner, folder):
    rows = []
    for jitter in JITTERS:
        row = [f"{jitter * 100:g}"]
        for rectangular in (False, True):
            values = model.parameters(found, jitter=jitter, rectangular=rectangular)
            sndr_db, _ = tone_sndr(image, values, f"{corner}_jitter", model.TONE_DBFS, SWEEP_BITS,
                                   SWEEP_CYCLES, scale)
            row.append(f"{sndr_db:.3f}")
        rows.append(row)
    write(folder / f"sndr_jitter_{corner}.csv", ["jitter_pct", "sndr_exponential_db", "sndr_rectangular_db"], rows)


def dc_transfer(image, values, scale, corner, folder):
    rows = []
    for fraction in DC_INPUTS:
        record = model.run_model(image, values, f"{corner}_dc", model.SETTLE + DC_PERIODS,
                                 dc_input=fraction * scale)
        decoded = seam.dc_decode(record.bits[model.SETTLE:], model.DECIMATION)
        railed = (record.y1_peak() >= 0.999 * values["y1_limit"]) or (record.y2_peak() >= 0.999 * values["y2_limit"])
        rows.append([f"{fraction:g}", f"{decoded:.5f}", int(railed)])
    write(folder / f"dc_transfer_{corner}.csv", ["input_fs", "decoded_fs", "railed"], rows)


def main(runs, output):
    folder = Path(output)
    folder.mkdir(parents=True, exist_ok=True)
    image = model.compile_model(folder / "work")
    summary = []
    for corner, found in model.corner_runs(runs).items():
        values = model.parameters(found, jitter=JITTER)
        scale = found["dc_full_scale_ua"] * 1e-6
        tone = long_spectrum(image, values, scale, corner, folder)
        peak = level_sweep(image, values, scale, corner, folder)
        summary.append([corner, f"{tone.sndr_db:.3f}", f"{tone.signal_dbfs:.3f}", f"{peak:.3f}"])
        if corner == TYPICAL:
            jitter_sweep(image, found, scale, corner, folder)
            dc_transfer(image, dict(values, jitter=0.0), scale, corner, folder)
        print(f"{corner}: long-record SNDR {tone.sndr_db:.2f} dB, peak of the level sweep {peak:.2f} dB", flush=True)
    write(folder / "summary.csv", ["corner", "sndr_long_db", "signal_dbfs", "sndr_peak_db"], summary)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: spectrum.py MODEL_RUNS OUTPUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except seam.MeasurementError as error:
        sys.exit(f"spectrum: {error}")
