# ----------------------------------------------------------------------------
# __init__.py    SEAM measurement package
# ----------------------------------------------------------------------------

from seam.errors import MeasurementError
from seam.waveform import read_wrdata, read_bits, sample_bits, window_charge
from seam.decimate import (ones_density, sinc2_kernel, sinc2_decimate,
                           dc_decode, largest_error)
from seam.spectrum import Tone, blackman_harris, power_spectrum, sndr
from seam.bitstream import (output_bits, polarity_errors, saturation_margin,
                            smallest_margin, pulse_excursion, non_overlap)
from seam.sinc3 import Word, sinc3_words, valid_words, fraction

__all__ = [
    "MeasurementError",
    "read_wrdata", "read_bits", "sample_bits", "window_charge",
    "ones_density", "sinc2_kernel", "sinc2_decimate", "dc_decode",
    "largest_error",
    "Tone", "blackman_harris", "power_spectrum", "sndr",
    "output_bits", "polarity_errors", "saturation_margin",
    "smallest_margin", "pulse_excursion", "non_overlap",
    "Word", "sinc3_words", "valid_words", "fraction",
]
