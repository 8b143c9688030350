# ----------------------------------------------------------------------------
# bitstream.py    output bits, DAC polarity, margins, excursion, phase gaps
# ----------------------------------------------------------------------------

import numpy as np

from seam.errors import MeasurementError
from seam.waveform import sample_bits


def output_bits(time, dout, period, first, count, vdd):
    """DOUT of periods first .. first + count - 1.

    The bit of period k is captured on the falling edge inside it and is
    valid at the rising edge that ends it, (k + 1) T.
    """
    edges = (np.arange(first, first + count) + 1) * period
    return sample_bits(time, dout, edges, vdd / 2, swing=vdd)


def polarity_errors(time, bits, straight, crossed, period, first, vdd):
    """Periods whose DAC1 phase disagrees with the bit of the same period.

    A bit of 1 must run the crossed phase alone and a bit of 0 the straight
    phase alone, sampled in the middle of the FB half period.
    """
    bits = np.asarray(bits)
    middle = (np.arange(first, first + bits.size) + 0.75) * period
    crossed_on = sample_bits(time, crossed, middle, vdd / 2, swing=vdd)
    straight_on = sample_bits(time, straight, middle, vdd / 2, swing=vdd)
    wrong_phase = crossed_on != bits
    both_or_none = straight_on == crossed_on
    return int(np.sum(wrong_phase | both_or_none))


def saturation_margin(vds, vdsat):
    """Smallest |V_ds| - |V_dsat| over a run, for devices of either type."""
    vds, vdsat = np.asarray(vds, dtype=float), np.asarray(vdsat, dtype=float)
    if vds.shape != vdsat.shape or vds.size == 0:
        raise MeasurementError(f"cannot compare {vds.size} V_ds samples with {vdsat.size} V_dsat samples")
    return float(np.min(np.abs(vds) - np.abs(vdsat)))


def smallest_margin(margins):
    """Name and value of the smallest entry of a {device: margin} mapping."""
    if not margins:
        raise MeasurementError("no stack device to compare")
    name = min(margins, key=margins.get)
    return name, margins[name]


def pulse_excursion(time, x, period, first, count):
    """Largest |x - rest| while the DAC pulses, over periods first .. first + count - 1.

    The rest level of period k is x where CLK falls, (k + 1/2) T, just before
    the feedback phase. The pulse window runs from there to (k + 1) T.
    """
    time, x = np.asarray(time, dtype=float), np.asarray(x, dtype=float)
    starts = (np.arange(first, first + count) + 0.5) * period
    if time.size == 0 or time[0] > starts[0] or time[-1] < starts[-1] + period / 2:
        raise MeasurementError(
            f"waveform does not cover periods {first} to {first + count - 1}")
    rest = np.interp(starts, time, x)
    period_of = np.floor(time / period).astype(int) - first
    low_half = np.mod(time, period) >= period / 2
    in_pulse = low_half & (period_of >= 0) & (period_of < count)
    deviation = np.abs(x[in_pulse] - rest[period_of[in_pulse]])
    return float(np.max(deviation))


def _crossings(time, x, rising):
    """Times at which x crosses zero upwards (rising) or downwards, linearly interpolated."""
    before, after = x[:-1], x[1:]
    found = (before < 0) & (after >= 0) if rising else (before >= 0) & (after < 0)
    index = np.nonzero(found)[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_after(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return inside[0] if inside.size else None


def non_overlap(time, precharge, feedback, period, first, count):
    """Gaps between the precharge and feedback phases over periods first .. first + count - 1.

    precharge and feedback are positive while their switches conduct. CLK
    is high in the first half of each period, so precharge ends and feedback
    starts after (k + 1/2) T, and feedback ends and precharge starts again
    after (k + 1) T. Returns the gaps into feedback and into precharge, in
    seconds, one a period; a gap is negative where the phases overlap.
    """
    time = np.asarray(time, dtype=float)
    precharge = np.asarray(precharge, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if not (time.size == precharge.size == feedback.size) or time.size < 2:
        raise MeasurementError("phase waveforms of unequal or too short length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(precharge)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("phase waveforms hold values that are not numbers")
    if time[0] > first * period or time[-1] < (first + count + 0.5) * period:
        raise MeasurementError(f"phase waveforms do not cover periods {first} to {first + count - 1}")

    edges = {(name, rising): _crossings(time, wave, rising)
             for name, wave in (("precharge", precharge), ("feedback", feedback))
             for rising in (False, True)}
    into_feedback, into_precharge = [], []
    for k in range(first, first + count):
        low = (k + 0.5) * period - period / 4
        high = (k + 1) * period - period / 4
        found = [_first_after(edges[("precharge", False)], low, high),
                 _first_after(edges[("feedback", True)], low, high),
                 _first_after(edges[("feedback", False)], high, high + period / 2),
                 _first_after(edges[("precharge", True)], high, high + period / 2)]
        if any(edge is None for edge in found):
            raise MeasurementError(f"period {k} lacks a phase edge")
        precharge_off, feedback_on, feedback_off, precharge_on = found
        into_feedback.append(feedback_on - precharge_off)
        into_precharge.append(precharge_on - feedback_off)
    return np.array(into_feedback), np.array(into_precharge)
