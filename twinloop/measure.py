"""Measurements on simulated waveforms: crossings, frequency, carrier phase, lock, bits and power."""

import numpy as np


class MeasureError(ValueError):
    """A measurement that cannot be made from the waveform it was given."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and signal must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds a sample that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must rise from sample to sample")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level on the given edge, interpolated between samples."""
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, start=None, stop=None, level=0.0):
    """Mean frequency in Hz from the rising crossings between start and stop."""
    times = crossings(t, v, level)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]
    if times.size < 3:
        raise MeasureError("fewer than three rising crossings in the window")
    return (times.size - 1) / (times[-1] - times[0])


def wrap(degrees, period=180.0):
    """Angle folded into [-period/2, period/2)."""
    return np.mod(np.asarray(degrees, dtype=float) + period / 2, period) - period / 2


def carrier_phase(times, carrier_hz, carrier_deg=0.0):
    """Phase, modulo 180 degrees, of a signal whose rising zero crossings are at times, against sin(2 pi f t + phi)."""
    times = np.asarray(times, dtype=float)
    return np.mod(-(360.0 * carrier_hz * times + carrier_deg), 180.0)


def circular_mean(degrees, period=180.0):
    """Mean of angles that repeat every period."""
    degrees = np.asarray(degrees, dtype=float)
    if degrees.size == 0:
        raise MeasureError("no angle to average")
    turns = np.exp(2j * np.pi * degrees / period)
    if abs(turns.mean()) < 1e-3:
        raise MeasureError("angles spread evenly, so they have no mean")
    return np.mod(np.angle(turns.mean()) * period / (2 * np.pi), period)


def _kept(times, blanks):
    keep = np.ones(times.shape, dtype=bool)
    for start, stop in blanks:
        keep &= ~((times >= start) & (times < stop))
    return keep


def acquisition(times, phase, final_window, tolerance=20.0, blanks=()):
    """Time at which the phase (degrees, modulo 180) enters and stays within tolerance of its final value.

    The final value is the circular mean over final_window. Samples inside a blank interval are left out.
    Returns (time, final value); time is None when any kept sample of the final window lies outside the
    tolerance, because a loop that beats can pass near its mean phase at the end of the run.
    """
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if times.shape != phase.shape or times.size < 2:
        raise MeasureError("crossing times and phases must be equal arrays of two or more")
    keep = _kept(times, blanks)
    times, phase = times[keep], phase[keep]
    in_final = (times >= final_window[0]) & (times <= final_window[1])
    if np.count_nonzero(in_final) < 3:
        raise MeasureError("fewer than three crossings in the final window")
    final = circular_mean(phase[in_final])
    error = np.abs(wrap(phase - final))
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return times[0], final
    last = outside[-1]
    if times[last] >= final_window[0]:
        return None, final
    share = (error[last] - tolerance) / (error[last] - error[last + 1])
    return times[last] + share * (times[last + 1] - times[last]), final


def kick(times, phase, flips, before=5e-9, after=20e-9):
    """Largest phase excursion (degrees, modulo 180) in the interval after each flip, from its mean just before."""
    times = np.asarray(times, dtype=float)
    phase = np.asarray(phase, dtype=float)
    worst = None
    for flip in flips:
        ahead = (times >= flip - before) & (times < flip)
        later = (times >= flip) & (times < flip + after)
        if np.count_nonzero(ahead) < 3 or np.count_nonzero(later) < 3:
            raise MeasureError(f"too few crossings around the flip at {flip:g} s")
        reference = circular_mean(phase[ahead])
        excursion = np.max(np.abs(wrap(phase[later] - reference)))
        worst = excursion if worst is None else max(worst, excursion)
    if worst is None:
        raise MeasureError("no flip to judge")
    return worst


