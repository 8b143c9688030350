# ----------------------------------------------------------------------------
# sinc3.py    golden model of the sinc3 decimation filter
# ----------------------------------------------------------------------------

from functools import lru_cache
from typing import NamedTuple

import numpy as np

from seam.errors import MeasurementError

FULL_SCALE = 2**36
HOLD       = 7
SETTLING   = 3          # words after a restart with VALID low
LATENCY    = 3          # edges from a word's last sample to its strobe

# floor(0.93 FS), the smallest of the corners' largest stable DC inputs in
# Overload of the SEAM model
OVER_LIMIT = FULL_SCALE * 93 // 100


class Word(NamedTuple):
    edge:  int          # rising CLK edge after which DATA holds the word
    data:  int          # signed, on the full scale of +-2^36
    valid: bool
    over:  bool


def decimation(code):
    """Decimation ratio R of a RATIO code from 0 to 6."""
    if not 0 <= code < HOLD:
        raise MeasurementError(f"RATIO code {code} has no decimation ratio")
    return 64 << code


@lru_cache(maxsize=None)
def kernel(ratio):
    """Integer sinc3 impulse response, three boxes of length R, summing to R^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def fraction(word):
    """A word, or its data, as a fraction of full scale."""
    data = word.data if isinstance(word, Word) else word
    return data / FULL_SCALE


# ----------------------------------------------------------------------------
# Words of a bitstream
# ----------------------------------------------------------------------------

def sinc3_words(bits, code, changes=(), resets=(), chop=0, chop_changes=()):
    """Every word that the RTL emits for a bitstream, in order.

    bits[e] is DOUT at rising CLK edge e, counted from the first edge with
    RST_N high. A change (e, code) puts RATIO at its new code before edge e,
    a CHOP change (e, level) puts CHOP at its new level before edge e, and
    a reset at e releases RST_N before edge e, the edges in reset not being
    part of the stream. CHOP starts at chop.

    The filter restarts at edge 0, at every reset, at every edge where RATIO
    or CHOP differs from the edge before, and at every edge with code 7. A
    restart clears the filter and drops the bit of its own edge, so the
    samples of a segment are the bits from the next edge on. Word n (from 1)
    holds the samples up to n R - 1, with the filter empty before the
    segment, and is strobed at edge n R + 3 of the segment (the restart edge
    being 0), provided that no restart and no end of the stream comes first.
    Words 1 to 3 are strobed with VALID low.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise MeasurementError("a bitstream holds only 0 and 1")
    edges = bits.size
    if not 0 <= code <= HOLD:
        raise MeasurementError(f"RATIO code {code} is not three bits")

    codes = np.full(edges, code, dtype=int)
    for edge, new in sorted(changes):
        if not 0 <= edge < edges or not 0 <= new <= HOLD:
            raise MeasurementError(f"RATIO change to {new} at edge {edge} is outside the stream")
        codes[edge:] = new
    if chop not in (0, 1):
        raise MeasurementError(f"CHOP level {chop} is not one bit")
    levels = np.full(edges, chop, dtype=int)
    for edge, new in sorted(chop_changes):
        if not 0 <= edge < edges or new not in (0, 1):
            raise MeasurementError(f"CHOP change to {new} at edge {edge} is outside the stream")
        levels[edge:] = new
    for edge in resets:
        if not 0 < edge < edges:
            raise MeasurementError(f"reset before edge {edge} is outside the stream")

    restarts = {0} | set(resets)
    restarts |= {edge for edge in range(1, edges) if codes[edge] != codes[edge - 1]}
    restarts |= {edge for edge in range(1, edges) if levels[edge] != levels[edge - 1]}
    restarts |= {edge for edge in range(edges) if codes[edge] == HOLD}
    restarts = sorted(restarts) + [edges]

    words = []
    for start, end in zip(restarts, restarts[1:]):
        if codes[start] == HOLD:
            continue
        words += segment_words(bits[start + 1:end], int(codes[start]), start, end)
    return words


def segment_words(bits, code, start, end):
    ratio = decimation(code)
    taps = kernel(ratio)
    shift = 18 - 3 * code
    samples = np.concatenate([np.zeros(taps.size, dtype=np.int64), 2 * bits.astype(np.int64) - 1])

    words = []
    count = 1
    while start + count * ratio + LATENCY < end:
        last = taps.size + count * ratio - 1
        raw = int(np.dot(taps, samples[last - taps.size + 1:last + 1][::-1]))
        data = raw << shift
        valid = count > SETTLING
        words.append(Word(int(start + count * ratio + LATENCY), data, valid, valid and abs(data) > OVER_LIMIT))
        count += 1
    return words


def valid_words(words):
    return [word for word in words if word.valid]
