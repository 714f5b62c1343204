"""Trim bench: balance search with RF off on one mismatch sample."""

import sys

import numpy as np

from twinloop import blocks, trim, waves
from twinloop.measure import MeasureError
from twinloop.spice import Bench, SimError

READ_S = 6e-9
CARRIES = (15, 31, 47)


def reader(bench):
    """Reads of the data pin and of U - L at a balance code, with RF off and the tank at its DC level."""
    cache = {}

    def read(code):
        if code not in cache:
            name = f"bal_{code:+d}".replace("+", "p").replace("-", "m")
            body = (
                "vsupply vdd 0 {vdd}\n"
                "xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias\n"
                "xpad rf_in pad 0 pad\nrsource rf_in 0 50\n"
                "xbalun pad op on nbal vdd 0 balun\n"
                "xcore op on tank tank tank tank tune data bal0 bal1 bal2 bal3 bal4 bal5 bal6 "
                "vrf vlo npd nsum ncmp ndac vdd 0 core\n"
                "vtank tank 0 0.6\n"
                "xctune tune 0 cap_cmim w=16u l=16u m=1\n"
                + blocks.pins("bal", trim.sign_magnitude(code)) + blocks.OPTIONS
                + f".tran 5p {READ_S:g}\n.save v(data) v(xcore.u) v(xcore.l)\n"
                ".control\nrun\n" + blocks.SAVE + f"wrdata {name}.txt v(data) v(xcore.u) v(xcore.l)\n.endc\n")
            bench.run(name, body, temp=25, vdd=1.2)
            wave = waves.read(bench.folder / f"{name}.txt", ["time", "v(data)", "v(xcore.u)", "v(xcore.l)"])
            late = wave["time"] > READ_S / 2
            cache[code] = (int(np.mean(wave["v(data)"][late]) > 0.6),
                           float(np.mean(wave["v(xcore.u)"][late] - wave["v(xcore.l)"][late])))
        return cache[code]

    return read


def main():
    bench = Bench()
    read = reader(bench)
    code, reads = trim.balance_code(lambda value: read(value)[0])
    print(f"search reads: {dict(sorted(reads.items()))}, chosen code {code}")
    if code <= -63 and read(-63)[0] == 1:
        raise MeasureError("data is 1 even at code -63, so this sample's offset lies beyond the trim range")
    if read(code)[0] != 1:
        raise MeasureError(f"data is 0 even at code {code}, so this sample's offset lies beyond the trim range")
    below = code - 1
    if read(below)[0] != 0:
        raise MeasureError(f"the data pin does not flip between codes {below} and {code}")
    trip = (read(code)[1] + read(below)[1]) / 2
    offset = {value: 1e3 * (read(value)[1] - trip) for value in (code, 0, 63, -63)}
    neighbours = [(value, value + 1) for value in (code - 1, code) if -63 <= value and value + 1 <= 63]
    neighbours += [(sign * low, sign * (low + 1)) for low in CARRIES for sign in (1, -1)]
    step = max(abs(1e3 * (read(b)[1] - read(a)[1])) for a, b in neighbours)
    print(f"offset_mv = {offset[code]:.3f}")
    print(f"untrimmed_mv = {offset[0]:.3f}")
    print(f"offset_top_mv = {offset[63]:.3f}")
    print(f"offset_bottom_mv = {offset[-63]:.3f}")
    print(f"step_mv = {step:.3f}")
    print(f"simulations run: {bench.count}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, MeasureError, waves.WaveError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