def ring_ratio(times, phase, flips, span=40e-9, settle=(60e-9, 90e-9), floor=1.0):
    """Ringing of the phase error after each flip: the second extremum over the first, worst over the flips.

    The phase error is the phase (degrees, modulo 180) less its settled value, the circular mean from
    flip + settle[0] to flip + settle[1]. Within span after the flip, the first extremum e1 is the error
    of largest magnitude, and the second is the largest excursion of opposite sign after it. The ratio is
    that excursion over |e1|, or 0 where the error never crosses to the other side. For a damped
    sinusoid it is exp(-pi zeta / sqrt(1 - zeta^2)), so 0.16 is a damping of 0.5. A flip whose first
    extremum is below floor degrees, or with fewer than three samples in either window, fails.
    """
    times, phase = _check(times, phase)
    if span > settle[0] or settle[0] >= settle[1]:
        raise MeasureError("the response span must end before the settled window, which must not be empty")
    worst = None
    for flip in flips:
        late = (times >= flip + settle[0]) & (times < flip + settle[1])
        inside = (times >= flip) & (times < flip + span)
        if np.count_nonzero(late) < 3 or np.count_nonzero(inside) < 3:
            raise MeasureError(f"too few crossings after the flip at {flip:g} s")
        error = wrap(phase[inside] - circular_mean(phase[late]))
        first = int(np.argmax(np.abs(error)))
        if abs(error[first]) < floor:
            raise MeasureError(f"the phase barely moves after the flip at {flip:g} s, so it has no ring to judge")
        opposite = -np.sign(error[first]) * error[first + 1:]
        ratio = max(0.0, float(opposite.max())) / abs(error[first]) if opposite.size else 0.0
        worst = ratio if worst is None else max(worst, ratio)
    if worst is None:
        raise MeasureError("no flip to judge")
    return worst


def sample_bits(t, v, threshold, first_start, bit_period, count, points=(0.3, 0.45, 0.6, 0.75, 0.9)):
    """Logic level (0 or 1) of v at several points of each bit, as an array of count rows."""
    t, v = _check(t, v)
    moments = first_start + bit_period * (np.arange(count)[:, None] + np.asarray(points)[None, :])
    if moments.min() < t[0] or moments.max() > t[-1]:
        raise MeasureError("a bit lies outside the waveform")
    return (np.interp(moments, t, v) > threshold).astype(int)


def bit_errors(samples, sent):
    """Bits with any wrong sample, counted against the sent bits or their inverse, whichever gives fewer."""
    samples = np.asarray(samples)
    sent = np.asarray(sent, dtype=int)
    if samples.ndim != 2 or samples.shape[0] != sent.size:
        raise MeasureError("one row of samples is needed for each sent bit")
    straight = np.any(samples != sent[:, None], axis=1)
    inverse = np.any(samples != (1 - sent)[:, None], axis=1)
    return int(min(straight.sum(), inverse.sum()))


def first_good_bit(samples, sent):
    """Index of the first bit after which every bit is right, under the better polarity; None if the last is wrong."""
    samples = np.asarray(samples)
    sent = np.asarray(sent, dtype=int)
    best = None
    for expected in (sent, 1 - sent):
        wrong = np.nonzero(np.any(samples != expected[:, None], axis=1))[0]
        index = 0 if wrong.size == 0 else wrong[-1] + 1
        if index < sent.size and (best is None or index < best):
            best = index
    return best


def decided_bits(samples, sent):
    """The bits as decided (majority of the samples), in the polarity that best matches sent."""
    decided = (np.asarray(samples).mean(axis=1) > 0.5).astype(int)
    if np.count_nonzero(decided != sent) > np.count_nonzero(decided != 1 - np.asarray(sent)):
        decided = 1 - decided
    return decided


