"""Block simulations shared by the command benches."""

import re

import numpy as np

from twinloop import measure, waves
from twinloop.spice import ROOT, SimError

CARRIER_HZ = 2.45e9
# Aim the 25 C window's middle below the carrier, because A falls at 85 C and the window there loses its
# low end; with the centred bank the window held from -20 to 85 C centres 12 to 16 MHz above the 25 C
# middle at tt and ff_hot and about 35 MHz at ss_cold, whose window is the narrowest
WINDOW_LIFT_HZ = 35e6
BIT_S = 100e-9
PATTERN = 0xB385
# -15 dBm available from 50 ohm is 56.2 mV peak across a matched load
SOURCE_PEAK_V = 0.1125

SAVE = "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
# KLU runs the transients a few percent faster than ngspice's default solver. It breaks .noise, so
# keep it out of any noise deck. A 1 Tohm shunt from every node to ground (1 pA at 1 V) lets the
# operating point converge on the ss models, where gmin and source stepping failed and ngspice fell
# back to a transient operating point, which cost up to 50 s a run and started from a ramped state.
OPTIONS = ".option method=gear reltol=1e-4 klu rshunt=1e12\n"

# One step limit for every read and every whole-macro run. The integration lowers an LC oscillator's
# frequency with the step (6.8 MHz more at 8 ps than at 4 ps near 2.28 GHz), so a band trim read and
# a lock run agree only when both take the same step.
STEP_S = 8e-12

# Tune gain near the window's middle at tt, used only to place the second read of the start tune
TUNE_GAIN_HZ_PER_V = 700e6

# Estimated wire from the tank to the core, as in the macro's netlist
TANK_WIRE_F = 25e-15


def pattern_bits(word=PATTERN, count=16):
    """Bits of the test pattern, MSB first."""
    return [(word >> (count - 1 - index)) & 1 for index in range(count)]


def pins(prefix, levels):
    """Voltage sources that hold static logic pins at 0 or vdd."""
    return "".join(f"v{prefix}{index} {prefix}{index} 0 {{{level}*vdd}}\n" for index, level in enumerate(levels))


def band_pins(code):
    return pins("band", [(code >> bit) & 1 for bit in range(5)])


def inline(name="demod", path="cells/demod.spice"):
    """Body of a hand-written subcircuit, placed at the top level so that a bench reaches its inner nets.

    The ports keep their own names, so the bench names its nodes as the macro's ports, except vss,
    which becomes ground. A 0 V source from vss to ground stopped a 2.2 us run with 'timestep too small'.
    """
    text = (ROOT / path).read_text()
    found = re.search(rf"(?ms)^\.subckt {name}\b.*?\n(.*?)^\.ends", text)
    if not found:
        raise SimError(f"no subcircuit {name} in {path}")
    body = re.sub(r"\n\+", " ", found.group(1))
    lines = []
    for line in body.split("\n"):
        if line.strip() and not line.startswith("*"):
            lines.append(" ".join("0" if word == "vss" else word for word in line.split()))
    return "\n".join(lines) + "\n"


def modulator(flips, peak=SOURCE_PEAK_V, carrier_deg=0.0, flip_s=1e-9, carrier_hz=CARRIER_HZ):
    """Bi-phase modulated carrier behind 50 ohm; the carrier sign changes linearly over flip_s at each flip."""
    points = ["0 1"]
    sign = 1
    for moment in flips:
        points.append(f"{moment - flip_s / 2:.6g} {sign}")
        sign = -sign
        points.append(f"{moment + flip_s / 2:.6g} {sign}")
    return (f"vsign sign 0 pwl({' '.join(points)})\n"
            f"bsource source 0 v = {peak} * v(sign) * sin(2*pi*{carrier_hz}*time + {np.radians(carrier_deg):.9g})\n"
            "rsource source rf_in 50\n")


