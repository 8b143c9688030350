# ----------------------------------------------------------------------------
# test_spectrum.py    Blackman-Harris window and SNDR
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from seam import MeasurementError, blackman_harris, sndr

FS        = 32e6
BAND      = 250e3
LENGTH    = 2**18
TONE_BIN  = 1021
AMPLITUDE = 10 ** (-6 / 20)
SIGMA     = 2e-3


def record(amplitude=AMPLITUDE, frequency=TONE_BIN * FS / LENGTH, offset=0.0):
    noise = np.random.default_rng(1).normal(0, SIGMA, LENGTH)
    time = np.arange(LENGTH) / FS
    return offset + amplitude * np.sin(2 * np.pi * frequency * time) + noise


def analytic_sndr(amplitude):
    return 10 * np.log10(amplitude**2 / 2 / (SIGMA**2 * 2 * BAND / FS))


def test_window():
    window = blackman_harris(8)
    assert window[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert window[4] == pytest.approx(1)
    assert window[1] == pytest.approx(window[7])


def test_coherent_tone():
    result = sndr(record(), FS, BAND)
    assert result.sndr_db == pytest.approx(analytic_sndr(AMPLITUDE), abs=0.5)
    assert result.signal_dbfs == pytest.approx(-6, abs=0.05)
    assert result.tone_hz == pytest.approx(TONE_BIN * FS / LENGTH, rel=1e-9)


def test_double_amplitude_is_caught():
    result = sndr(record(2 * AMPLITUDE), FS, BAND)
    assert result.sndr_db - analytic_sndr(AMPLITUDE) == pytest.approx(
        6.02, abs=0.5)
    assert result.signal_dbfs == pytest.approx(-6 + 6.02, abs=0.05)


def test_dc_offset_is_ignored():
    plain = sndr(record(), FS, BAND)
    offset = sndr(record(offset=0.3), FS, BAND)
    assert offset.sndr_db == pytest.approx(plain.sndr_db, abs=0.01)


def test_tone_between_bins():
    frequency = 100.3e3
    result = sndr(record(frequency=frequency), FS, BAND)
    assert result.tone_hz == pytest.approx(frequency, abs=0.1 * FS / LENGTH)
    assert result.signal_dbfs == pytest.approx(-6, abs=0.05)


def test_bad_records():
    with pytest.raises(MeasurementError, match="nan"):
        sndr(np.append(record()[:-1], np.nan), FS, BAND)
    with pytest.raises(MeasurementError, match="too short"):
        sndr(record()[:1024], FS, BAND)
    with pytest.raises(MeasurementError, match="no tone"):
        sndr(record(amplitude=0), FS, BAND)
    with pytest.raises(MeasurementError, match="no tone"):
        sndr(np.zeros(LENGTH), FS, BAND)
