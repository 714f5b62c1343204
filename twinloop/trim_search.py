"""Production trim search on the whole macro, against the reference search."""

import json
import os
import re

import numpy as np

from twinloop import blocks, production, trim, waves
from twinloop.bench_band import TEMPERATURES, window_ends
from twinloop.bench_lock import trim_band
from twinloop.spice import Bench, SimError, run_bench

BALANCE_READ_S = 40e-9
STEP = "8p"


def mismatch_header(header, seed):
    """The typical corner's header turned into one mismatch sample, as signoff writes its samples."""
    text, found = re.subn(r"(?m)^(\.lib \S+ (?:mos|res|cap|hbt)_[a-z]+)$", r"\1_mismatch", header)
    if found != 5:
        raise SimError("header does not hold the five corner sections that take mismatch")
    text, found = re.subn(r"seed=\d+", f"seed={seed}", text)
    if found != 1:
        raise SimError("header has no single seed option")
    return text


def macro(band, balance, source, stop, name):
    """Whole macro at 25 C and 1.20 V from a kicked tank, with the pins set and rf_in driven."""
    return (
        "vsupply vdd 0 {vdd}\n"
        "ven en 0 {vdd}\n"
        + blocks.inline()
        + blocks.band_pins(band)
        + blocks.pins("bal", trim.sign_magnitude(balance))
        + source
        + "* start the tank at once, as after a power-up that a tester waits out\n"
        + "ikick tp tn pulse(0 2m 0 20p 20p 200p 1)\n"
        + blocks.OPTIONS
        + f".tran 4p {stop:g} 0 {STEP}\n.save v(data)\n"
        ".control\nrun\n" + blocks.SAVE + f"wrdata {name}.txt v(data)\n.endc\n")


def carrier(frequency, flip_s, peak=blocks.SOURCE_PEAK_V):
    """Unmodulated carrier behind 50 ohm whose sign turns over 1 ns at flip_s."""
    return (f"vsign sign 0 pwl(0 1 {flip_s - 0.5e-9:.6g} 1 {flip_s + 0.5e-9:.6g} -1)\n"
            f"bsource source 0 v = {peak} * v(sign) * sin(2*pi*{frequency:.6g}*time)\n"
            "rsource source rf_in 50\n")


def readers(bench):
    """Reads of the data pin, the only output a tester sees."""

    def read_data(band, balance):
        name = f"data_b{band}_{balance:+d}".replace("+", "p").replace("-", "m")
        bench.run(name, macro(band, balance, "rsource rf_in 0 50\n", BALANCE_READ_S, name), temp=25, vdd=1.2)
        wave = waves.read(bench.folder / f"{name}.txt", ["time", "v(data)"])
        late = wave["time"] > BALANCE_READ_S - 10e-9
        return int(np.mean(wave["v(data)"][late]) > 0.6)

    def read_band(band, balance, frequency):
        name = f"band_b{band}_{frequency / 1e6:.0f}"
        source = carrier(frequency, production.DWELL_S)
        bench.run(name, macro(band, balance, source, production.READ_S, name), temp=25, vdd=1.2)
        wave = waves.read(bench.folder / f"{name}.txt", ["time", "v(data)"])
        return production.classify(wave["time"], wave["v(data)"], 0.6)

    return read_data, read_band


def window_centre(bench, code):
    """Carrier frequency at the middle of the lock window at one band code, at 25 C and 1.20 V."""
    _, amplitude, centre = blocks.vco_frequency(bench, code, 0.18, temp=25, vdd=1.2, tag="fit")
    top, bottom, _, _ = blocks.pd_characteristic(bench, amplitude, centre, temp=25, vdd=1.2, tag="fit")
    return blocks.vco_frequency(bench, code, (top + bottom) / 2, temp=25, vdd=1.2, tag="centre")[0]


def main():
    bench = Bench()
    seed = os.environ.get("TRIM_SEARCH_SEED")
    if seed:
        bench.header = mismatch_header(bench.header, int(seed))
        print(f"mismatch sample {seed}")

    read_data, read_band = readers(bench)
    result = production.production_trim(read_data, read_band)
    reference = trim_band(bench)
    locked = result["locked"]
    low, high = result["ranges"][locked]
    centre = window_centre(bench, locked)
    print(f"centre_less_middle_mhz = {(centre - (low + high) / 2) / 1e6:.2f}")
    windows = {temp: window_ends(bench, result["band"], temp) for temp in TEMPERATURES}

    summary = {
        "corner": bench.corner, "seed": seed or "", "band": result["band"], "reference_band": reference,
        "first_balance": result["first_balance"], "balance": result["balance"],
        "step_mhz": result["step_hz"] / 1e6, "scanned": result["scanned"],
        "ranges_mhz": {str(code): [edge / 1e6 for edge in edges] for code, edges in result["ranges"].items()},
        "centre_less_middle_mhz": (centre - (low + high) / 2) / 1e6,
        "windows_mhz": {f"{temp:g}": [edge / 1e6 for edge in ends] for temp, ends in windows.items()},
        "simulations": bench.count,
    }
    (bench.folder / "trim_search.json").write_text(json.dumps(summary, indent=1))
    print(f"band {result['band']} against the reference search's {reference}, "
          f"balance {result['first_balance']} then {result['balance']}")
    bench.summary()
    return 0


if __name__ == "__main__":
    run_bench(main, "trim search")
