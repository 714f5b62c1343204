"""Levels at the block boundaries, from the levels deck's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

from twinloop import measure, waves

CARRIER_HZ = 2.45e9
# judge the second half of the 80 ns run, after the tank and the filters have settled
START_S = 40e-9

NODES = {
    "rf": ["v(rf_in)"],
    "balun": ["v(xdemod.op)", "v(xdemod.on)"],
    "rfgate": ["v(xdemod.xcore.xpdu.grp)", "v(xdemod.xcore.xpdu.grn)"],
    "tank": ["v(xdemod.tp)", "v(xdemod.tn)"],
    "ct": ["v(xdemod.ct)"],
    "logate": ["v(xdemod.xcore.xpdu.glp)", "v(xdemod.xcore.xpdu.gln)"],
    "if": ["v(xdemod.xcore.ifup)", "v(xdemod.xcore.ifun)", "v(xdemod.xcore.ifdp)", "v(xdemod.xcore.ifdn)"],
    "loop": ["v(xdemod.xcore.u)", "v(xdemod.xcore.l)"],
    "tune": ["v(xdemod.tune)"],
}


def dc_and_swing(t, v, start):
    """Time-weighted mean and half peak-to-peak of v from start to the end of the run."""
    t, v = measure._check(t, v)
    kept = t >= start
    if np.count_nonzero(kept) < 10:
        raise measure.MeasureError("fewer than ten samples after the start of the window")
    t, v = t[kept], v[kept]
    mean = np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    return float(mean), float((v.max() - v.min()) / 2)


def differential_swing(t, positive, negative, start, span=2 / CARRIER_HZ):
    """Largest half difference of a pair after a moving average over span, from start to the end."""
    smoothed = measure.smooth(t, np.asarray(positive) - np.asarray(negative), span)
    kept = np.asarray(t) >= start + span
    if np.count_nonzero(kept) < 10:
        raise measure.MeasureError("fewer than ten samples after the start of the window")
    return float(np.max(np.abs(smoothed[kept])) / 2)


def figures(wave, start=START_S):
    """Boundary levels of the Levels table, each the worst over the nodes of its group."""
    t = wave["time"]
    levels = {group: [dc_and_swing(t, wave[name], start) for name in names] for group, names in NODES.items()}
    if_pairs = [("v(xdemod.xcore.ifup)", "v(xdemod.xcore.ifun)"), ("v(xdemod.xcore.ifdp)", "v(xdemod.xcore.ifdn)")]
    loop = [wave["v(xdemod.xcore.u)"], wave["v(xdemod.xcore.l)"]]
    return {
        "rf_swing_v": levels["rf"][0][1],
        "balun_dc_min_v": min(dc for dc, _ in levels["balun"]),
        "balun_dc_max_v": max(dc for dc, _ in levels["balun"]),
        "balun_swing_min_v": min(swing for _, swing in levels["balun"]),
        "rfgate_dc_v": float(np.mean([dc for dc, _ in levels["rfgate"]])),
        "ct_dc_v": levels["ct"][0][0],
        "tank_swing_min_v": min(swing for _, swing in levels["tank"]),
        "tank_swing_max_v": max(swing for _, swing in levels["tank"]),
        "logate_dc_v": float(np.mean([dc for dc, _ in levels["logate"]])),
        "if_dc_min_v": min(dc for dc, _ in levels["if"]),
        "if_swing_max_v": max(differential_swing(t, wave[p], wave[n], start) for p, n in if_pairs),
        "vdc_v": dc_and_swing(t, (loop[0] + loop[1]) / 2, start)[0],
        "tune_dc_v": levels["tune"][0][0],
    }


def main():
    names = ["time"] + [name for group in NODES.values() for name in group]
    wave = waves.read(Path(os.environ.get("SIGNOFF_DIR", ".")) / "levels.txt", names)
    print(f"levels from {START_S * 1e9:.0f} ns to {wave['time'][-1] * 1e9:.0f} ns")
    for name, value in figures(wave).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, waves.WaveError) as error:
        print(f"levels measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
