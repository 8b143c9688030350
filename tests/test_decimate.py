# ----------------------------------------------------------------------------
# test_decimate.py    sinc2 decode and worst-case pick
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from seam import (MeasurementError, dc_decode, largest_error, ones_density,
                  read_bits, sinc2_kernel)

CASES = Path(__file__).parent / "cases"


def first_order_bits(u, count):
    state, bits = 0.0, np.zeros(count, dtype=np.uint8)
    for k in range(count):
        bits[k] = state >= 0
        state += u - (2.0 * bits[k] - 1)
    return bits


def test_kernel():
    kernel = sinc2_kernel(64)
    assert kernel.size == 127
    assert kernel.sum() == pytest.approx(1, abs=1e-12)
    assert kernel[63] == pytest.approx(1 / 64)
    assert kernel[0] == pytest.approx(1 / 64**2)
    assert np.allclose(kernel, kernel[::-1])


@pytest.mark.parametrize("name, density, decoded", [
    ("bits_075.txt", 0.75,  0.5),
    ("bits_025.txt", 0.25, -0.5),
])
def test_known_density(name, density, decoded):
    bits = read_bits(CASES / name)
    assert ones_density(bits) == density
    assert dc_decode(bits) == pytest.approx(decoded, abs=1e-6)


@pytest.mark.parametrize("u", [0.3, -0.3, 0.0])
def test_first_order_modulator(u):
    assert dc_decode(first_order_bits(u, 16384)) == pytest.approx(u, abs=0.002)


def test_too_few_bits():
    bits = first_order_bits(0.3, 5 * 64 + 1)
    assert dc_decode(bits) == pytest.approx(0.3, abs=0.05)
    with pytest.raises(MeasurementError, match="3 settled outputs"):
        dc_decode(bits[:-1])


@pytest.mark.parametrize("decoded, expected, error, index", [
    ([0.1, -0.3],  [0, 0],      0.3, 1),
    ([-0.3, 0.1],  [0, 0],      0.3, 0),
    ([0.2, -0.3],  [0, 0],      0.3, 1),
    ([-0.3, 0.2],  [0, 0],      0.3, 0),
    ([0.5, 0.02],  [0.49, 0.0], 0.02, 1),
    ([0.02, 0.5],  [0.0, 0.49], 0.02, 0),
])
def test_largest_error(decoded, expected, error, index):
    worst, where = largest_error(decoded, expected)
    assert worst == pytest.approx(error)
    assert where == index


def test_largest_error_length_mismatch():
    with pytest.raises(MeasurementError, match="cannot compare"):
        largest_error([0.1, 0.2], [0.1])