def vco_frequency(bench, code, tune, temp=None, vdd=None, stop=30e-9, tag="", step=STEP_S, options=OPTIONS):
    """Frequency and tank amplitude of the VCO at a band code with its tune held, loaded by the core."""
    name = f"vco_{tag}{code}_{tune:.4f}".replace(".", "p").replace("-", "m")
    body = (
        "vsupply vdd 0 {vdd}\n"
        "xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias\n"
        "xvco tp tn ct tune band0 band1 band2 band3 band4 pvco vdd 0 vco\n"
        "xcoil tp tn ct coil\n"
        "* the whole core as the tank's load, as drawn where it is drawn, with its RF inputs at rest\n"
        "xcore rfq rfq tp tn tn tp coretune data 0 0 0 0 0 0 0 vrf vlo npd nsum ncmp ndac vdd 0 core\n"
        "vrfq rfq 0 0\n"
        "xctune coretune 0 cap_cmim w=16u l=16u m=1\n"
        f"xwtp tp 0 cparasitic C={TANK_WIRE_F:.4g}\nxwtn tn 0 cparasitic C={TANK_WIRE_F:.4g}\n"
        f"vtune tunesource 0 {tune}\nrtune tunesource tune 300\n"
        + band_pins(code) +
        "* kick the tank so that it starts at once\n"
        "ikick tp tn pulse(0 2m 0 20p 20p 200p 1)\n"
        + options +
        f".tran 2p {stop:g} 0 {step:g}\n.save v(tp) v(tn) v(ct)\n"
        ".control\nrun\n" + SAVE + f"wrdata {name}.txt v(tp) v(tn) v(ct)\n.endc\n")
    bench.run(name, body, temp, vdd)
    wave = waves.read(bench.folder / f"{name}.txt", ["time", "v(tp)", "v(tn)"])
    t, diff = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    late = t > stop / 2
    frequency = measure.frequency(t, diff, start=stop / 2)
    return frequency, float(np.max(np.abs(diff[late])) / 2), float(np.mean(wave["v(ct)"][late]))


def _pd_deck(lo_source, stop, name):
    """PD path (bias, pad, balun, core) with the LO from a bench source and a carrier at rf_in."""
    return (
        "vsupply vdd 0 {vdd}\n"
        "xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias\n"
        "xpad rf_in pad 0 pad\n"
        "xbalun pad op on nbal vdd 0 balun\n"
        "xcore op on tp tn tn tp tune data 0 0 0 0 0 0 0 vrf vlo npd nsum ncmp ndac vdd 0 core\n"
        + lo_source +
        "rlop lops tp 100\nrlon lons tn 100\n"
        "* tune node loaded as by the varactors\n"
        "xctune tune 0 cap_cmim w=16u l=16u m=1\n"
        + modulator([]) + OPTIONS +
        f".tran 2p {stop:g} 0 {STEP_S:g}\n.save v(xcore.u) v(xcore.l)\n"
        ".control\nrun\n" + SAVE + f"wrdata {name}.txt v(xcore.u) v(xcore.l)\n.endc\n")


# Turn the held LO phase over 1 ns, because a 0.1 ns turn stopped the KLU solver with 'timestep too
# small' at the jump from |c| = 0.7 to 0.3
PHASE_RAMP_S = 1e-9


def pd_characteristic(bench, lo_peak, lo_dc, temp=None, vdd=None, beat=20e6, hold=30e-9, tag=""):
    """Lock window from the PD and summer characteristic: tune at |c| = 0.7 and 0.3, A and Vdc.

    The LO comes from sources at the tank's measured DC level and swing. A first run turns the LO phase
    once against the carrier and finds where U - L peaks from its zero crossings, which the tune
    node's load does not bend. A second run holds the LO at static phases where c = 0.7, -0.7, 0.3
    and -0.3, each after a step at the same |c| that charges the tune network, and reads min(U, L).
    """
    settle, span = 10e-9, 1.05 / beat
    name = f"pd_{tag}"
    lo_hz = CARRIER_HZ + beat
    sweep = (f"vlop lops 0 sin({lo_dc} {lo_peak} {lo_hz} 0 0 0)\n"
             f"vlon lons 0 sin({lo_dc} {lo_peak} {lo_hz} 0 0 180)\n")
    bench.run(name, _pd_deck(sweep, settle + span, name), temp, vdd)
    wave = waves.read(bench.folder / f"{name}.txt", ["time", "v(xcore.u)", "v(xcore.l)"])
    t = wave["time"]
    upper = measure.smooth(t, wave["v(xcore.u)"], 2 / CARRIER_HZ)
    lower = measure.smooth(t, wave["v(xcore.l)"], 2 / CARRIER_HZ)
    keep = t > settle
    phase = 2 * np.pi * beat * t[keep]
    peak = measure.characteristic_peak(phase, upper[keep], lower[keep])
    zeros = np.abs(np.cos(phase - peak)) < 0.02
    offset = float(np.mean((upper[keep] + lower[keep])[zeros] / 2))

    # Hold each |c| for three steps and read the last two, because the selected branch charges the
    # lag-lead's large capacitor through the series resistor for tens of nanoseconds after a jump.
    static = f"{name}_static"
    levels = [0.70, 0.70, -0.70, 0.30, 0.30, -0.30]
    angles = [peak + np.arccos(level) for level in levels]
    steps = " ".join(f"{index * hold + (PHASE_RAMP_S if index else 0):.6g} {angle:.6f} "
                     f"{(index + 1) * hold:.6g} {angle:.6f}" for index, angle in enumerate(angles))
    held = (f"vlophase lophase 0 pwl({steps})\n"
            f"blop lops 0 v = {lo_dc} + {lo_peak} * sin(2*pi*{CARRIER_HZ}*time + v(lophase))\n"
            f"blon lons 0 v = {lo_dc} - {lo_peak} * sin(2*pi*{CARRIER_HZ}*time + v(lophase))\n")
    bench.run(static, _pd_deck(held, len(levels) * hold, static), temp, vdd)
    wave = waves.read(bench.folder / f"{static}.txt", ["time", "v(xcore.u)", "v(xcore.l)"])
    t = wave["time"]
    tune = []
    for index in range(len(levels)):
        last = (t > (index + 1) * hold - 10e-9) & (t <= (index + 1) * hold)
        tune.append(min(np.mean(wave["v(xcore.u)"][last]), np.mean(wave["v(xcore.l)"][last])))
    top, bottom = (tune[1] + tune[2]) / 2, (tune[4] + tune[5]) / 2
    if not top < bottom:
        raise measure.MeasureError(f"the tune at |c| = 0.7 ({top:.3f} V) is not below that at 0.3 ({bottom:.3f} V)")
    return top, bottom, (bottom - top) / 0.4, offset


