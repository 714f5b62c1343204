"""Power-up measurements of the whole macro."""

import numpy as np

from twinloop import measure
from twinloop.measure import MeasureError


def amplitude_up(t, diff, share=0.9, span=2e-9, tail=100e-9, least=0.05):
    """Time at which the tank's envelope first reaches share of its level over the last tail seconds.

    Raises MeasureError when the tank never swings more than least volts, because then no VCO is running.
    """
    t = np.asarray(t, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if t.shape != diff.shape or t.size < 2:
        raise MeasureError("time and tank voltage must be equal arrays of two or more")
    if t[-1] - t[0] < tail + span:
        raise MeasureError("the run is shorter than the tail that sets the final amplitude")
    ends, peaks = measure.envelope(t, diff, span)
    final = float(np.median(peaks[ends > t[-1] - tail]))
    if final < least:
        raise MeasureError(f"the tank swings only {final * 1e3:.1f} mV at the end, so the VCO never started")
    reached = np.nonzero(peaks >= share * final)[0]
    return float(ends[reached[0]]), final


def mean_between(t, v, start, stop):
    """Mean of v between start and stop seconds."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    if start >= stop or np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.mean(v[inside]))


def flip_blanks(flips, after):
    """Intervals after each carrier flip in which the phase is left out of the lock time."""
    return [(moment, moment + after) for moment in flips]


def bit_flips(bits, start, bit_s, level=1):
    """Times of the carrier flips that send bits from start, the carrier's sign standing for level before."""
    flips = []
    for index, bit in enumerate(bits):
        if bit != level:
            flips.append(start + index * bit_s)
            level = bit
    return flips


def first_bit_time(samples, sent, first_start, bit_s):
    """Start time of the first bit after which every bit is right, or None when the last bit is wrong."""
    index = measure.first_good_bit(samples, sent)
    return None if index is None else first_start + index * bit_s
