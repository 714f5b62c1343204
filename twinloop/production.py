"""Production trim through the macro's pins."""

from dataclasses import dataclass

import numpy as np

from twinloop import trim
from twinloop.measure import MeasureError, crossings

TARGET_HZ = 2.45e9
START_CODE = 16
BAND_CODES = 32

# band read: carrier on at t = 0, commanded 180 degree flip after the dwell
DWELL_S = 140e-9
SETTLE_S = 40e-9
TURN_WINDOW_S = (10e-9, 40e-9)
READ_S = DWELL_S + TURN_WINDOW_S[1] + 2e-9

# first carrier outside the lock range, and how far to move it while the loop still follows
EDGE_OFFSET_HZ = 150e6
EDGE_WIDEN_HZ = 50e6
EDGE_TRIES = 3
EDGE_READS = 4

# count limits of the searches
SCAN_READS = 6
SECOND_CODE_DISTANCE = 6
NOMINAL_STEP_HZ = 15e6

# Window centre less the lock range's middle, fitted at tt from one transistor run of the edge reads
# and the reference window at band 16 on the repaired schematic; every search prints its own fit
# beside it.
CENTRE_LESS_MIDDLE_HZ = -50.6e6


@dataclass
class Read:
    """What the data pin showed during one band read."""

    kind: str
    half_period_s: float = float("nan")

    @property
    def locked(self):
        return self.kind == "locked"


def classify(t, data, threshold, flip_s=DWELL_S, settle_s=SETTLE_S, turn_window_s=TURN_WINDOW_S):
    """Locked, beating or silent, from the data pin before and after a commanded carrier flip.

    Edges during the dwell mean that the loop beats against the carrier, and their mean spacing is
    half a beat period. A dwell with no edge is read as locked only if the data turns at the flip and
    then stays still; otherwise the carrier is absent or the loop does not follow it.
    """
    t = np.asarray(t, dtype=float)
    data = np.asarray(data, dtype=float)
    if t.ndim != 1 or t.shape != data.shape or t.size < 10 or not np.all(np.isfinite(data)):
        raise MeasureError("data must be a finite waveform of ten or more samples")
    if t[-1] < flip_s + turn_window_s[1]:
        raise MeasureError("the read ends before the window after the flip")
    if np.ptp(t[(t >= settle_s) & (t <= flip_s)]) < 0.5 * (flip_s - settle_s):
        raise MeasureError("too few samples during the dwell")
    edges = np.sort(np.concatenate([crossings(t, data, threshold, "rise"), crossings(t, data, threshold, "fall")]))
    dwell = edges[(edges >= settle_s) & (edges < flip_s - 1e-9)]
    if dwell.size >= 2:
        return Read("beat", float(np.mean(np.diff(dwell))))
    if dwell.size == 1:
        # one edge in the dwell: a beat slower than the dwell can resolve
        return Read("beat", float("inf"))
    before = data[(t >= flip_s - 20e-9) & (t < flip_s - 1e-9)] > threshold
    after = data[(t >= flip_s + turn_window_s[0]) & (t <= flip_s + turn_window_s[1])] > threshold
    if before.size == 0 or after.size == 0:
        raise MeasureError("no samples around the flip")
    if np.all(after == after[0]) and after[0] != before[-1]:
        return Read("locked")
    if np.any(after != after[0]):
        return Read("beat", float("inf"))
    return Read("silent")


def choose_band(middles, target_hz=TARGET_HZ, centre_less_middle_hz=None, codes=BAND_CODES):
    """Band code whose window centre lies nearest the target, from the lock range's middle at two codes."""
    if len(middles) != 2:
        raise MeasureError("the band choice needs the lock range's middle at exactly two codes")
    (first, first_hz), (second, second_hz) = sorted(middles.items())
    step = (first_hz - second_hz) / (second - first)
    if not step > 0:
        raise MeasureError(f"the lock range does not fall as the band code rises ({step / 1e6:.2f} MHz a step)")
    if centre_less_middle_hz is None:
        centre_less_middle_hz = CENTRE_LESS_MIDDLE_HZ
    centre = first_hz + centre_less_middle_hz
    code = first + int(round((centre - target_hz) / step))
    return min(max(code, 0), codes - 1), step


