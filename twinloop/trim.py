"""Production trim: band and balance codes picked from tester-style reads."""

import math
from dataclasses import dataclass


def band_code(read_frequency, target_hz, bits=5):
    """Band code whose frequency lies nearest the target; the frequency falls as the code rises.

    Two reads at a quarter and three quarters of the bank fit 1 / f^2 as a line in the code, because the
    bank adds capacitance in equal steps. The search reads the predicted code and then walks one code
    at a time until two adjacent codes bracket the target, so the pick is that of a full scan.
    """
    top = (1 << bits) - 1
    reads = {}

    def frequency(value):
        if value not in reads:
            reads[value] = read_frequency(value)
            if not reads[value] > 0:
                raise TrimError(f"band code {value} read {reads[value]!r} Hz")
        return reads[value]

    # Predict the code from two reads
    low, high = (top + 1) // 4, 3 * (top + 1) // 4
    if not frequency(low) > frequency(high):
        raise TrimError(f"the frequency does not fall from band code {low} to {high}")
    slope = (frequency(high) ** -2 - frequency(low) ** -2) / (high - low)
    code = min(max(round(low + (target_hz ** -2 - frequency(low) ** -2) / slope), 0), top)

    # Walk toward the target until it is bracketed or the bank ends
    step = 1 if frequency(code) >= target_hz else -1
    while 0 <= code + step <= top:
        if (frequency(code + step) >= target_hz) != (step == 1):
            break
        code += step
    best = min(reads, key=lambda value: abs(reads[value] - target_hz))
    return best, reads


def sign_magnitude(code, bits=7):
    """Pin levels (LSB first) of a signed balance code; the top bit is the sign."""
    limit = (1 << (bits - 1)) - 1
    if not -limit <= code <= limit:
        raise ValueError(f"balance code {code} outside +-{limit}")
    magnitude = abs(code)
    pins = [(magnitude >> bit) & 1 for bit in range(bits - 1)]
    return pins + [1 if code < 0 else 0]


def balance_code(read_data, bits=7):
    """Balance code at which the data pin flips with RF off, by a binary search of bits reads.

    read_data(code) returns the data level (0 or 1) with that code applied. A positive code raises U - L,
    so data goes from 0 to 1 as the code rises. Returns the lowest code read as 1 and the reads.
    """
    limit = (1 << (bits - 1)) - 1
    low, high = -limit - 1, limit
    reads = {}
    while high - low > 1 and len(reads) < bits:
        middle = (low + high + 1) // 2
        reads[middle] = read_data(middle)
        if reads[middle]:
            high = middle
        else:
            low = middle
    return high, reads


class TrimError(ValueError):
    """Balance reads from which no trip or trim code can be taken."""


class BeyondRange(TrimError):
    """The first stage does not cross zero anywhere in the balance range."""


class SeveralCrossings(TrimError):
    """The first stage crosses zero between more than one pair of adjacent codes."""

    def __init__(self, message, codes):
        super().__init__(message)
        self.codes = codes


def _checked(reads):
    if not reads:
        raise TrimError("no balance reads")
    for code, value in reads.items():
        if not isinstance(code, int) or len(value) != 2:
            raise TrimError(f"read {code!r}: {value!r} is not a code with U - L and the first-stage output")
        if not all(math.isfinite(part) for part in value):
            raise TrimError(f"read at code {code} is not finite: {value!r}")
    return sorted(reads)


def predicted_code(reads):
    """Code just below the first-stage trip, interpolated linearly between the codes read so far.

    reads maps a balance code to (U - L, first-stage output); both rise with the code.
    """
    codes = _checked(reads)
    stage = [reads[code][1] for code in codes]
    if stage[0] >= 0 or stage[-1] < 0:
        raise BeyondRange(f"the first stage reads {stage[0]:+.4g} at code {codes[0]} and {stage[-1]:+.4g} at code {codes[-1]}")
    for low, high, below, above in zip(codes, codes[1:], stage, stage[1:]):
        if below < 0 <= above:
            return low + int((high - low) * -below / (above - below))
    raise TrimError("the first stage never rises through zero")


def rising(reads, codes):
    """Longest run of the codes, in order, whose first-stage reads never fall."""
    best = []
    for index, code in enumerate(codes):
        before = [chain for chain in best[:index] if reads[chain[-1]][1] <= reads[code][1]]
        best.append(max(before, key=len, default=[]) + [code])
    return max(best, key=len, default=[])


