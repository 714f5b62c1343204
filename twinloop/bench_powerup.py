"""Power-up bench: the whole macro from a supply ramp, with the carrier present or arriving later."""

import json
import os
import sys

import numpy as np

from twinloop import blocks, measure, powerup, trim, waves
from twinloop.bench_demod import NOISE_RMS_A, RAMP_S
from twinloop.bench_lock import trim_band
from twinloop.spice import Bench, run_bench

PRESENT_STOP_S = 1.0e-6
ARRIVING_STOP_S = 1.2e-6
# bits counted from 0.5 us when the carrier is there from the start, as in the demod bench, and
# from 0.2 us after a carrier that arrives later
PRESENT_BITS_S = 0.5e-6
ARRIVING_BITS_DELAY_S = 0.2e-6
FIRST_SAMPLE_S = 0.2e-6
FLIP_BLANK_S = 40e-9
FINAL_S = 60e-9
AVERAGE_S = 20e-9
SAVED = ["v(tp)", "v(tn)", "v(tune)", "v(data)", "v(xcore.u)", "v(xcore.l)"]


def other_end(temp):
    """The far end of the temperature range from a corner's own temperature."""
    return 85.0 if temp < 30 else -20.0


def carrier_sign(flips, arrive_s=None, flip_s=1e-9):
    """PWL points of the carrier's sign: zero before arrive_s, then +1 with the flips."""
    points = ["0 1"] if arrive_s is None else ["0 0", f"{arrive_s:.6g} 0", f"{arrive_s + flip_s:.6g} 1"]
    sign = 1
    for moment in flips:
        points.append(f"{moment - flip_s / 2:.6g} {sign}")
        sign = -sign
        points.append(f"{moment + flip_s / 2:.6g} {sign}")
    return " ".join(points)


def sent_bits(bits_start, stop):
    """The bits of each period from FIRST_SAMPLE_S to stop: ones before bits_start, then the pattern repeated."""
    count = int((stop - FIRST_SAMPLE_S) / blocks.BIT_S + 1e-6)
    lead = int(round((bits_start - FIRST_SAMPLE_S) / blocks.BIT_S))
    pattern = blocks.pattern_bits()
    return [1] * lead + [pattern[index % len(pattern)] for index in range(count - lead)]


def powerup_run(bench, code, temp, carrier_hz, arrive_s, bits_start, stop, name):
    """Whole macro from a 100 ns supply ramp, band pins tied and the balance at code 0."""
    bits = sent_bits(bits_start, stop)
    flips = powerup.bit_flips(bits, FIRST_SAMPLE_S, blocks.BIT_S)
    band = [(code >> bit) & 1 for bit in range(5)]
    ties = "".join(f"rband{index} band{index} {'vdd' if level else '0'} 1\n" for index, level in enumerate(band))
    ties += "".join(f"rbal{index} bal{index} {'vdd' if level else '0'} 1\n"
                    for index, level in enumerate(trim.sign_magnitude(0)))
    body = (
        f"vsupply vdd 0 pwl(0 0 {RAMP_S:g} {{vdd}})\n"
        "ren en vdd 1\n"
        + blocks.inline() + ties
        + f"vsign sign 0 pwl({carrier_sign(flips, arrive_s)})\n"
        + f"bsource source 0 v = {blocks.SOURCE_PEAK_V} * v(sign) * sin(2*pi*{carrier_hz}*time)\n"
        + "rsource source rf_in 50\n"
        + f"inoise tp tn dc 0 trrandom(2 20p 0 {NOISE_RMS_A:g} 0)\n"
        + blocks.OPTIONS
        + f".tran {blocks.STEP_S:g} {stop:g} 0 {blocks.STEP_S:g}\n.save {' '.join(SAVED)}\n"
        ".control\nrun\n" + blocks.SAVE + f"wrdata {name}.txt {' '.join(SAVED)}\n.endc\n")
    bench.run(name, body, temp=temp)
    wave = waves.read(bench.folder / f"{name}.txt", ["time"] + SAVED)
    return wave, bits, flips


