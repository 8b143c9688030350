# ----------------------------------------------------------------------------
# spectrum.py    windowed FFT and SNDR
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from seam.errors import MeasurementError

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
FULL_SCALE_POWER = 0.5


class Tone(NamedTuple):
    sndr_db:     float
    tone_hz:     float
    signal_dbfs: float


def blackman_harris(length):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * a * np.cos(k * phase)
               for k, a in enumerate(BLACKMAN_HARRIS))


def power_spectrum(samples):
    """One-sided power per bin, so a sine of amplitude A sums to A^2 / 2."""
    window = blackman_harris(samples.size)
    spectrum = np.fft.rfft(samples * window)
    return 2 * np.abs(spectrum) ** 2 / (samples.size * np.sum(window**2))


def sndr(samples, fs, band_hz, tone_span=4, dc_span=4, min_peak_db=20):
    """SNDR, tone frequency and signal level of the largest in-band tone.

    Bins 0 to dc_span are DC and the peak +- tone_span bins are signal. The
    peak bin must stand min_peak_db above the median in-band bin.
    """
    samples = np.asarray(samples, dtype=float)
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("record contains nan or inf")

    # in-band bins
    last = int(band_hz * samples.size / fs)
    if last < dc_span + 2 * tone_span + 2:
        raise MeasurementError(
            f"record of {samples.size} samples is too short: "
            f"{last} bins in the {band_hz:.6g} Hz band")
    power = power_spectrum(samples)
    band = np.arange(dc_span + 1, last + 1)

    # tone
    peak = band[np.argmax(power[band])]
    if power[peak] <= 10 ** (min_peak_db / 10) * np.median(power[band]):
        raise MeasurementError(
            f"no tone stands {min_peak_db} dB above the in-band noise")
    tone = np.arange(max(peak - tone_span, band[0]),
                     min(peak + tone_span + 1, power.size))
    signal = np.sum(power[tone])
    tone_hz = np.sum(tone * power[tone]) / signal * fs / samples.size

    # noise and distortion
    noise = np.sum(power[np.setdiff1d(band, tone)])
    return Tone(sndr_db=float(10 * np.log10(signal / noise)),
                tone_hz=float(tone_hz),
                signal_dbfs=float(10 * np.log10(signal / FULL_SCALE_POWER)))
