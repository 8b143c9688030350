# ----------------------------------------------------------------------------
# decimate.py    sinc2 decimation and DC decode
# ----------------------------------------------------------------------------

import numpy as np

from seam.errors import MeasurementError

SETTLE_OUTPUTS = 2
MIN_OUTPUTS    = 4


def ones_density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasurementError("empty bitstream")
    return float(np.mean(bits))


def sinc2_kernel(n):
    """Triangular kernel of length 2n - 1 with unit DC gain."""
    box = np.ones(n)
    return np.convolve(box, box) / n**2


def sinc2_decimate(bits, n=64):
    """Outputs y[k] of the sinc2 filter on 2b - 1, taken every n bits.

    Output k covers bits up to k * n, so y[0] and y[1] still hold the
    filter's start-up transient.
    """
    x = 2.0 * np.asarray(bits, dtype=float) - 1.0
    y = np.convolve(x, sinc2_kernel(n))[: x.size]
    return y[::n]


def dc_decode(bits, n=64):
    """Mean of the settled sinc2 outputs, in full-scale units."""
    settled = sinc2_decimate(bits, n)[SETTLE_OUTPUTS:]
    if settled.size < MIN_OUTPUTS:
        raise MeasurementError(
            f"{len(bits)} bits give {settled.size} settled outputs at "
            f"decimation {n}, at least {MIN_OUTPUTS} are needed")
    return float(np.mean(settled))


def largest_error(decoded, expected):
    """Largest absolute difference and its index."""
    decoded  = np.asarray(decoded, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if decoded.shape != expected.shape or decoded.size == 0:
        raise MeasurementError(
            f"cannot compare {decoded.size} decoded values "
            f"with {expected.size} expected")
    error = np.abs(decoded - expected)
    index = int(np.argmax(error))
    return float(error[index]), index
