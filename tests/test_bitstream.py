# ----------------------------------------------------------------------------
# test_bitstream.py    output bits, DAC polarity and saturation margin
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import seam

PERIOD = 31.25e-9
VDD    = 1.2


def logic(bits, start, offset, edge=0.1e-9):
    """Piecewise-linear logic waveform that takes bit k from start + k T + offset."""
    time, value = [0.0], [VDD * bits[0]]
    for k, bit in enumerate(bits):
        at = (start + k) * PERIOD + offset
        time += [at, at + edge]
        value += [value[-1], VDD * bit]
    time.append((start + len(bits) + 2) * PERIOD)
    value.append(value[-1])
    return np.array(time), np.array(value)


def phases(bits, start):
    """FB1S and FB1C of a correct DAC: crossed for 1, straight for 0, in the low half."""
    time = np.arange(0, (start + len(bits) + 2) * PERIOD, PERIOD / 40)
    index = np.floor(time / PERIOD).astype(int) - start
    low = np.mod(time, PERIOD) > PERIOD / 2 + 1e-9
    bit = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in index])
    in_run = (index >= 0) & (index < len(bits))
    crossed = VDD * (low & in_run & (bit == 1))
    straight = VDD * (low & in_run & (bit == 0))
    return time, straight, crossed


BITS = [1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 1, 0]


# ----------------------------------------------------------------------------
# Output bits
# ----------------------------------------------------------------------------

def test_bits_are_taken_at_the_edge_that_ends_each_period():
    # DOUT takes bit k on the falling edge inside period k
    time, dout = logic(BITS, 5, PERIOD / 2 + 0.3e-9)
    bits = seam.output_bits(time, dout, PERIOD, 5, len(BITS), VDD)
    assert list(bits) == BITS


def test_one_period_late_reads_shifted_bits():
    time, dout = logic(BITS, 5, PERIOD / 2 + 0.3e-9)
    bits = seam.output_bits(time, dout, PERIOD, 4, len(BITS), VDD)
    assert list(bits[1:]) == BITS[:-1]


def test_truncated_run_fails():
    time, dout = logic(BITS, 5, PERIOD / 2 + 0.3e-9)
    keep = time < 12 * PERIOD
    with pytest.raises(seam.MeasurementError, match="truncated"):
        seam.output_bits(time[keep], dout[keep], PERIOD, 5, len(BITS), VDD)


# ----------------------------------------------------------------------------
# DAC polarity
# ----------------------------------------------------------------------------

def test_matching_phases_give_no_error():
    time, straight, crossed = phases(BITS, 5)
    assert seam.polarity_errors(time, BITS, straight, crossed, PERIOD, 5, VDD) == 0


def test_swapped_phases_are_all_errors():
    time, straight, crossed = phases(BITS, 5)
    assert seam.polarity_errors(time, BITS, crossed, straight, PERIOD, 5, VDD) == len(BITS)


def test_a_period_with_no_pulse_is_an_error():
    time, straight, crossed = phases(BITS, 5)
    dead = (time >= 7 * PERIOD) & (time < 8 * PERIOD)
    straight, crossed = straight.copy(), crossed.copy()
    straight[dead] = 0
    crossed[dead] = 0
    assert seam.polarity_errors(time, BITS, straight, crossed, PERIOD, 5, VDD) == 1


# ----------------------------------------------------------------------------
# Saturation margin
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vds, vdsat, margin", [
    ([0.30, 0.20], [0.10, 0.15], 0.05),
    ([0.20, 0.30], [0.15, 0.10], 0.05),
    ([-0.30, -0.20], [-0.10, -0.15], 0.05),
    ([0.25, -0.40], [0.30, -0.10], -0.05),
    ([-0.40, 0.25], [-0.10, 0.30], -0.05),
])
def test_margin_is_the_smallest_in_either_order_and_sign(vds, vdsat, margin):
    assert seam.saturation_margin(vds, vdsat) == pytest.approx(margin, abs=1e-12)


def test_margin_needs_matching_samples():
    with pytest.raises(seam.MeasurementError):
        seam.saturation_margin([0.3, 0.2], [0.1])


@pytest.mark.parametrize("margins, name, value", [
    ({"xint1.xmcp": 0.040, "xcore.xmn1p": 0.015}, "xcore.xmn1p", 0.015),
    ({"xcore.xmn1p": 0.015, "xint1.xmcp": 0.040}, "xcore.xmn1p", 0.015),
    ({"xint1.xmcp": -0.020, "xcore.xmn1p": 0.015}, "xint1.xmcp", -0.020),
])
def test_smallest_margin_names_its_device_in_either_order(margins, name, value):
    assert seam.smallest_margin(margins) == (name, value)


def test_smallest_margin_of_nothing_fails():
    with pytest.raises(seam.MeasurementError):
        seam.smallest_margin({})


# ----------------------------------------------------------------------------
# X excursion during a pulse
# ----------------------------------------------------------------------------

