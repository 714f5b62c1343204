"""Lock bench at an edge of the lock window."""

import json
import os
import sys

from twinloop import blocks, measure, waves
from twinloop.bench_lock import STOP_S, figures, lock_run, trim_band
from twinloop.spice import Bench, run_bench

# |c| at each edge of the lock window
EDGES = {"low": 0.30, "high": 0.70}
START_OFFSET_HZ = 10e6
SETTLED_S = (STOP_S - 40e-9, STOP_S)

# The varactor gate bias settles over a few hundred nanoseconds, so the VCO at a held tune runs lower
# late in a lock run than in a 30 ns read. A second read of the edge's tune lasts 400 ns.
SETTLE_READ_S = 400e-9
CARRIERS = ("read", "settled")


def chosen_edge(environ):
    """The edge named by LOCK_EDGE, low for |c| = 0.3 or high for |c| = 0.7."""
    edge = environ.get("LOCK_EDGE", "")
    if edge not in EDGES:
        raise ValueError(f"LOCK_EDGE must be low or high, not {edge!r}")
    return edge


def chosen_carrier(environ):
    """Where LOCK_EDGE_CARRIER puts the carrier: at the edge from the 30 ns reads (read, the default) or the 400 ns read."""
    carrier = environ.get("LOCK_EDGE_CARRIER", "read")
    if carrier not in CARRIERS:
        raise ValueError(f"LOCK_EDGE_CARRIER must be read or settled, not {carrier!r}")
    return carrier


def window(bench, code):
    """Tune and VCO frequency at both edges of the lock window, at the corner's own temperature and supply."""
    _, amplitude, centre = blocks.vco_frequency(bench, code, 0.18, tag="edge_")
    top, bottom, gain, offset = blocks.pd_characteristic(bench, amplitude, centre, tag="edge")
    high_hz = blocks.vco_frequency(bench, code, top, tag="top_")[0]
    low_hz = blocks.vco_frequency(bench, code, bottom, tag="bottom_")[0]
    print(f"window: tune {top:.3f} to {bottom:.3f} V (A {gain:.3f} V, Vdc {offset:.3f} V), "
          f"{high_hz / 1e6:.1f} MHz at |c| = 0.7, {low_hz / 1e6:.1f} MHz at |c| = 0.3")
    return {"high": (top, high_hz), "low": (bottom, low_hz)}, gain, offset


def start_frequency(edge_hz, other_hz, offset_hz=START_OFFSET_HZ):
    """VCO start offset_hz beyond the edge, on the side away from the other edge, so that the loop pulls inward."""
    if edge_hz == other_hz:
        raise measure.MeasureError("the window's two edges have the same frequency")
    return edge_hz + offset_hz if edge_hz > other_hz else edge_hz - offset_hz


def netlist_kind(bench):
    """Whether the core comes from the netlist (drawn) or from the hand-written schematic level."""
    return "schematic" if "cells/core.spice" in bench.upper() else "drawn"


def main():
    try:
        edge = chosen_edge(os.environ)
        carrier = chosen_carrier(os.environ)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 2
    bench = Bench()

    # Trim the band and read the window
    code = trim_band(bench)
    ends, gain, offset = window(bench, code)
    edge_tune, edge_hz = ends[edge]
    other_hz = ends["high" if edge == "low" else "low"][1]
    settled_hz = blocks.vco_frequency(bench, code, edge_tune, stop=SETTLE_READ_S, tag="settled_")[0]
    print(f"edge_read_mhz = {edge_hz / 1e6:.2f}")
    print(f"edge_settled_mhz = {settled_hz / 1e6:.2f}")
    if carrier == "settled":
        edge_hz = settled_hz
    print(f"edge_mhz = {edge_hz / 1e6:.2f}")

    # Start the VCO beyond the carrier
    target_hz = start_frequency(edge_hz, other_hz)
    tune, start_hz, amplitude, _ = blocks.tune_for(bench, code, target_hz)
    print(f"start: band {code}, tune {tune:.4f} V gives {start_hz / 1e6:.1f} MHz "
          f"(aimed at {target_hz / 1e6:.1f} MHz), swing {amplitude:.3f} V")

    # Run the lock transient and measure it
    wave = lock_run(bench, code, tune, amplitude, carrier_hz=edge_hz)
    found = figures(bench, wave, carrier_hz=edge_hz, need_lock=True)
    if "acq_ns" in found:
        branches = waves.read(bench.folder / "lock.txt", ["time", "v(xcore.u)", "v(xcore.l)"])
        found["c_lock"], found["tune_lock_v"] = measure.lock_point(
            branches["time"], branches["v(xcore.u)"], branches["v(xcore.l)"], SETTLED_S, ends["high"][0], ends["low"][0])
        print(f"c_lock = {found['c_lock']:.3f}")
        print(f"tune_lock_v = {found['tune_lock_v']:.4f}")
        print(f"tune read for the edge: {edge_tune:.4f} V")
    else:
        print("no c_lock or tune_lock_v is printed, because the loop never settled")

    # Record the case for the report
    record = {
        "corner": bench.corner, "edge": edge, "carrier": carrier, "band": code, "core": netlist_kind(bench),
        "edge_tune_v": edge_tune, "edge_settled_mhz": settled_hz / 1e6,
        "window_tune_v": [ends["high"][0], ends["low"][0]], "gain_v": gain, "offset_v": offset,
        "window_mhz": [ends["high"][1] / 1e6, ends["low"][1] / 1e6],
        "edge_mhz": edge_hz / 1e6, "start_mhz": start_hz / 1e6, "start_tune_v": tune,
        "figures": found,
    }
    (bench.folder / "lock_edge.json").write_text(json.dumps(record, indent=1) + "\n")
    bench.summary()
    return 0


if __name__ == "__main__":
    run_bench(main, "edge bench")
