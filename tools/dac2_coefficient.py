#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dac2_coefficient.py    model SNDR against the DAC2 coefficient
# ----------------------------------------------------------------------------

import argparse
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seam import model  # noqa: E402

FACTORS = (0.25, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5, 1.75, 2.0)
SEEDS   = (1, 3, 5, 7)
JITTER  = 0.01


def main():
    parser = argparse.ArgumentParser(description="Scales the DAC2 charges of one corner's model and prints the SNDR")
    parser.add_argument("log", help="command.log of a model bench run")
    arguments = parser.parse_args()
    text = Path(arguments.log).read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}
    values = model.parameters(found)
    scale = found["dc_full_scale_ua"] * 1e-6

    print("| DAC2 over DAC1 | Smallest SNDR (dB) | Mean SNDR (dB) |")
    print("|---|---|---|")
    with tempfile.TemporaryDirectory() as folder:
        image = model.compile_model(Path(folder))
        for factor in FACTORS:
            scaled = dict(values, jitter=JITTER)
            for key in ("dac2_pp", "dac2_pm", "dac2_mp", "dac2_mm"):
                scaled[key] = values[key] * factor
            sndr = [model.tone_run(image, scaled, f"scaled_{seed}", seed=seed, scale=scale)[0].sndr_db
                    for seed in SEEDS]
            ratio = factor * found["dac2_charge_fc"] / found["dac1_charge_fc"]
            print(f"| {ratio:.3f} | {min(sndr):.2f} | {np.mean(sndr):.2f} |", flush=True)


if __name__ == "__main__":
    main()
