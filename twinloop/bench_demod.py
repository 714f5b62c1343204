"""Demodulation bench: the whole macro from power-up through the 16-bit pattern."""

import numpy as np

from twinloop import blocks, measure, trim, waves
from twinloop.bench_lock import trim_band
from twinloop.spice import Bench, run_bench

RAMP_S = 100e-9
DATA_START_S = 500e-9
STOP_S = 2.2e-6
# Tank noise: .noise at tt gives 7.3 pA/sqrt(Hz) across the tank near 2.45 GHz, so a draw every
# 20 ps needs sigma = 7.3p / sqrt(2 * 20p) = 1.15 uA (as in the vco_start deck).
NOISE_RMS_A = 1.15e-6


def demod_run(bench, code):
    flips, level = [], 1
    for index, bit in enumerate(blocks.pattern_bits()):
        if bit != level:
            flips.append(DATA_START_S + index * blocks.BIT_S)
            level = bit
    band = [(code >> bit) & 1 for bit in range(5)]
    balance = trim.sign_magnitude(0)
    # tie the static pins to the ramping supply or to ground, as on the board
    ties = "".join(f"rband{index} band{index} {'vdd' if level else '0'} 1\n" for index, level in enumerate(band))
    ties += "".join(f"rbal{index} bal{index} {'vdd' if level else '0'} 1\n" for index, level in enumerate(balance))
    body = (
        f"vsupply vdd 0 pwl(0 0 {RAMP_S:g} {{vdd}})\n"
        "ren en vdd 1\n"
        + blocks.inline() + ties
        + blocks.modulator(flips)
        + "* tank noise: the transient has no device noise, so the oscillator starts from this draw\n"
        + f"inoise tp tn dc 0 trrandom(2 20p 0 {NOISE_RMS_A:g} 0)\n"
        + blocks.OPTIONS
        + f".tran {blocks.STEP_S:g} {STOP_S:g} 0 {blocks.STEP_S:g}\n.save v(data) i(vsupply) v(vdd)\n"
        ".control\nrun\n" + blocks.SAVE + "wrdata demod.txt v(data) i(vsupply) v(vdd)\n.endc\n")
    bench.run("demod", body)
    return waves.read(bench.folder / "demod.txt", ["time", "v(data)", "i(vsupply)", "v(vdd)"])


def main():
    bench = Bench()
    code = trim_band(bench)
    wave = demod_run(bench, code)
    t = wave["time"]
    sent = [1] + blocks.pattern_bits()
    samples = measure.sample_bits(t, wave["v(data)"], bench.vdd / 2, DATA_START_S - blocks.BIT_S,
                                  blocks.BIT_S, len(sent))
    decided = measure.decided_bits(samples, np.array(sent))
    print("sent:      " + "".join(map(str, sent[1:])))
    print("recovered: " + "".join(map(str, decided[1:])))
    print(f"bit_errors = {measure.bit_errors(samples, sent)}")
    print(f"power_mw = {measure.power_mw(t, wave['v(vdd)'], -wave['i(vsupply)'], DATA_START_S, STOP_S):.3f}")
    bench.summary()
    return 0


if __name__ == "__main__":
    run_bench(main, "demod bench")
