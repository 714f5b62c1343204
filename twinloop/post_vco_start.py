"""VCO start-up time and device stress, from the vco_start deck's waveforms."""

import os
import re
import sys
from pathlib import Path

from twinloop import measure, stress, waves

# envelope window, a little over one period at 2.45 GHz
WINDOW_S = 0.5e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = waves.read(folder / "vco_start.txt", ["time", "v(tp)", "v(tn)"])
    t = wave["time"]
    ends, peaks = measure.envelope(t, wave["v(tp)"] - wave["v(tn)"], WINDOW_S)
    if peaks[-1] < 0.1:
        raise measure.MeasureError(f"the tank swings only {peaks[-1]:.3f} V at the end, so it never started")
    print(f"final differential swing: {peaks[-1]:.3f} V peak")
    print(f"start_ns = {measure.settle_time(ends, peaks, 0.0, tolerance=0.10) * 1e9:.2f}")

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
