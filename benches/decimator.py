#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decimator.py    decimator testbench and reset test in Icarus
# ----------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seam.icarus import BenchError, print_totals, require_tools, run, tally  # noqa: E402

DESIGN = ["rtl/decimator.sv"]
CASES  = "tests/cases/decimator_cases.txt"

BENCHES = {
    "decimator_tb":       "tb/decimator_tb.sv",
    "decimator_reset_tb": "tb/decimator_reset_tb.sv",
}


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def bench(top, source, work):
    image = work / f"{top}.vvp"
    sources = [ROOT / source] + [ROOT / path for path in DESIGN]
    for path in sources:
        if not path.is_file():
            raise BenchError(f"missing source: {path}")
    run(["iverilog", "-g2012", "-o", str(image), "-s", top] + [str(path) for path in sources],
        work / f"{top}.compile.log")
    output = run(["vvp", "-n", str(image), f"+cases={CASES}"], work / f"{top}.log")

    # Icarus goes on after a runtime error, so one in the log voids the run
    if re.search(r"(?m)^(VVP ERROR|ERROR)|\bwarning\b", output, re.I):
        raise BenchError(f"{top} reported a simulator error, see {work / f'{top}.log'}")
    return tally(top, output, work / f"{top}.log")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/decimator")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    require_tools()
    if not (ROOT / CASES).is_file():
        raise BenchError(f"missing case list: {ROOT / CASES}")

    totals = [bench(top, source, work) for top, source in BENCHES.items()]
    print_totals(totals)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"decimator: {error}", file=sys.stderr)
        sys.exit(1)
