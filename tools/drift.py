#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# drift.py    offset drift of each mismatch sample over temperature
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = "signoff/seam.toml"
CORNER  = "tt"
VDD     = 1.2
TEMPS   = (-40.0, 27.0, 105.0)
SAMPLES = 30
PPM     = 1e4           # ppm of full scale in 1% FS

HEADER = re.compile(r"^\* run at (\w+), ([\d.]+) V, (-?[\d.]+) C$")
FOLDER = re.compile(r"_sample_(\d+)$")


class DriftError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def simulate(config, bench, samples, runs, cores):
    temps = ",".join(f"{temp:g}" for temp in TEMPS)
    command = ["signoff", "sim", config, bench, "--corner", CORNER, "--samples", str(samples),
               "--at", f"temp={temps}", "-j", str(cores), "--out", str(runs)]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (runs.parent / f"{runs.name}.log").write_text(done.stdout + done.stderr)
    sys.stdout.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise DriftError(f"signoff sim exited with {done.returncode}")


def read_run(folder, figure):
    """Temperature, seed and figure of one run, from its deck and its log."""
    deck, log = folder / "run.sp", folder / "run.log"
    if not deck.is_file() or not log.is_file():
        raise DriftError(f"{folder} holds no run.sp and run.log")
    lines = deck.read_text().splitlines()

    header = HEADER.match(lines[0]) if lines else None
    temps = [float(line.split()[1]) for line in lines if line.lower().startswith(".temp ")]
    seeds = [int(seed) for line in lines for seed in re.findall(r"^\.option\b.*\bseed=(\d+)", line, re.I)]
    if not header or len(temps) != 1 or len(seeds) != 1:
        raise DriftError(f"{deck} gives no single corner, temperature and seed")
    corner, vdd, temp = header.group(1), float(header.group(2)), float(header.group(3))
    if corner != CORNER or vdd != VDD or temp != temps[0]:
        raise DriftError(f"{deck} ran at {corner}, {vdd} V, {temp} C (.temp {temps[0]}), "
                         f"not {CORNER} at {VDD} V")

    values = re.findall(rf"(?m)^{re.escape(figure)} = (\S+)$", log.read_text())
    if not values:
        return temp, seeds[0], None
    if len(values) != 1:
        raise DriftError(f"{log} prints {figure} {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise DriftError(f"{log} prints {figure} = {values[0]}, not a number")
    if not np.isfinite(value):
        raise DriftError(f"{log} prints {figure} = {values[0]}")
    return temp, seeds[0], value


def read_runs(runs, bench, figure, samples):
    """Seeds, figures at every temperature and the samples left out, of which some run printed no figure."""
    folders = sorted((runs / "spec" / bench).glob("*_sample_*"))
    found = {}
    for folder in folders:
        sample = int(FOLDER.search(folder.name).group(1))
        temp, seed, value = read_run(folder, figure)
        if (sample, temp) in found:
            raise DriftError(f"sample {sample} ran twice at {temp:g} C")
        found[sample, temp] = seed, value

    expected = {(sample, temp) for sample in range(1, samples + 1) for temp in TEMPS}
    if set(found) != expected:
        missing = sorted(expected - set(found))
        extra = sorted(set(found) - expected)
        raise DriftError(f"runs missing {missing[:5]} and unexpected {extra[:5]} in {runs}")

    seeds = []
    for sample in range(1, samples + 1):
        drawn = {found[sample, temp][0] for temp in TEMPS}
        if len(drawn) != 1:
            raise DriftError(f"sample {sample} ran with seeds {sorted(drawn)} at the three temperatures")
        seeds.append(drawn.pop())
    if len(set(seeds)) != samples:
        raise DriftError("two samples share a seed")
    failed = [sample for sample in range(1, samples + 1) if any(found[sample, temp][1] is None for temp in TEMPS)]
    kept = [sample for sample in range(1, samples + 1) if sample not in failed]
    if len(kept) < 2:
        raise DriftError(f"only {len(kept)} samples printed {figure} at every temperature")
    values = np.array([[found[sample, temp][1] for temp in TEMPS] for sample in kept])
    return [seeds[sample - 1] for sample in kept], values, kept, failed


# ----------------------------------------------------------------------------
# Netlist and commit
# ----------------------------------------------------------------------------

def spec_rows(config):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    rows = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(name)
    return rows


def netlist(config, runs, bench, figure):
    """Netlist of the bench's rows as signoff labels them in the run's values.csv."""
    names = {row["name"] for row in spec_rows(config) if row.get("figure") == f"{bench}.{figure}"}
    table = runs / "spec" / "values.csv"
    if not table.is_file():
        raise DriftError(f"no {table}")
    with open(table, newline="") as text:
        kinds = {row["netlist"] for row in csv.DictReader(text) if row["row"] in names}
    if not kinds:
        return None
    if len(kinds) != 1:
        raise DriftError(f"the rows of {bench}.{figure} ({', '.join(sorted(names)) or 'none'}) "
                         f"give netlists {sorted(kinds)} in {table}, not one")
    return kinds.pop()


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise DriftError("git gives no commit")
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "circuits", "benches", "signoff"], cwd=ROOT)
    return head.stdout.strip() + (" with uncommitted changes to its circuits, benches or signoff" if dirty.returncode
                                  else "")


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def record(bench, figure, seeds, values, kept, failed, kind, revision):
    low, high = TEMPS[0], TEMPS[-1]
    drift = (values[:, -1] - values[:, 0]) / (high - low) * PPM
    columns = [f"{temp:g} C (% FS)" for temp in TEMPS]
    samples = len(seeds)

    lines = [
        "Generated by tools/drift.py (make drift). Do not edit by hand.",
        "",
        f"# Drift of {bench}.{figure}",
        "",
        f"The {bench} testbench was run by `signoff sim` at commit {revision}, at the {CORNER} process and "
        f"{VDD:g} V, with {samples + len(failed)} mismatch samples at each of {', '.join(f'{temp:g}' for temp in TEMPS[:-1])} "
        f"and {high:g} C. Sample k has the same seed at every temperature, so it is the same mismatch draw. "
        + (f"Signoff reports the runs on the {kind}. " if kind else
           "Signoff judged no row of this run, because some runs failed, and so labelled none; the runs simulate "
           "the extracted core with the other blocks from their schematics. ")
        + f"Each {figure} is read at its own temperature's full scale, "
        f"and the drift is ({figure} at {high:g} C - {figure} at {low:g} C) / {high - low:g} C in ppm of full "
        f"scale per degree, 1% FS being {PPM:g} ppm."
        + (f" Sample{'s' if len(failed) > 1 else ''} {', '.join(map(str, failed))} printed no {figure} at some "
           f"temperature, because a simulation failed, and {'are' if len(failed) > 1 else 'is'} left out."
           if failed else ""),
        "",
        "## 1 Samples",
        "",
        "The figure of each sample is listed below.",
        "",
        "| Sample | Seed | " + " | ".join(columns) + " | Drift (ppm FS/C) |",
        "|---|---|" + "---|" * len(TEMPS) + "---|",
    ]
    for sample, seed, row, slope in zip(kept, seeds, values, drift):
        lines.append(f"| {sample} | {seed} | " + " | ".join(f"{value:+.4f}" for value in row) + f" | {slope:+.2f} |")

    def statistics(data):
        mean, sigma = np.mean(data, axis=0), np.std(data, axis=0, ddof=1)
        return {"Mean": mean, "Sigma": sigma, "Mean - 3 sigma": mean - 3 * sigma, "Mean + 3 sigma": mean + 3 * sigma}

    offsets, slopes = statistics(values), statistics(drift)
    lines += [
        "",
        "## 2 Statistics",
        "",
        f"The mean and sample sigma of the {samples} samples that ran at every temperature are given below, "
        "with 3 sigma about the mean.",
        "",
        "| Statistic | " + " | ".join(columns) + " | Drift (ppm FS/C) |",
        "|---|" + "---|" * len(TEMPS) + "---|",
    ]
    for name in offsets:
        sign = "" if name == "Sigma" else "+"
        lines.append(f"| {name} | " + " | ".join(f"{value:{sign}.4f}" for value in offsets[name])
                     + f" | {slopes[name]:{sign}.2f} |")
    return "\n".join(lines) + "\n", slopes


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="offset drift of each mismatch sample from -40 C to 105 C")
    parser.add_argument("--bench", default="offset", help="offset testbench of the mode")
    parser.add_argument("--figure", default="offset_pct", help="its offset figure, in %% FS")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/drift_offset.md", help="record")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration, from the project's root")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples, 2 or more")
    parser.add_argument("--runs", type=Path, help="folder for the runs (default build/drift/BENCH)")
    parser.add_argument("-j", "--cores", type=int, default=2, help="runs at once")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in the runs folder")
    arguments = parser.parse_args()
    if arguments.samples < 2:
        raise DriftError("signoff draws mismatch for 2 samples or more")
    runs = (arguments.runs or ROOT / "build" / "drift" / arguments.bench).resolve()
    runs.parent.mkdir(parents=True, exist_ok=True)

    if not arguments.reuse:
        simulate(arguments.config, arguments.bench, arguments.samples, runs, arguments.cores)
    seeds, values, kept, failed = read_runs(runs, arguments.bench, arguments.figure, arguments.samples)
    kind = netlist(arguments.config, runs, arguments.bench, arguments.figure)
    text, slopes = record(arguments.bench, arguments.figure, seeds, values, kept, failed, kind, commit())
    arguments.out.write_text(text)

    print(f"drift_mean_ppm = {slopes['Mean']:.3f}")
    print(f"drift_sigma_ppm = {slopes['Sigma']:.3f}")
    print(f"drift_3sigma_ppm = {slopes['Mean - 3 sigma']:.3f} {slopes['Mean + 3 sigma']:.3f}")
    print(f"record = {arguments.out}")


if __name__ == "__main__":
    try:
        main()
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        sys.exit(1)
