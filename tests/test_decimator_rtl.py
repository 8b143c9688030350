# ----------------------------------------------------------------------------
# test_decimator_rtl.py    model bitstreams through the decimator RTL
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from seam import MeasurementError, sinc3_words, valid_words
from seam import decimator_rtl, model

# the conversion bench's record: 5 words of 64 and one bit
CONVERSION_BITS = 5 * 64 + 1


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("decimator")


@pytest.fixture(scope="module")
def image(folder):
    return decimator_rtl.compile_stream(folder)


@pytest.fixture(scope="module")
def bits(folder):
    values = model.ideal_parameters()
    image = model.compile_model(folder / "model")
    record = model.run_model(image, values, "decimator", 6 * 128 + 4, seed=1,
                             dc_input=0.3 * model.full_scale(values))
    return record.bits


@pytest.mark.parametrize("code, length", [(0, CONVERSION_BITS), (0, 6 * 64 + 4), (1, 6 * 128 + 4)])
def test_rtl_words_equal_the_golden_model(folder, image, bits, code, length):
    words = decimator_rtl.rtl_words(bits[:length], code, folder, image)
    assert words == sinc3_words(bits[:length], code)
    assert len(valid_words(words)) == (1 if length == CONVERSION_BITS else 3)
    assert all(abs(word.data / 2**36 - 0.3) < 0.01 for word in valid_words(words))


@pytest.mark.parametrize("code", [0, 1])
def test_chop_level_leaves_the_words_alone(folder, image, bits, code):
    words = decimator_rtl.rtl_words(bits, code, folder, image, chop=1)
    assert words == sinc3_words(bits, code, chop=1) == sinc3_words(bits, code)
    assert len(valid_words(words)) > 0


def test_unreadable_chop_fails(folder, image, bits):
    with pytest.raises(MeasurementError, match="CHOP"):
        decimator_rtl.rtl_words(bits, 0, folder, image, chop=2)


def test_hold_code_gives_no_word(folder, image, bits):
    assert decimator_rtl.rtl_words(bits[:600], 7, folder, image) == []


def test_missing_simulator_fails(folder, monkeypatch):
    monkeypatch.setattr(decimator_rtl.shutil, "which", lambda tool: None)
    with pytest.raises(MeasurementError, match="not found"):
        decimator_rtl.compile_stream(folder / "missing")