def band_scan(read_band, start=START_CODE, target_hz=TARGET_HZ, reads=SCAN_READS):
    """First band code at which the loop locks to the target carrier, trying codes near each beat's estimate."""
    tried = {}
    queue = [start]
    while queue and len(tried) < reads:
        code = queue.pop(0)
        if code in tried or not 0 <= code < BAND_CODES:
            continue
        result = read_band(code, target_hz)
        tried[code] = result
        if result.locked:
            return code, tried
        if result.kind == "silent":
            raise MeasureError(f"band code {code}: the data pin neither beats nor turns at the flip, so no carrier is seen")
        jump = 1
        if np.isfinite(result.half_period_s):
            jump = max(1, int(round(1 / (2 * result.half_period_s) / NOMINAL_STEP_HZ)))
        queue += [code + jump, code - jump, code + 1, code - 1]
    raise MeasureError(f"no band code locked in {len(tried)} reads: {sorted(tried)}")


def edge(read_band, code, side, inside_hz):
    """One edge of a band code's lock range, between a carrier that locks and one that beats.

    The first read inside the bracket sits where the beat rate puts the edge, then the bracket is
    halved. Every estimate is a read, because a fast beat is averaged by the loop filter and then
    no longer tells the distance to the edge.
    """
    inside, offset = inside_hz, EDGE_OFFSET_HZ
    for _ in range(EDGE_TRIES):
        outside = inside_hz + side * offset
        result = read_band(code, outside)
        if result.kind == "silent":
            raise MeasureError(f"band code {code} at {outside / 1e6:.0f} MHz: no carrier is seen")
        if not result.locked:
            break
        inside, offset = outside, offset + EDGE_WIDEN_HZ
    else:
        raise MeasureError(f"band code {code}: the loop still follows a carrier {offset / 1e6:.0f} MHz away")
    trial = (inside + outside) / 2
    if np.isfinite(result.half_period_s):
        guess = outside - side / (2 * result.half_period_s)
        if (guess - inside) * side > 0:
            trial = guess
    for _ in range(EDGE_READS):
        if read_band(code, trial).locked:
            inside = trial
        else:
            outside = trial
        trial = (inside + outside) / 2
    return trial


def edges_at(read_band, code, inside_hz=TARGET_HZ):
    """Lower and upper edge of one band code's lock range, from a carrier that it locks to."""
    return edge(read_band, code, -1, inside_hz), edge(read_band, code, +1, inside_hz)


def production_trim(read_data, read_band):
    """Balance at the start band code, band with that balance, balance again at the chosen band.

    read_data(band, balance) returns the data level with RF off; read_band(band, balance, carrier_hz)
    returns a Read. Both see only the macro's pins.
    """
    first_balance, _ = trim.balance_code(lambda code: read_data(START_CODE, code))
    print(f"balance at band {START_CODE}: {first_balance}", flush=True)

    def band_read(code, carrier):
        result = read_band(code, first_balance, carrier)
        print(f"band {code} at {carrier / 1e6:.1f} MHz: {result.kind} {result.half_period_s * 1e9:.2f} ns", flush=True)
        return result

    locked, scanned = band_scan(band_read)
    ranges = {locked: edges_at(band_read, locked)}

    # Try the second code on either side, because the band step grows towards the low codes.
    for second in (locked + SECOND_CODE_DISTANCE, locked - SECOND_CODE_DISTANCE):
        expected = sum(ranges[locked]) / 2 - (second - locked) * NOMINAL_STEP_HZ
        if 0 <= second < BAND_CODES and band_read(second, expected).locked:
            break
    else:
        raise MeasureError(f"neither band {locked - SECOND_CODE_DISTANCE} nor {locked + SECOND_CODE_DISTANCE} "
                           "locks where its range should centre")
    ranges[second] = edges_at(band_read, second, expected)
    middles = {code: (low + high) / 2 for code, (low, high) in ranges.items()}
    band, step = choose_band(middles)
    for code, (low, high) in sorted(ranges.items()):
        print(f"band {code}: lock range {low / 1e6:.1f} to {high / 1e6:.1f} MHz", flush=True)
    print(f"band step {step / 1e6:.2f} MHz, chosen band {band}", flush=True)

    final_balance, _ = trim.balance_code(lambda code: read_data(band, code))
    print(f"balance at band {band}: {final_balance}", flush=True)
    return {"first_balance": first_balance, "band": band, "balance": final_balance, "locked": locked,
            "ranges": ranges, "step_hz": step, "scanned": sorted(scanned)}