def find_tune(read, target_hz, low=0.0, high=0.6, reads=5, tolerance_hz=1e6):
    """Tune at which read(tune)[0] meets target_hz: two reads, then interpolation, at most reads in all.

    The frequency must rise with the tune. Returns the read (tune first) whose frequency lies nearest.
    """
    taken = {}

    def take(tune):
        taken[tune] = read(tune)
        return taken[tune][0]

    def nearest():
        return min(taken, key=lambda tune: abs(taken[tune][0] - target_hz))

    first, second = low + (high - low) / 4, low + (high - low) / 2
    if take(second) <= take(first):
        raise measure.MeasureError(f"the frequency does not rise from tune {first:g} to {second:g} V")
    while len(taken) < reads and abs(taken[nearest()][0] - target_hz) > tolerance_hz:
        # Interpolate between the reads that bracket the target, else extend through the nearest two
        below = [tune for tune in taken if taken[tune][0] < target_hz]
        above = [tune for tune in taken if taken[tune][0] >= target_hz]
        if below and above:
            pair = (max(below), min(above))
        else:
            pair = tuple(sorted(taken, key=lambda tune: abs(taken[tune][0] - target_hz))[:2])
        (t1, f1), (t2, f2) = [(tune, taken[tune][0]) for tune in pair]
        if f1 == f2:
            break
        guess = min(max(t1 + (target_hz - f1) * (t2 - t1) / (f2 - f1), low), high)
        if guess in taken:
            break
        take(guess)
    best = nearest()
    return (best,) + tuple(taken[best])


def start_tune(read, known, target_hz, gain_hz_per_v=TUNE_GAIN_HZ_PER_V, low=0.0, high=0.6):
    """Tune for a VCO start at target_hz, interpolated between a known read and one more.

    known is (tune, frequency, amplitude) of a read at the same band code. The second read sits where
    the nominal tune gain puts the target, and the tune is then interpolated (or extrapolated) along
    the line through both reads. Returns the tune, the frequency that the line gives there and the
    amplitude of the read that lies nearer the target.
    """
    first, first_hz, first_amplitude = known
    second = min(max(first + (target_hz - first_hz) / gain_hz_per_v, low), high)
    if abs(second - first) < 1e-4:
        return first, first_hz, first_amplitude
    second_hz, second_amplitude = read(second)[:2]
    if not (second_hz - first_hz) * (second - first) > 0:
        raise measure.MeasureError(f"the frequency does not rise with the tune from {first:g} to {second:g} V")
    tune = min(max(first + (target_hz - first_hz) * (second - first) / (second_hz - first_hz), low), high)
    frequency = first_hz + (tune - first) * (second_hz - first_hz) / (second - first)
    nearer = first_amplitude if abs(first_hz - target_hz) < abs(second_hz - target_hz) else second_amplitude
    return tune, frequency, nearer


def tune_for(bench, code, target_hz, low=0.0, high=0.6, reads=5, temp=None, vdd=None):
    """Tune voltage at which the VCO runs at target_hz, with a fixed number of reads at most."""
    return find_tune(lambda tune: vco_frequency(bench, code, tune, temp, vdd, tag="tune"), target_hz, low, high, reads)
