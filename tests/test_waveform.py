# ----------------------------------------------------------------------------
# test_waveform.py    wrdata reader, bit sampling and charge
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from seam import (MeasurementError, read_bits, read_wrdata, sample_bits,
                  window_charge)

CASES     = Path(__file__).parent / "cases"
PERIOD    = 31.25e-9
THRESHOLD = 0.6


def mid_period(count):
    return (np.arange(count) + 0.5) * PERIOD


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def test_logic_case_samples_to_its_bits():
    time, qp, qn = read_wrdata(CASES / "wrdata_logic.txt", 2)
    expected = read_bits(CASES / "logic_bits.txt")

    assert time.size == qp.size == qn.size == 130
    assert np.allclose(qp + qn, 1.2)
    assert np.array_equal(sample_bits(time, qp, mid_period(64), THRESHOLD),
                          expected)
    assert np.array_equal(sample_bits(time, qn, mid_period(64), THRESHOLD),
                          1 - expected)


def test_bitstream_formats():
    per_line = read_bits(CASES / "bits_075.txt")
    one_line = read_bits(CASES / "bits_025.txt")

    assert per_line.size == one_line.size == 16384
    assert list(per_line[:4]) == [1, 1, 0, 1]
    assert list(one_line[:4]) == [0, 0, 1, 0]


def test_bitstream_bad_character():
    with pytest.raises(MeasurementError, match="other than 0 and 1"):
        read_bits(CASES / "bits_bad.txt")


@pytest.mark.parametrize("name, message", [
    ("wrdata_truncated.txt",  "3 columns, expected 4"),
    ("wrdata_missing.txt",    "3 columns, expected 4"),
    ("wrdata_nonnumeric.txt", "non-numeric field '1.2000000O"),
    ("wrdata_nan.txt",        "not finite"),
    ("wrdata_backwards.txt",  "time does not increase at row 67"),
    ("wrdata_disagree.txt",   "time column 3 disagrees"),
    ("wrdata_empty.txt",      "file is empty"),
    ("wrdata_absent.txt",     "file is missing"),
])
def test_bad_wrdata(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, 2)


def test_wrong_vector_count():
    with pytest.raises(MeasurementError, match="4 columns, expected 6"):
        read_wrdata(CASES / "wrdata_logic.txt", 3)


# ----------------------------------------------------------------------------
# Sampling
# ----------------------------------------------------------------------------

def test_short_run_fails():
    time, qp, _ = read_wrdata(CASES / "wrdata_short.txt", 2)
    with pytest.raises(MeasurementError, match=r"past the end.*\(truncated"):
        sample_bits(time, qp, mid_period(64), THRESHOLD)


def test_instant_outside_waveform():
    time, qp, _ = read_wrdata(CASES / "wrdata_logic.txt", 2)
    with pytest.raises(MeasurementError, match="past the end"):
        sample_bits(time, qp, [64.01 * PERIOD], THRESHOLD)
    with pytest.raises(MeasurementError, match="before the waveform starts"):
        sample_bits(time + 1e-9, qp, [0.5e-9], THRESHOLD)


def test_guard_band():
    time  = [0.0, 1.0, 2.0]
    level = [0.0, 1.2, 1.2]

    with pytest.raises(MeasurementError, match="bit 1 .* undecided"):
        sample_bits(time, level, [1.5, 0.5], THRESHOLD)
    assert list(sample_bits(time, level, [0.25, 0.75], THRESHOLD)) == [0, 1]
    with pytest.raises(MeasurementError, match="bit 0 .* undecided"):
        sample_bits(time, level, [0.25], THRESHOLD, guard=0.3)


# ----------------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------------

def test_charge_of_exponential():
    peak, tau = 100e-6, 2e-9
    time = np.linspace(0, 10 * tau, 1001)
    current = peak * np.exp(-time / tau)

    stop = 3.333e-9
    assert window_charge(time, current, 0, stop) == pytest.approx(
        peak * tau * (1 - np.exp(-stop / tau)), rel=1e-4, abs=0)

    start = 1.234e-9
    expected = peak * tau * (np.exp(-start / tau) - np.exp(-stop / tau))
    assert window_charge(time, current, start, stop) == pytest.approx(
        expected, rel=1e-4, abs=0)


def test_charge_of_pulse():
    amplitude = -50e-6
    time    = [0, 2e-9, 2.01e-9, 12.01e-9, 12.02e-9, 20e-9]
    current = [0, 0, amplitude, amplitude, 0, 0]

    assert window_charge(time, current, 0, 20e-9) == pytest.approx(
        amplitude * 10.01e-9, rel=1e-12, abs=0)
    assert window_charge(time, current, 2.005e-9, 7.01e-9) == pytest.approx(
        amplitude * 5.00375e-9, rel=1e-12, abs=0)


def test_charge_window_errors():
    time, current = [0, 1e-9, 2e-9], [1, 1, 1]
    with pytest.raises(MeasurementError, match="not before stop"):
        window_charge(time, current, 1e-9, 1e-9)
    with pytest.raises(MeasurementError, match="past the end"):
        window_charge(time, current, 0, 2.5e-9)
    with pytest.raises(MeasurementError, match="before the waveform starts"):
        window_charge(time, current, -1e-9, 1e-9)