def case_figures(bench, wave, bits, flips, carrier_hz, arrive_s, bits_start, stop):
    """Amplitude-up time, tune and VCO there, the beat's tune, lock time, first correct bit and bit errors."""
    found = {}
    t = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    up, swing = powerup.amplitude_up(t, tank)
    found["amplitude_up_ns"] = up * 1e9
    found["swing_v"] = swing / 2
    found["tune_at_up_v"] = powerup.mean_between(t, wave["v(tune)"], up, up + 10e-9)
    found["vco_at_up_mhz"] = measure.frequency(t, tank, start=up, stop=up + 10e-9) / 1e6

    # Lock time from the later of the amplitude and the carrier, flips blanked
    start = max(up, arrive_s or 0.0)
    rising = measure.crossings(t, tank)
    rising = rising[rising > start]
    phase = measure.carrier_phase(rising, carrier_hz)
    blanks = powerup.flip_blanks(flips, FLIP_BLANK_S)
    settled, _ = measure.acquisition(rising, phase, (stop - FINAL_S, stop), blanks=blanks)
    if settled is not None:
        found["lock_ns"] = settled * 1e9
    beat_end = settled if settled is not None else stop
    if beat_end - start > 2 * AVERAGE_S:
        found["beat_tune_v"] = powerup.mean_between(t, wave["v(tune)"], start + AVERAGE_S, beat_end)

    # Bits: the first correct one over the whole run, errors from the counted start with a known bit before
    samples = measure.sample_bits(t, wave["v(data)"], bench.vdd / 2, FIRST_SAMPLE_S, blocks.BIT_S, len(bits))
    first = powerup.first_bit_time(samples, bits, FIRST_SAMPLE_S, blocks.BIT_S)
    if first is not None:
        found["first_bit_ns"] = first * 1e9
    counted = int(round((bits_start - FIRST_SAMPLE_S) / blocks.BIT_S)) - 1
    found["bit_errors"] = measure.bit_errors(samples[counted:], bits[counted:])
    found["bits_counted"] = len(bits) - counted - 1
    return found


def cases(bench, environ):
    """Temperatures and carrier timing that the environment asks for."""
    try:
        carrier_hz = float(environ["POWERUP_CARRIER_MHZ"]) * 1e6
        arrive = environ.get("POWERUP_ARRIVE_NS", "")
        arrive_s = float(arrive) * 1e-9 if arrive else None
    except (KeyError, ValueError) as error:
        raise ValueError(f"POWERUP_CARRIER_MHZ and POWERUP_ARRIVE_NS must be numbers: {error}") from None
    if arrive_s is None:
        temps = [bench.temp, other_end(bench.temp)]
        return carrier_hz, arrive_s, temps, PRESENT_BITS_S, PRESENT_STOP_S
    bits_start = arrive_s + ARRIVING_BITS_DELAY_S
    return carrier_hz, arrive_s, [bench.temp], bits_start, ARRIVING_STOP_S


def main():
    bench = Bench()
    try:
        carrier_hz, arrive_s, temps, bits_start, stop = cases(bench, os.environ)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2

    code = trim_band(bench)
    records = []
    for temp in temps:
        label = f"{carrier_hz / 1e6:.0f} MHz, {temp:g} C" + (f", arriving at {arrive_s * 1e9:.0f} ns" if arrive_s else "")
        print(f"case {label}: band {code}", flush=True)
        record = {"corner": bench.corner, "temp": temp, "vdd": bench.vdd, "carrier_mhz": carrier_hz / 1e6,
                  "arrive_ns": arrive_s * 1e9 if arrive_s else None, "band": code}
        name = f"powerup_t{temp:g}".replace("-", "m")
        try:
            wave, bits, flips = powerup_run(bench, code, temp, carrier_hz, arrive_s, bits_start, stop, name)
            found = case_figures(bench, wave, bits, flips, carrier_hz, arrive_s, bits_start, stop)
        except (measure.MeasureError, waves.WaveError) as error:
            print(f"case {label} failed: {error}")
            record["failed"] = str(error)
        else:
            for key, value in found.items():
                print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
            if "lock_ns" not in found:
                print("the loop never locked, so no lock_ns is printed")
            record["figures"] = found
        records.append(record)
    (bench.folder / "powerup.json").write_text(json.dumps(records, indent=1) + "\n")
    bench.summary()
    return 0 if all("failed" not in record for record in records) else 1


if __name__ == "__main__":
    run_bench(main, "power-up bench")
