"""Band bench: the trimmed lock window at both ends of the temperature range."""

from twinloop import blocks, measure
from twinloop.bench_lock import trim_band
from twinloop.spice import Bench, run_bench

TEMPERATURES = (-20.0, 85.0)


def window_ends(bench, code, temp):
    """Lowest and highest carrier frequency inside the lock window at one temperature, at the corner's supply."""
    _, amplitude, centre = blocks.vco_frequency(bench, code, 0.18, temp=temp, tag=f"t{temp:g}_")
    top, bottom, gain, offset = blocks.pd_characteristic(bench, amplitude, centre, temp=temp, tag=f"t{temp:g}")
    low = blocks.vco_frequency(bench, code, top, temp=temp, tag=f"low{temp:g}_")[0]
    high = blocks.vco_frequency(bench, code, bottom, temp=temp, tag=f"high{temp:g}_")[0]
    print(f"{temp:g} C: tune {top:.3f} to {bottom:.3f} V (A {gain:.3f} V, Vdc {offset:.3f} V), "
          f"{low / 1e6:.1f} to {high / 1e6:.1f} MHz")
    return low, high


def main():
    bench = Bench()
    code = trim_band(bench)
    windows = {temp: window_ends(bench, code, temp) for temp in TEMPERATURES}
    low, high = measure.band_cover(windows)
    print(f"f_low_mhz = {low / 1e6:.2f}")
    print(f"f_high_mhz = {high / 1e6:.2f}")
    bench.summary()
    return 0


if __name__ == "__main__":
    run_bench(main, "band bench")
