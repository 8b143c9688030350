#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench_times.py    wall time of every sign-off run, from its files
# ----------------------------------------------------------------------------

# Each run folder of build/signoff/seam/spec holds the deck or command line
# that signoff wrote first and the log that the run wrote last, so the time
# between them is that run's wall time. Every run is one ngspice process on
# one thread.

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(folder):
    starts = [path.stat().st_mtime for path in folder.glob("*.cmd")] + [path.stat().st_mtime for path in folder.glob("run.sp")]
    ends = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if not starts or not ends:
        raise SystemExit(f"{folder}: no deck or log to time")
    return max(ends) - min(starts)


def main(root):
    spec = Path(root) / "build/signoff/seam/spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec} is missing: run the sign-off first")
    table = defaultdict(dict)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = run.name.partition("_sample_")[0]
            entry = table[bench.name].setdefault(corner, [0.0, 0])
            entry[0] += run_seconds(run)
            entry[1] += 1
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot"]
    print("| Bench | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    total = 0.0
    for bench, runs in table.items():
        cells = []
        for corner in corners:
            if corner in runs:
                seconds, count = runs[corner]
                total += seconds
                cells.append(f"{seconds:.0f} s" + (f" ({count} runs)" if count > 1 else ""))
            else:
                cells.append("")
        print(f"| {bench} | " + " | ".join(cells) + " |")
    print(f"\nTotal: {total / 60:.1f} core-minutes")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
