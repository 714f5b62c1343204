"""Lock bench: band trim, then acquisition from a VCO started off the carrier."""

import os
import sys

from twinloop import blocks, measure, trim, waves
from twinloop.spice import Bench, run_bench

STOP_S = 500e-9
FLIPS_S = [200e-9, 300e-9, 400e-9]
# preamble bit (unmodulated carrier) then bits 0, 1, 0
SENT = [1, 0, 1, 0]
FINAL_S = 40e-9
CARRIER_DEG = 30.0
TRIM_TEMP = 25.0
TRIM_VDD = 1.2


def trim_band(bench, found=None):
    """Band code at 25 C and 1.20 V that puts the carrier at the middle of the lock window over temperature.

    With found given, the read at the chosen code is stored there as (tune, frequency, amplitude).
    """
    _, amplitude, centre = blocks.vco_frequency(bench, 16, 0.18, temp=TRIM_TEMP, vdd=TRIM_VDD, tag="trim")
    top, bottom, gain, offset = blocks.pd_characteristic(bench, amplitude, centre, temp=TRIM_TEMP, vdd=TRIM_VDD,
                                                         tag="trim")
    middle = (top + bottom) / 2
    print(f"window at 25 C: tune {top:.3f} to {bottom:.3f} V, A {gain:.3f} V, Vdc {offset:.3f} V")
    full = {}

    def read(value):
        full[value] = blocks.vco_frequency(bench, value, middle, temp=TRIM_TEMP, vdd=TRIM_VDD, tag="band")
        return full[value][0]

    code, reads = trim.band_code(read, blocks.CARRIER_HZ - blocks.WINDOW_LIFT_HZ)
    for value in sorted(reads):
        print(f"band code {value}: {reads[value] / 1e6:.1f} MHz")
    if found is not None:
        found.update(tune=middle, frequency=full[code][0], amplitude=full[code][1])
    return code


def lock_run(bench, code, tune, amplitude, carrier_hz=blocks.CARRIER_HZ):
    """Whole macro from a kicked tank and a held tune, carrier on at t = 0."""
    body = (
        "vsupply vdd 0 {vdd}\n"
        "ven en 0 {vdd}\n"
        + blocks.inline()
        + blocks.band_pins(code)
        + blocks.pins("bal", trim.sign_magnitude(0))
        + blocks.modulator(FLIPS_S, carrier_deg=CARRIER_DEG, carrier_hz=carrier_hz)
        + f"* start the tank near its steady swing\nikick tp tn pulse(0 {2e-3 * amplitude / 0.3:.4g} 0 20p 20p 200p 1)\n"
        + f".ic v(tune)={tune:.5f}\n"
        + blocks.OPTIONS
        + f".tran 2p {STOP_S:g} 0 {blocks.STEP_S:g}\n.save v(tp) v(tn) v(data) v(tune) v(xcore.u) v(xcore.l)\n"
        ".control\nrun\n" + blocks.SAVE + "wrdata lock.txt v(tp) v(tn) v(data) v(tune) v(xcore.u) v(xcore.l)\n.endc\n")
    bench.run("lock", body)
    return waves.read(bench.folder / "lock.txt", ["time", "v(tp)", "v(tn)", "v(data)"])


def figures(bench, wave, carrier_hz=blocks.CARRIER_HZ, need_lock=False):
    """Print the lock run's figures and return those that were measured, by name.

    With need_lock set, the kick and the ring ratio are left out of a run whose phase never settled,
    because a beating loop has no flip response to judge.
    """
    found = {}
    t = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    rising = measure.crossings(t, tank)
    phase = measure.carrier_phase(rising, carrier_hz, CARRIER_DEG)

    early = rising[(rising > 0.3e-9) & (rising < 3e-9)]
    if early.size >= 3:
        print(f"start_offset_mhz = {((early.size - 1) / (early[-1] - early[0]) - carrier_hz) / 1e6:.2f}")

    # Judge the acquisition up to the first data edge, so that a slow recovery after a flip is the kick's
    before = rising < FLIPS_S[0]
    settled, final = measure.acquisition(rising[before], phase[before], (FLIPS_S[0] - FINAL_S, FLIPS_S[0]))
    print(f"phase at lock: {final:.1f} deg modulo 180")
    if settled is not None:
        found["acq_ns"] = settled * 1e9
        print(f"acq_ns = {found['acq_ns']:.3f}")
    else:
        print("the phase never settled, so no acquisition time is printed")

    samples = measure.sample_bits(t, wave["v(data)"], bench.vdd / 2, 100e-9, blocks.BIT_S, len(SENT))
    print(f"data samples: {samples.tolist()}")
    found["bit_errors"] = measure.bit_errors(samples, SENT)
    print(f"bit_errors = {found['bit_errors']}")
    if need_lock and settled is None:
        print("no kick_deg or ring_ratio is printed, because the loop never settled")
        return found
    found["kick_deg"] = measure.kick(rising, phase, FLIPS_S)
    print(f"kick_deg = {found['kick_deg']:.2f}")
    found["ring_ratio"] = measure.ring_ratio(rising, phase, FLIPS_S)
    print(f"ring_ratio = {found['ring_ratio']:.3f}")
    return found


def main():
    bench = Bench()
    try:
        offset_hz = float(os.environ["SIGNOFF_FOFF_MHZ"]) * 1e6
    except (KeyError, ValueError):
        print("SIGNOFF_FOFF_MHZ is not set", file=sys.stderr)
        return 2

    # Start the VCO off the carrier from two reads at the corner; the band read serves as one where
    # the corner runs at the trim's own temperature and supply
    known = {}
    code = trim_band(bench, known)

    def read(tune):
        return blocks.vco_frequency(bench, code, tune, tag="tune")

    if (bench.temp, bench.vdd) == (TRIM_TEMP, TRIM_VDD):
        first = (known["tune"], known["frequency"], known["amplitude"])
    else:
        first = (known["tune"],) + read(known["tune"])[:2]
    tune, start_hz, amplitude = blocks.start_tune(read, first, blocks.CARRIER_HZ + offset_hz)
    print(f"start: band {code}, tune {tune:.4f} V gives {start_hz / 1e6:.1f} MHz, swing {amplitude:.3f} V")

    wave = lock_run(bench, code, tune, amplitude)
    figures(bench, wave)
    bench.summary()
    return 0


if __name__ == "__main__":
    run_bench(main, "lock bench")
