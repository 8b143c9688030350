# ----------------------------------------------------------------------------
# test_sinc3.py    golden model of the decimation filter
# ----------------------------------------------------------------------------

import filecmp
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from seam import MeasurementError, fraction, sinc3_words, valid_words
from seam import sinc3

CASES = Path(__file__).parent / "cases"
CODES = range(7)

spec = importlib.util.spec_from_file_location("make_decimator_cases", CASES / "make_decimator_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def settled_edges(code, words=3):
    """Edges up to the strobe of the given number of valid words."""
    return (sinc3.SETTLING + words) * sinc3.decimation(code) + sinc3.LATENCY + 1


def pattern(bits, edges):
    return np.resize(np.array(bits, dtype=np.uint8), edges)


def hogenauer(bits, code):
    """Valid words from integrators and combs that wrap modulo 2^38, as the RTL is built."""
    ratio, modulus = sinc3.decimation(code), 2**38
    integrators, delays, words = [0, 0, 0], [0, 0, 0], []
    for count, bit in enumerate(bits[1:], start=1):
        integrators[0] = (integrators[0] + 2 * int(bit) - 1) % modulus
        integrators[1] = (integrators[1] + integrators[0]) % modulus
        integrators[2] = (integrators[2] + integrators[1]) % modulus
        if count % ratio == 0:
            value = integrators[2]
            for stage in range(3):
                value, delays[stage] = (value - delays[stage]) % modulus, value
            value -= modulus if value >= modulus // 2 else 0
            words.append(value << (18 - 3 * code))
    return words[sinc3.SETTLING:]


# ----------------------------------------------------------------------------
# Known answers at every ratio
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("bits, expected", [
    ([1],          2**36),
    ([0],         -2**36),
    ([0, 1],       0),
    ([1, 1, 0, 1], 2**35),
    ([0, 0, 1, 0], -2**35),
])
def test_known_density(code, bits, expected):
    words = valid_words(sinc3_words(pattern(bits, settled_edges(code)), code))
    assert len(words) == 3
    assert [word.data for word in words] == [expected] * 3
    assert fraction(words[0]) == expected / 2**36


@pytest.mark.parametrize("code", CODES)
def test_constant_streams_wrap_and_still_read_full_scale(code):
    # long enough for the third integrator to pass 2^37
    edges = max(settled_edges(code), 16384)
    for level in (0, 1):
        words = valid_words(sinc3_words(np.full(edges, level), code))
        assert {word.data for word in words} == {(2 * level - 1) * 2**36}
        assert all(word.over for word in words)


@pytest.mark.parametrize("code", CODES)
def test_stream_cut_short_gives_no_word(code):
    edges = settled_edges(code, words=1)
    assert len(valid_words(sinc3_words(np.ones(edges), code))) == 1
    assert valid_words(sinc3_words(np.ones(edges - 1), code)) == []
    assert sinc3_words(np.ones(sinc3.decimation(code) + sinc3.LATENCY), code) == []


@pytest.mark.parametrize("code", [0, 3, 6])
def test_fir_equals_wrapping_integrators_and_combs(code):
    bits = np.random.default_rng(code).integers(0, 2, settled_edges(code, words=4))
    words = valid_words(sinc3_words(bits, code))
    assert [word.data for word in words] == hogenauer(bits, code)


def test_over_threshold_is_exact():
    for target in (sinc3.OVER_LIMIT, sinc3.OVER_LIMIT + 2, -sinc3.OVER_LIMIT, -sinc3.OVER_LIMIT - 2):
        word = valid_words(sinc3_words(cases.threshold_bits(target), 6))[0]
        assert word.data == target
        assert word.over == (abs(target) > sinc3.OVER_LIMIT)
    assert sinc3.OVER_LIMIT == 63909113364


# ----------------------------------------------------------------------------
# VALID after a start, a ratio or CHOP change, a reset and the hold code
# ----------------------------------------------------------------------------

def strobes(words):
    return [(word.edge, word.valid) for word in words]


def test_three_words_held_after_start():
    words = sinc3_words(np.ones(6 * 64 + 4), 0)
    assert strobes(words) == [(67, False), (131, False), (195, False), (259, True), (323, True), (387, True)]


def test_three_words_held_after_ratio_change():
    change = 5 * 64 + 10
    words = sinc3_words(np.ones(change + 5 * 128 + 4), 0, changes=[(change, 1)])
    assert strobes(words) == [(67, False), (131, False), (195, False), (259, True), (323, True)] + [
        (change + n * 128 + 3, n > 3) for n in range(1, 6)]


def test_restart_on_a_strobe_edge_drops_the_word():
    change = 4 * 64 + 3
    words = sinc3_words(np.ones(1000), 0, changes=[(change, 2)])
    assert strobes(words) == [(67, False), (131, False), (195, False),
                              (change + 256 + 3, False), (change + 512 + 3, False)]


def test_change_to_the_same_code_is_no_restart():
    assert sinc3_words(np.ones(600), 1, changes=[(300, 1)]) == sinc3_words(np.ones(600), 1)


def test_three_words_held_after_chop_change():
    change = 5 * 64 + 10
    words = sinc3_words(np.ones(change + 5 * 64 + 4), 0, chop_changes=[(change, 1)])
    assert strobes(words) == [(67, False), (131, False), (195, False), (259, True), (323, True)] + [
        (change + n * 64 + 3, n > 3) for n in range(1, 6)]


@pytest.mark.parametrize("edge", [1, 200, 4 * 128 + 3, 2000])
@pytest.mark.parametrize("chop", [0, 1])
def test_chop_change_restarts_as_a_reset_does(edge, chop):
    bits = np.random.default_rng(5).integers(0, 2, 3000)
    words = sinc3_words(bits, 1, chop=chop, chop_changes=[(edge, 1 - chop)])
    assert words == sinc3_words(bits, 1, resets=[edge])
    assert words != sinc3_words(bits, 1)


def test_chop_level_alone_changes_no_word():
    bits = np.random.default_rng(6).integers(0, 2, 2000)
    assert sinc3_words(bits, 0, chop=1) == sinc3_words(bits, 0)
    assert sinc3_words(bits, 0, chop_changes=[(700, 0), (900, 0)]) == sinc3_words(bits, 0)


def test_chop_toggled_on_consecutive_edges_restarts_twice():
    words = sinc3_words(np.zeros(1000), 0, chop_changes=[(300, 1), (301, 0)])
    assert strobes(words)[4:] == [(301 + n * 64 + 3, n > 3) for n in range(1, 11)]


def test_chop_change_with_ratio_change_or_reset_is_one_restart():
    bits = np.random.default_rng(7).integers(0, 2, 2500)
    assert (sinc3_words(bits, 0, changes=[(400, 1)], chop_changes=[(400, 1)])
            == sinc3_words(bits, 0, changes=[(400, 1)]))
    assert sinc3_words(bits, 0, resets=[400], chop_changes=[(400, 1)]) == sinc3_words(bits, 0, resets=[400])


def test_chop_change_in_hold_gives_no_word():
    words = sinc3_words(np.ones(2000), 7, changes=[(900, 0)], chop_changes=[(500, 1)])
    assert sinc3_words(np.ones(2000), 7, changes=[(900, 0)]) == words
    assert [word.edge for word in words][:1] == [900 + 64 + 3]


def test_three_words_held_after_reset():
    words = sinc3_words(np.zeros(900), 0, resets=[400])
    assert strobes(words)[6:] == [(400 + n * 64 + 3, n > 3) for n in range(1, 8)]


@pytest.mark.parametrize("changes", [[], [(500, 7)], [(10, 0), (11, 7)]])
def test_hold_code_gives_no_valid_word(changes):
    hold = changes[-1][0] if changes else 0
    words = sinc3_words(np.ones(5 * 8192 + 4), 0 if changes else 7, changes=changes)
    assert [word for word in words if word.edge >= hold] == []


# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits, code, changes, resets", [
    ([0, 1, 2],   0, [],        []),
    ([0, 1, 1],   8, [],        []),
    ([0, 1, 1],   0, [(3, 1)],  []),
    ([0, 1, 1],   0, [(1, 9)],  []),
    ([0, 1, 1],   0, [],        [0]),
])
def test_unreadable_input_fails(bits, code, changes, resets):
    with pytest.raises(MeasurementError):
        sinc3_words(bits, code, changes, resets)


@pytest.mark.parametrize("chop, chop_changes", [(2, []), (0, [(3, 1)]), (0, [(-1, 1)]), (0, [(1, 2)])])
def test_unreadable_chop_fails(chop, chop_changes):
    with pytest.raises(MeasurementError):
        sinc3_words([0, 1, 1], 0, chop=chop, chop_changes=chop_changes)


# ----------------------------------------------------------------------------
# Committed vectors
# ----------------------------------------------------------------------------

def test_committed_vectors_are_the_generator_output(tmp_path):
    written = cases.write_cases(cases.Streams(tmp_path / "model"), tmp_path)
    names = [name for name, _ in written] + [cases.LIST]
    matched, mismatched, missing = filecmp.cmpfiles(CASES, tmp_path, names, shallow=False)
    assert (mismatched, missing) == ([], [])
    assert sum(path.stat().st_size for path in CASES.glob("decimator_*.txt")) < 500_000
