"""Datasheet plots from the waveforms of a lock and a demod bench run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from twinloop import blocks, measure, waves
from twinloop.bench_lock import CARRIER_DEG


def lock_plot(folder, output, label):
    wave = waves.read(Path(folder) / "lock.txt", ["time", "v(tp)", "v(tn)", "v(tune)", "v(data)"])
    t = wave["time"]
    rising = measure.crossings(t, wave["v(tp)"] - wave["v(tn)"])
    phase = measure.carrier_phase(rising, blocks.CARRIER_HZ, CARRIER_DEG)
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(rising * 1e9, phase, ".", markersize=1)
    axes[0].set_ylabel("VCO phase, deg mod 180")
    axes[1].plot(t * 1e9, measure.smooth(t, wave["v(tune)"], 2 / blocks.CARRIER_HZ), linewidth=0.6)
    axes[1].set_ylabel("tune, V\n(2-period mean)")
    axes[2].plot(t * 1e9, wave["v(data)"], linewidth=0.8)
    axes[2].set_ylabel("data, V")
    axes[2].set_xlabel("time, ns")
    figure.suptitle(f"Lock transient\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def demod_plot(folder, output, label):
    wave = waves.read(Path(folder) / "demod.txt", ["time", "v(data)", "v(vdd)"])
    t = wave["time"]
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(t * 1e6, wave["v(vdd)"], linewidth=0.6, label="vdd")
    axis.plot(t * 1e6, wave["v(data)"], linewidth=0.8, label="data")
    bits = blocks.pattern_bits()
    edges = 0.5 + 0.1 * np.arange(len(bits) + 1)
    for index, bit in enumerate(bits):
        axis.text(edges[index] + 0.05, 1.3, str(bit), ha="center", fontsize=7)
    axis.set_ylim(-0.1, 1.45)
    axis.set_xlabel("time, us")
    axis.set_ylabel("V")
    axis.legend(loc="lower right", fontsize=7)
    axis.set_title(f"Power-up and the 16-bit pattern (sent bits above)\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["lock", "demod"])
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("label")
    arguments = parser.parse_args()
    {"lock": lock_plot, "demod": demod_plot}[arguments.kind](arguments.folder, arguments.output, arguments.label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, waves.WaveError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
