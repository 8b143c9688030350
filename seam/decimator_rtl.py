# ----------------------------------------------------------------------------
# decimator_rtl.py    bitstreams through the decimator RTL in Icarus
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from seam.errors import MeasurementError
from seam.sinc3 import HOLD, Word

ROOT    = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tb/decimator_stream_tb.sv", ROOT / "rtl/decimator.sv"]
TOP     = "decimator_stream_tb"

WORD = re.compile(r"^word (\d+) ([01]) ([01]) (-?\d+)$")


def compile_stream(folder):
    """Compile the decimator and its stream bench into a folder, once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} not found")
    for source in SOURCES:
        if not source.is_file():
            raise MeasurementError(f"missing source: {source}")
    image = folder / f"{TOP}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", TOP] + [str(source) for source in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasurementError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return image


def rtl_words(bits, code, folder, image=None, chop=0):
    """Every word that the RTL strobes for a bitstream at one RATIO code and CHOP level.

    bits[e] is DOUT at rising CLK edge e after reset release, as in
    seam.sinc3.sinc3_words, so bit 0 is dropped by the restart. The words
    come back as sinc3.Word, valid or not, in order.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("a bitstream holds only 0 and 1")
    if not 0 <= code <= HOLD:
        raise MeasurementError(f"RATIO code {code} is not three bits")
    if chop not in (0, 1):
        raise MeasurementError(f"CHOP level {chop} is not one bit")
    folder = Path(folder)
    image = Path(image) if image else compile_stream(folder)

    stream = folder / "decimator_stream.txt"
    stream.write_text("// bitstream for tb/decimator_stream_tb.sv, one edge a line\n"
                      + "".join(f"{int(bit)}\n" for bit in bits))
    done = subprocess.run(["vvp", "-n", str(image), f"+bits={stream}", f"+edges={bits.size}", f"+ratio={code}",
                           f"+chop={int(chop)}"],
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "decimator_stream.log").write_text(output)
    if done.returncode != 0 or re.search(r"(?m)^(FAIL|ERROR|VVP ERROR)", output) or re.search("warning", output, re.I):
        raise MeasurementError(f"decimator stream run failed, see {folder / 'decimator_stream.log'}")

    words = [Word(int(edge), int(data), valid == "1", over == "1")
             for edge, valid, over, data in (match.groups() for match in map(WORD.match, output.splitlines())
                                             if match)]
    count = re.findall(r"(?m)^words = (\d+)$", output)
    if f"{TOP} done" not in output or len(count) != 1 or int(count[0]) != len(words):
        raise MeasurementError(f"decimator stream run did not finish, see {folder / 'decimator_stream.log'}")
    return words