def extrapolated_code(reads, limit=63, nearest=4):
    """Code just below the first-stage trip from a straight line through the reads nearest to it, inside
    or outside the codes read.

    Only the nearest reads count, because a read that follows a jump of many codes lags its step by a few
    millivolts and would bend a line through every read. Only the longest run of reads that rises with the
    code counts too: where the data comparator turns during a read, its hysteresis pulls the first stage
    down by up to 4 mV.
    """
    codes = rising(reads, _checked(reads))
    if len(codes) < 2:
        raise TrimError("a line needs reads at two codes")
    codes = sorted(sorted(codes, key=lambda code: abs(reads[code][1]))[:nearest])
    stage = [reads[code][1] for code in codes]
    mean_code, mean_stage = sum(codes) / len(codes), sum(stage) / len(stage)
    slope = sum((code - mean_code) * (value - mean_stage) for code, value in zip(codes, stage))
    slope /= sum((code - mean_code) ** 2 for code in codes)
    if not slope > 0:
        raise TrimError(f"the first stage does not rise with the code (slope {slope!r})")
    return min(max(math.floor(mean_code - mean_stage / slope), -limit), limit - 1)


def first_stage_trip(reads):
    """U - L at which the first stage crosses zero, interpolated between the two adjacent codes that bracket it.

    Returns the lower code of the bracket and the trip.
    """
    codes = _checked(reads)
    brackets = [code for code in codes
                if code + 1 in reads and reads[code][1] < 0 <= reads[code + 1][1]]
    if len(brackets) > 1:
        raise SeveralCrossings(f"{len(brackets)} adjacent pairs of codes bracket the first-stage trip, not one",
                               list(range(brackets[0], brackets[-1] + 2)))
    if not brackets:
        raise TrimError("no adjacent pair of codes brackets the first-stage trip")
    low = brackets[0]
    (ul_low, stage_low), (ul_high, stage_high) = reads[low], reads[low + 1]
    return low, ul_low + (ul_high - ul_low) * -stage_low / (stage_high - stage_low)


def trimmed_code(reads):
    """Code of the bracketing pair whose residual, U - L less the first-stage trip, is nearer zero.

    Returns the code, its residual and the trip.
    """
    low, trip = first_stage_trip(reads)
    residual = {code: reads[code][0] - trip for code in (low, low + 1)}
    code = min(residual, key=lambda value: (abs(residual[value]), value))
    return code, residual[code], trip


def largest_step(reads, pairs):
    """Largest change of U - L between the two codes of any pair."""
    missing = [code for pair in pairs for code in pair if code not in reads]
    if missing or not pairs:
        raise TrimError(f"steps need reads at codes {sorted(set(missing))}")
    return max(abs(reads[high][0] - reads[low][0]) for low, high in pairs)


def end_trip(reads, inner=48, end=63):
    """Trip extrapolated from the two reads at the end of the range where the first stage does not cross.

    Returns the end code, its residual and the trip.
    """
    _checked(reads)
    if reads.get(end, (0, -1))[1] < 0 and reads.get(-end, (0, -1))[1] < 0:
        sign = 1
    elif reads.get(end, (0, 1))[1] >= 0 and reads.get(-end, (0, 1))[1] >= 0:
        sign = -1
    else:
        raise TrimError("the first stage crosses zero inside the range")
    outer, near = sign * end, sign * inner
    if outer not in reads or near not in reads:
        raise TrimError(f"extrapolation needs reads at codes {near} and {outer}")
    (ul_outer, stage_outer), (ul_near, stage_near) = reads[outer], reads[near]
    if stage_outer == stage_near:
        raise TrimError(f"the first stage does not change between codes {near} and {outer}")
    trip = ul_outer - stage_outer * (ul_outer - ul_near) / (stage_outer - stage_near)
    return outer, ul_outer - trip, trip


@dataclass
class PinReads:
    """Slow DC sweeps at the operating point, with the LO held at its DC level.

    U - L at codes 0, +63 and -63 with nothing injected; U - L where the first stage crosses zero; and U - L
    where the data pin crosses half the supply, swept upwards and downwards.
    """

    ul_code0: float
    ul_top: float
    ul_bottom: float
    stage_trip: float
    pin_up: float
    pin_down: float


def pin_offsets(reads, ul_zero, trip):
    """Offsets at codes 0, +63 and -63 with the trip taken where the data pin turns.

    ul_zero is U - L at code 0 and trip the first stage's trip, both with the LO running. The data path after
    the first stage moves the trip by the DC sweep's pin trip (the mean of both directions) less its
    first-stage trip, and the codes at the range ends add what they add at the operating point. Returns the
    offsets by code and the pin trip.
    """
    values = [getattr(reads, name) for name in PinReads.__dataclass_fields__] + [ul_zero, trip]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in values):
        raise TrimError(f"pin reads are not all finite numbers: {reads!r}, {ul_zero!r}, {trip!r}")
    if not reads.ul_bottom < reads.ul_code0 < reads.ul_top:
        raise TrimError(f"U - L does not rise from code -63 through 0 to +63: {reads!r}")
    pin_trip = trip + (reads.pin_up + reads.pin_down) / 2 - reads.stage_trip
    offsets = {0: ul_zero - pin_trip,
               63: ul_zero + reads.ul_top - reads.ul_code0 - pin_trip,
               -63: ul_zero + reads.ul_bottom - reads.ul_code0 - pin_trip}
    return offsets, pin_trip
