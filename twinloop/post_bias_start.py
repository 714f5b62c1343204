"""Settling time of the bias reference after the supply ramp, from the bias_start deck's waveform."""

import os
import sys
from pathlib import Path

from twinloop import measure, waves

RAMP_S = 100e-9


def main():
    wave = waves.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "bias_start.txt", ["time", "v(xbias.ns)"])
    settled = measure.settle_time(wave["time"], wave["v(xbias.ns)"], RAMP_S, tolerance=0.05)
    print(f"settle_ns = {settled * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, waves.WaveError) as error:
        print(f"bias_start measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