def bumps(heights, start, rest=0.34):
    """X resting at `rest`, with a triangular bump of heights[k] in the low half of period start + k."""
    time = np.arange(0, (start + len(heights) + 2) * PERIOD, PERIOD / 200)
    x = np.full(time.size, rest)
    for k, height in enumerate(heights):
        middle = (start + k + 0.75) * PERIOD
        x += height * np.clip(1 - np.abs(time - middle) / (PERIOD / 8), 0, None)
    return time, x


def test_excursion_reads_the_largest_bump_either_sign():
    time, x = bumps([0.010, -0.025, 0.018], 4)
    assert seam.pulse_excursion(time, x, PERIOD, 4, 3) == pytest.approx(0.025, rel=0.02)


def test_excursion_is_taken_from_the_rest_level_not_zero():
    time, x = bumps([0.010, 0.020], 4, rest=0.50)
    assert seam.pulse_excursion(time, x, PERIOD, 4, 2) == pytest.approx(0.020, rel=0.02)


def test_excursion_ignores_the_precharge_half():
    time, x = bumps([0.010, 0.010], 4)
    spike = (time > 5.2 * PERIOD) & (time < 5.3 * PERIOD)
    x[spike] += 0.1
    assert seam.pulse_excursion(time, x, PERIOD, 4, 2) == pytest.approx(0.010, rel=0.02)


def test_excursion_of_a_truncated_run_fails():
    time, x = bumps([0.010, 0.020, 0.030], 4)
    keep = time < 6 * PERIOD
    with pytest.raises(seam.MeasurementError):
        seam.pulse_excursion(time[keep], x[keep], PERIOD, 4, 3)


# ----------------------------------------------------------------------------
# Phase non-overlap
# ----------------------------------------------------------------------------

def gates(count, precharge_off, feedback_on, feedback_off, precharge_on, edge=0.05e-9):
    """Precharge and feedback conduction, +-0.6 V about VDD/2, with edges at the
    given delays after (k + 1/2) T (the first two) and (k + 1) T (the last two)."""
    time = [0.0]
    precharge, feedback = [0.6], [-0.6]
    points = []
    for k in range(count + 2):
        half, end = (k + 0.5) * PERIOD, (k + 1) * PERIOD
        points += [(half + precharge_off, "p", -0.6), (half + feedback_on, "f", 0.6),
                   (end + feedback_off, "f", -0.6), (end + precharge_on, "p", 0.6)]
    for at, name, level in sorted(points):
        for t in (at - edge / 2, at + edge / 2):
            time.append(t)
            precharge.append(precharge[-1])
            feedback.append(feedback[-1])
        if name == "p":
            precharge[-1] = level
        else:
            feedback[-1] = level
    return np.array(time), np.array(precharge), np.array(feedback)


def test_gaps_read_both_transitions_apart():
    time, precharge, feedback = gates(6, 0.5e-9, 0.9e-9, 0.6e-9, 1.3e-9)
    into_feedback, into_precharge = seam.non_overlap(time, precharge, feedback, PERIOD, 1, 4)
    assert into_feedback == pytest.approx([0.4e-9] * 4, abs=1e-12)
    assert into_precharge == pytest.approx([0.7e-9] * 4, abs=1e-12)


def test_overlap_reads_negative():
    time, precharge, feedback = gates(6, 0.9e-9, 0.6e-9, 0.6e-9, 0.4e-9)
    into_feedback, into_precharge = seam.non_overlap(time, precharge, feedback, PERIOD, 1, 4)
    assert into_feedback == pytest.approx([-0.3e-9] * 4, abs=1e-12)
    assert into_precharge == pytest.approx([-0.2e-9] * 4, abs=1e-12)


def test_a_period_without_feedback_fails():
    time, precharge, feedback = gates(6, 0.5e-9, 0.9e-9, 0.6e-9, 1.3e-9)
    missing = (time > 2.4 * PERIOD) & (time < 3.4 * PERIOD)
    feedback[missing] = -0.6
    with pytest.raises(seam.MeasurementError):
        seam.non_overlap(time, precharge, feedback, PERIOD, 1, 4)


def test_gaps_of_a_truncated_run_fail():
    time, precharge, feedback = gates(6, 0.5e-9, 0.9e-9, 0.6e-9, 1.3e-9)
    keep = time < 3 * PERIOD
    with pytest.raises(seam.MeasurementError):
        seam.non_overlap(time[keep], precharge[keep], feedback[keep], PERIOD, 1, 4)


def test_gaps_of_garbled_samples_fail():
    time, precharge, feedback = gates(6, 0.5e-9, 0.9e-9, 0.6e-9, 1.3e-9)
    feedback[len(feedback) // 2] = np.nan
    with pytest.raises(seam.MeasurementError):
        seam.non_overlap(time, precharge, feedback, PERIOD, 1, 4)