def power_mw(t, volts, amps, start, stop):
    """Mean supply power in mW between start and stop, from the current drawn out of the supply (positive)."""
    t, volts = _check(t, volts)
    t, amps = _check(t, amps)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the power window")
    watts = np.trapezoid(volts[inside] * amps[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    if watts <= 0:
        raise MeasureError("the supply delivers no power; check the sign of the current")
    return 1e3 * watts


def band_cover(windows):
    """Band covered at every temperature: the highest low end and the lowest high end of the windows."""
    if not windows:
        raise MeasureError("no window to combine")
    for low, high in windows.values():
        if not (np.isfinite(low) and np.isfinite(high)) or high <= low:
            raise MeasureError("a window must have a finite low end below its high end")
    return max(low for low, _ in windows.values()), min(high for _, high in windows.values())


def settle_time(t, v, start, tolerance=0.05, tail=0.1):
    """Time after start at which v enters and stays within a share tolerance of its final value.

    The final value is the mean of the last tail share of the run, which must itself lie within the tolerance.
    """
    t, v = _check(t, v)
    last_part = t >= t[-1] - tail * (t[-1] - t[0])
    final = v[last_part].mean()
    if final == 0:
        raise MeasureError("final value is zero, so a relative tolerance means nothing")
    outside = np.abs(v - final) > tolerance * abs(final)
    if np.any(outside & last_part):
        raise MeasureError("still outside the tolerance at the end of the run")
    index = np.nonzero(outside & (t >= start))[0]
    if index.size == 0:
        return 0.0
    return t[index[-1] + 1] - start


def smooth(t, v, span):
    """Moving average over span seconds, for a uniformly sampled waveform."""
    t, v = _check(t, v)
    step = np.median(np.diff(t))
    width = max(1, int(round(span / step)))
    kernel = np.ones(width) / width
    return np.convolve(v, kernel, mode="same")


def lock_window(phase, upper, lower, low=0.30, high=0.70, margin=0.03, bin_width=0.02):
    """Tune voltages at |c| = high and |c| = low, amplitude A and offset Vdc, from the two loop outputs.

    phase is the LO phase against the carrier (radians) over at least one full turn. U - L is fitted as
    2 A cos(phase - phase0) + d on the samples where neither output is clipped (both further than margin
    from the lowest and the highest level reached), which gives the characteristic c = cos(phase - phase0);
    the tune min(U, L) is then read at the two |c|.
    """
    phase = np.asarray(phase, dtype=float)
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    if not (phase.shape == upper.shape == lower.shape) or upper.size < 20:
        raise MeasureError("phase, U and L must be equal arrays of twenty or more samples")
    if np.ptp(phase) < 2 * np.pi:
        raise MeasureError("the LO phase did not turn once")
    bottom = min(upper.min(), lower.min()) + margin
    top = max(upper.max(), lower.max()) - margin
    linear = (np.minimum(upper, lower) > bottom) & (np.maximum(upper, lower) < top)
    if np.count_nonzero(linear) < 10:
        raise MeasureError("too few unclipped samples to fit the characteristic")
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    fit, *_ = np.linalg.lstsq(basis[linear], (upper - lower)[linear], rcond=None)
    amplitude = np.hypot(fit[0], fit[1]) / 2
    if amplitude <= 1e-3:
        raise MeasureError("U and L never differ")
    level = np.abs(np.cos(phase - np.arctan2(fit[1], fit[0])))
    tune = np.minimum(upper, lower)

    def tune_at(value):
        near = np.abs(level - value) < bin_width / 2
        if np.count_nonzero(near) < 2:
            raise MeasureError(f"too few samples near |c| = {value}")
        return float(np.mean(tune[near]))

    offset = tune_at(0.0) if np.any(level < bin_width / 2) else float("nan")
    return tune_at(high), tune_at(low), float(amplitude), offset


def envelope(t, v, span):
    """Largest magnitude of v in consecutive windows of span seconds, at the windows' ends."""
    t, v = _check(t, v)
    edges = np.arange(t[0], t[-1] + span, span)
    index = np.searchsorted(t, edges)
    ends, peaks = [], []
    for start, stop in zip(index[:-1], index[1:]):
        if stop > start:
            ends.append(t[stop - 1])
            peaks.append(np.max(np.abs(v[start:stop])))
    if len(peaks) < 3:
        raise MeasureError("fewer than three windows for the envelope")
    return np.array(ends), np.array(peaks)


def characteristic_peak(phase, upper, lower):
    """LO phase (radians, in [0, 2 pi)) at which U - L peaks, from where U - L crosses zero.

    U - L falls through zero a quarter turn after its peak and rises through zero a quarter turn before
    it. Near a crossing both loop switches are open, so these points are free of the tune node's load.
    """
    phase = np.asarray(phase, dtype=float)
    difference = np.asarray(upper, dtype=float) - np.asarray(lower, dtype=float)
    falling = crossings(phase, difference, 0.0, "fall")
    rising = crossings(phase, difference, 0.0, "rise")
    if falling.size == 0 or rising.size == 0:
        raise MeasureError("U - L does not cross zero both ways")
    estimates = np.concatenate([falling - np.pi / 2, rising + np.pi / 2])
    return np.mod(np.radians(circular_mean(np.degrees(estimates), period=360.0)), 2 * np.pi)




def lock_point(t, upper, lower, window, top, bottom):
    """|c| and tune at the lock point, from the mean of min(U, L) over window.

    top and bottom are the tune voltages at |c| = 0.7 and 0.3 from the static PD characteristic, so a
    tune at top gives 0.7 and one at bottom gives 0.3, with a straight line between and beyond them.
    The window must lie after the loop has settled and away from any flip.
    """
    t, upper = _check(t, upper)
    t, lower = _check(t, lower)
    if not (np.isfinite(top) and np.isfinite(bottom)) or not top < bottom:
        raise MeasureError(f"the tune at |c| = 0.7 ({top}) must lie below that at 0.3 ({bottom})")
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError("fewer than three samples in the lock window")
    times = t[inside]
    tune = float(np.trapezoid(np.minimum(upper, lower)[inside], times) / (times[-1] - times[0]))
    return 0.30 + 0.40 * (bottom - tune) / (bottom - top), tune
