#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    datasheet curves from model and sign-off results
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
INPUTS  = {"minus_half": -0.5, "zero": 0.0, "plus_half": 0.5}
SIZE    = (5.0, 3.2)
DPI     = 100
BAND_HZ = 250e3


def read_table(path):
    if not path.is_file():
        sys.exit(f"datasheet_plots: missing {path}")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"datasheet_plots: no rows in {path}")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def transistor_points(signoff):
    """Decoded means of the conversion runs, by corner."""
    points = {}
    for corner in CORNERS:
        log = signoff / "spec" / "conversion" / corner / "command.log"
        if not log.is_file():
            sys.exit(f"datasheet_plots: missing {log}")
        found = dict(re.findall(r"^decoded_(\w+) = (\S+)$", log.read_text(), re.M))
        if set(found) != set(INPUTS):
            sys.exit(f"datasheet_plots: {log} lacks decoded values")
        points[corner] = [(INPUTS[name], float(value)) for name, value in found.items()]
    return points


def label(axis, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def spectrum(model, out):
    table = read_table(model / "spectrum_tt.csv")
    frequency, power = table["frequency_hz"][1:], table["power_dbfs"][1:]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency, power, linewidth=0.6)
    axis.axvline(BAND_HZ, color="grey", linestyle="--", linewidth=0.8)
    label(axis, "Frequency (Hz)", "Power (dBFS)", "Output spectrum, -6 dBFS, 1% width jitter, tt (model)")
    save(figure, out / "datasheet_spectrum.png")


def sndr_level(model, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(model / f"sndr_level_{corner}.csv")
        axis.plot(table["input_dbfs"], table["sndr_db"], marker=".", linewidth=0.8, label=corner)
    axis.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    label(axis, "Input level (dBFS)", "SNDR (dB)", "SNDR against input level, 1% width jitter (model)")
    axis.legend(fontsize=7)
    save(figure, out / "datasheet_sndr_level.png")


def sndr_jitter(model, out):
    table = read_table(model / "sndr_jitter_tt.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(table["jitter_pct"], table["sndr_exponential_db"], marker=".", label="exponential DAC")
    axis.plot(table["jitter_pct"], table["sndr_rectangular_db"], marker=".", label="rectangular DAC, same charge")
    label(axis, "RMS width jitter (% of the pulse width)", "SNDR (dB)", "SNDR against width jitter, -6 dBFS, tt (model)")
    axis.legend(fontsize=7)
    save(figure, out / "datasheet_sndr_jitter.png")


def dc_transfer(model, signoff, out):
    table = read_table(model / "dc_transfer_tt.csv")
    points = transistor_points(signoff)
    figure, (transfer, error) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    transfer.plot(table["input_fs"], table["decoded_fs"], linewidth=0.8, label="model, tt")
    error.plot(table["input_fs"], 100 * (table["decoded_fs"] - table["input_fs"]), linewidth=0.8,
               label="model, tt")
    for corner, values in points.items():
        inputs, decoded = np.array(values).T
        transfer.plot(inputs, decoded, linestyle="none", marker="o", markersize=3,
                      label=f"transistors, {corner}")
        error.plot(inputs, 100 * (decoded - inputs), linestyle="none", marker="o", markersize=3,
                   label=f"transistors, {corner}")
    transfer.set_xlabel("Input (FS)")
    transfer.set_ylabel("Decoded mean (FS)")
    error.set_xlabel("Input (FS)")
    error.set_ylabel("Decoded minus input (% FS)")
    error.set_ylim(-2, 2)
    transfer.legend(fontsize=6)
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("DC transfer (model line, transistor points)", fontsize=9)
    save(figure, out / "datasheet_dc_transfer.png")


def main():
    parser = argparse.ArgumentParser(description="datasheet curves from model and sign-off results")
    parser.add_argument("--model", type=Path, default=Path("build/model/spectrum"))
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/seam"))
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    spectrum(arguments.model, arguments.out)
    sndr_level(arguments.model, arguments.out)
    sndr_jitter(arguments.model, arguments.out)
    dc_transfer(arguments.model, arguments.signoff, arguments.out)


if __name__ == "__main__":
    main()
