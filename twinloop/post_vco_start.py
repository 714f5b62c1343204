"""VCO start-up time and device stress, from the vco_start deck's waveforms."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from twinloop import measure, stress, waves

# envelope window, a little over one period at 2.45 GHz
WINDOW_S = 0.5e-9
# final swing over the last few periods
SWING_SPAN_S = 2e-9


def side_swing(t, v, span=SWING_SPAN_S):
    """Final peak of one tank side's AC swing: half its peak-to-peak over the last span seconds."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    # reject a garbled waveform before any statistics are taken
    measure.crossings(t, v - np.mean(v))
    last = t >= t[-1] - span
    if t[-1] - t[0] < span or np.count_nonzero(last) < 20:
        raise measure.MeasureError("too few samples in the last swing window")
    side = v[last] - np.mean(v[last])
    if measure.crossings(t[last], side).size < 3:
        raise measure.MeasureError("the tank side does not oscillate in the last swing window")
    return float((np.max(side) - np.min(side)) / 2)


def larger_swing(t, positive, negative, span=SWING_SPAN_S):
    """Larger of the two tank sides' final swings."""
    return max(side_swing(t, positive, span), side_swing(t, negative, span))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = waves.read(folder / "vco_start.txt", ["time", "v(tp)", "v(tn)"])
    t = wave["time"]
    ends, peaks = measure.envelope(t, wave["v(tp)"] - wave["v(tn)"], WINDOW_S)
    if peaks[-1] < 0.1:
        raise measure.MeasureError(f"the tank swings only {peaks[-1]:.3f} V at the end, so it never started")
    print(f"final differential swing: {peaks[-1]:.3f} V peak")
    print(f"start_ns = {measure.settle_time(ends, peaks, 0.0, tolerance=0.10) * 1e9:.2f}")
    print(f"final swing a side: tp {side_swing(t, wave['v(tp)']):.4f} V, tn {side_swing(t, wave['v(tn)']):.4f} V")
    print(f"swing_v = {larger_swing(t, wave['v(tp)'], wave['v(tn)']):.4f}")

    deck = (folder / "run.sp").read_text()
    line = re.search(r"(?im)^xvco\s.*$", deck)
    if not line:
        raise measure.MeasureError("the deck places no xvco")
    value, device, pair = stress.largest((folder / "cells.spice").read_text(), "vco", line.group(0), wave)
    print(f"largest stress on {device}, between {pair[0]} and {pair[1]}")
    print(f"vmax_v = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, waves.WaveError, OSError) as error:
        print(f"vco_start measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
