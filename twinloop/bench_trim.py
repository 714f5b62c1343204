"""Trim bench: balance search with RF off on one mismatch sample."""

import re
import sys
from dataclasses import dataclass

from twinloop import blocks, trim
from twinloop.spice import ROOT, Bench, SimError, run_bench

VDD = 1.2
TRIM_TEMP = 25.0
BAND_CODE = 16
# With RF off both branches rest at Vdc, and so does the tune
VCO_TUNE_V = 0.45
CARRIES = (15, 31, 47)
# Every end and carry code is read right after its neighbour below, so that its first-stage read follows a
# one-code step and has settled
SWEEP = [-63, -62, -48, -47, -32, -31, -16, -15, 0, 1, 15, 16, 31, 32, 47, 48, 62, 63]
# U - L settles to 0.05 mV within 4 ns of a code change, the major carry included; the first-stage
# output needs 6 ns after the LO starts
TRIP_START_HOLD_S = 6e-9
HOLD_S = 4e-9
START_HOLD_S = TRIP_START_HOLD_S + HOLD_S
# The drawn comparator's first stage carries its wiring and settles more slowly; at 4 ns the reads
# that bracket the trip went up and down by 1 mV in one sample, so they hold each code 8 ns
TRIP_HOLD_S = 8e-9
# At the sign change both U and L step, and the first stage lagged by up to 5 mV of U - L after 4 ns
SIGN_HOLD_S = 16e-9
EDGE_S = 50e-12
WINDOW_PERIODS = 2
STEP_S = 16e-12
EXTRA_RUNS = 2
# Away from 25 C and 1.20 V only the held offset is judged, so the trim there predicts the trip from three
# reads 16 codes apart, the widest jump that leaves U and L clear of the switch comparator
COARSE = [-16, 0, 16]
# Runs that a coarse search may add after its usual ones
RESCUE_RUNS = 2
# Codes read either side of the trimmed code at the corner's supply and temperature
HELD_SPAN = 2
# With RF off the LO's frequency does not matter and its swing barely does: 5 % more swing moves U - L by
# 0.04 mV and the first-stage trip by under 0.01 mV (an ff_hot sample's held reads). The kicked tank is at
# its swing within 2 ns and then sinks by up to 7 % over 20 ns at ss_cold, so a 6 ns read, which costs a
# quarter of a 20 ns one, is enough
LO_READ_S = 6e-9
LO_STEP_S = 16e-12


# The trim bench keeps ngspice's own operating point, without the node shunt of the other benches: with
# the shunt in its LO read the swing at ss moved by up to 2 %, and in ss_cold sample 35 the data
# comparator then turned during the bracket read just above the trip, kicked the first stage, and no
# adjacent pair of codes bracketed the trip
READ_OPTIONS = ".option method=gear reltol=1e-4 klu\n"

# The data pin's trip comes from DC sweeps of a current from L into U at the operating point, where U - L
# moves about 0.52 mV per uA at tt: 10 uA steps over +-300 uA (+-150 mV of U - L, past the 3-sigma offset
# and the balance range) find the turn, and 0.2 uA steps (about 0.1 mV) over 11 uA either side place it.
# The sweep is DC, so the shunt that lets an operating point converge on the ss models costs nothing here
PIN_SPAN_A = 300e-6
PIN_COARSE_A = 10e-6
PIN_WINDOW_A = 11e-6
PIN_FINE_A = 0.2e-6
PIN_OPTIONS = ".option method=gear reltol=1e-4 klu rshunt=1e12\n"


@dataclass
class LocalOscillator:
    frequency: float
    amplitude: float
    centre: float


def crosses_sign(low, high):
    """Whether a step between two codes flips the sign pin, which steps both U and L."""
    return trim.sign_magnitude(low)[-1] != trim.sign_magnitude(high)[-1]


def holds(codes, start, hold=HOLD_S, sign_hold=None):
    """Hold time of each code; the first read also waits for the LO to start.

    With sign_hold, a code reached across the sign change holds that long.
    """
    times = [start]
    for previous, code in zip(codes, codes[1:]):
        times.append(sign_hold if sign_hold and crosses_sign(previous, code) else hold)
    return times


def settled_codes(codes, times, hold=START_HOLD_S):
    """Codes whose first-stage read has settled within one transient.

    A read settles when it holds at least hold, or when it follows a one-code step that keeps the sign.
    A jump of several codes leaves the drawn first stage short of its final output after 4 ns.
    """
    if len(codes) != len(times) or not codes:
        raise ValueError(f"{len(codes)} codes against {len(times)} hold times")
    settled = [codes[0]] if times[0] >= hold else []
    for previous, code, time in zip(codes, codes[1:], times[1:]):
        if time >= hold or (code - previous == 1 and not crosses_sign(previous, code)):
            settled.append(code)
    return settled


def pin_sources(codes, times, vdd=VDD):
    """Piecewise-linear pin sources that step through the codes, one hold each."""
    levels = [trim.sign_magnitude(code) for code in codes]
    lines = []
    for pin in range(7):
        points = [f"0 {vdd * levels[0][pin]:g}"]
        moment = 0.0
        for index in range(1, len(codes)):
            moment += times[index - 1]
            points.append(f"{moment:.6g} {vdd * levels[index - 1][pin]:g} "
                          f"{moment + EDGE_S:.6g} {vdd * levels[index][pin]:g}")
        lines.append(f"vbal{pin} bal{pin} 0 pwl({' '.join(points)})\n")
    return "".join(lines)


def measured(log, name):
    """Value of a measure that ngspice printed with its span after it."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s", log)
    if len(found) != 1:
        raise SimError(f"{len(found)} values printed for {name}, not one")
    return float(found[0])


def macro(core="xcore op on tp tn tn tp tune data bal0 bal1 bal2 bal3 bal4 bal5 bal6 "
                "vrf vlo npd nsum ncmp ndac vdd 0 core\n"):
    """The macro with RF off: bias, pad and balun with rf_in in 50 ohm, and the core, whose lower loop sees
    the LO wires swapped."""
    return ("vsupply vdd 0 {vdd}\n"
            "xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias\n"
            "xpad rf_in pad 0 pad\nrsource rf_in 0 50\n"
            "xbalun pad op on nbal vdd 0 balun\n" + core)


def read_codes(bench, name, codes, lo, start=START_HOLD_S, hold=HOLD_S, sign_hold=None, temp=TRIM_TEMP, vdd=VDD):
    """U - L, the data comparator's first-stage output and the data pin at each code, in one transient.

    The codes follow one another with the LO running, and each is read over the last LO periods of its hold.
    Also returns the codes whose first-stage read has settled.
    """
    first_a, first_b = bench.node("xcore.xcmp.da"), bench.node("xcore.xcmp.db")
    times = holds(codes, start, hold, sign_hold)
    window = WINDOW_PERIODS / lo.frequency
    stop = sum(times)
    body = (
        macro() +
        f"vlop lops 0 sin({lo.centre:.6g} {lo.amplitude:.6g} {lo.frequency:.6g} 0 0 0)\n"
        f"vlon lons 0 sin({lo.centre:.6g} {lo.amplitude:.6g} {lo.frequency:.6g} 0 0 180)\n"
        "rlop lops tp 100\nrlon lons tn 100\n"
        "xctune tune 0 cap_cmim w=16u l=16u m=1\n"
        + pin_sources(codes, times, vdd) + READ_OPTIONS
        + f".tran {STEP_S:g} {stop:.6g}\n"
        f".save v(xcore.u) v(xcore.l) v({first_a}) v({first_b}) v(data)\n"
        ".control\nrun\n"
        "let ul = v(xcore.u) - v(xcore.l)\n"
        f"let stage = v({first_a}) - v({first_b})\n")
    end = 0.0
    for index, hold in enumerate(times):
        end += hold
        span = f"from={end - window:.6g} to={end:.6g}"
        body += (f"meas tran ul_{index} avg ul {span}\n"
                 f"meas tran stage_{index} avg stage {span}\n"
                 f"meas tran data_{index} avg v(data) {span}\n")
    body += ".endc\n"
    log = bench.run(name, body, temp=temp, vdd=vdd)
    reads, data = {}, {}
    for index, code in enumerate(codes):
        reads[code] = (measured(log, f"ul_{index}"), measured(log, f"stage_{index}"))
        data[code] = int(measured(log, f"data_{index}") > vdd / 2)
    return reads, data, settled_codes(codes, times)


def exposed_core(bench):
    """The core's subcircuit again, named core_probe, with its nets u and l as two more ports."""
    for path in [bench.netlist] + [ROOT / path for path in bench.upper()]:
        found = re.search(r"(?ms)^\.subckt core\b([^\n]*(?:\n\+[^\n]*)*)\n(.*?^\.ends\b)", path.read_text())
        if found:
            body = found.group(2)
            for net in ("u", "l"):
                if not re.search(rf"(?m)[ \t]{net}(?=[ \t]|$)", body):
                    raise SimError(f"the core in {path} has no net {net}")
            ports = found.group(1).replace("\n+", " ")
            return f".subckt core_probe{ports} u l\n{body}\n"
    raise SimError("no subcircuit core in the netlists")


def pin_reads(bench, lo, temp=TRIM_TEMP, vdd=VDD):
    """U - L at codes 0 and +-63, the first-stage trip and the data pin's trip, from DC sweeps at the
    operating point with the LO held at its DC level and a current from L into U.

    A coarse sweep finds where the data pin turns, and fine sweeps upwards and downwards place the turn.
    """
    stage = f"v({bench.node('xcore.xcmp.da')}) - v({bench.node('xcore.xcmp.db')})"
    top = "".join(f"alter vbal{pin} = {vdd:g}\n" for pin in range(6))
    body = (
        exposed_core(bench)
        + macro("xcore op on tp tn tn tp tune data bal0 bal1 bal2 bal3 bal4 bal5 bal6 "
                "vrf vlo npd nsum ncmp ndac vdd 0 u l core_probe\n") +
        "* the LO held at the tank's DC level, as at one instant of its swing\n"
        f"vlop tp 0 {lo.centre:.6g}\nvlon tn 0 {lo.centre:.6g}\n"
        "xctune tune 0 cap_cmim w=16u l=16u m=1\n"
        + "".join(f"vbal{pin} bal{pin} 0 0\n" for pin in range(7)) +
        "iul l u 0\n" + PIN_OPTIONS +
        ".control\n"
        "op\nlet ul_code0 = v(u) - v(l)\nprint ul_code0\n"
        + top + "op\nlet ul_top = v(u) - v(l)\nprint ul_top\n"
        f"alter vbal6 = {vdd:g}\nop\nlet ul_bottom = v(u) - v(l)\nprint ul_bottom\n"
        + "".join(f"alter vbal{pin} = 0\n" for pin in range(7)) +
        f"dc iul {-PIN_SPAN_A:g} {PIN_SPAN_A:g} {PIN_COARSE_A:g}\n"
        f"let ul = v(u) - v(l)\nlet stage = {stage}\n"
        f"meas dc coarse_pin when v(data)={vdd / 2:g} rise=1\n"
        "meas dc stage_trip find ul when stage=0 rise=1\n"
        f"let ilow = coarse_pin - {PIN_WINDOW_A:g}\nlet ihigh = coarse_pin + {PIN_WINDOW_A:g}\n"
        "set ilow = $&ilow\nset ihigh = $&ihigh\n"
        f"dc iul $ilow $ihigh {PIN_FINE_A:g}\nlet ul = v(u) - v(l)\n"
        f"meas dc pin_up find ul when v(data)={vdd / 2:g} rise=1\n"
        f"dc iul $ihigh $ilow {-PIN_FINE_A:g}\nlet ul = v(u) - v(l)\n"
        f"meas dc pin_down find ul when v(data)={vdd / 2:g} fall=1\n"
        ".endc\n")
    log = bench.run("pin", body, temp=temp, vdd=vdd)
    if "Transient op finished" in log:
        raise SimError("the pin reads' operating point converged only through the transient fallback")
    return trim.PinReads(*(measured(log, name) for name in
                           ("ul_code0", "ul_top", "ul_bottom", "stage_trip", "pin_up", "pin_down")))


def report_pin(bench, lo, ul_zero, trip):
    """Print where the data pin turns and the offsets at code 0 and the range ends with that trip."""
    reads = pin_reads(bench, lo)
    offsets, pin_trip = trim.pin_offsets(reads, ul_zero, trip)
    print(f"DC sweeps at the operating point: the first stage crosses at {1e3 * reads.stage_trip:.3f} mV of U - L "
          f"({1e3 * (reads.stage_trip - trip):+.3f} mV from its trip with the LO running), the data pin turns at "
          f"{1e3 * reads.pin_up:.3f} mV upwards and {1e3 * reads.pin_down:.3f} mV downwards; "
          f"the data pin's trip is {1e3 * pin_trip:.3f} mV of U - L")
    print(f"pin_untrimmed_mv = {1e3 * offsets[0]:.3f}")
    print(f"pin_offset_top_mv = {1e3 * offsets[63]:.3f}")
    print(f"pin_offset_bottom_mv = {1e3 * offsets[-63]:.3f}")


def read_alone(bench, lo, codes, reads, settled, prefix="", temp=TRIM_TEMP, vdd=VDD):
    """Read each code again in a run of its own, because a read that follows another code can keep a
    millivolt of its history."""
    for value in codes:
        more, _, _ = read_codes(bench, f"{prefix}alone{value}".replace("-", "m"), [value], lo,
                                TRIP_START_HOLD_S + TRIP_HOLD_S, temp=temp, vdd=vdd)
        settled[value] = reads[value] = more[value]


def local_oscillator(bench, temp, vdd, tag):
    """LO at the tank's DC level and swing at band code 16 with the tune held."""
    frequency, amplitude, centre = blocks.vco_frequency(bench, BAND_CODE, VCO_TUNE_V, temp=temp, vdd=vdd,
                                                        stop=LO_READ_S, tag=tag, step=LO_STEP_S,
                                                        options=READ_OPTIONS)
    print(f"LO from the tank at band code {BAND_CODE}, {temp:g} C and {vdd:g} V: {frequency / 1e9:.4f} GHz, "
          f"{1e3 * amplitude:.1f} mV peak a side, {centre:.3f} V DC", flush=True)
    return LocalOscillator(frequency, amplitude, centre)


def bracket_codes(guess, settled):
    """Codes of a bracket run around a guessed code: from the lowest to the highest of guess - 1 to guess + 2
    that has no settled read, every code between included.

    A code already settled inside the span is read again, so that each read after the first follows a
    one-code step and settles; a gap made the next read follow a jump, and in ss_cold sample 19 code 17,
    reached after jumps in both bracket runs, never settled.
    """
    wanted = [value for value in range(guess - 1, guess + 3) if -63 <= value <= 63 and value not in settled]
    return list(range(wanted[0], wanted[-1] + 1)) if wanted else []


def search(bench, lo, reads, data, settled, guess_code=trim.predicted_code, rescue=0):
    """Trimmed code at 25 C and 1.20 V: read around the predicted trip until two adjacent settled codes
    bracket it. Returns the code, its residual, the trip and the reason when the trip lies beyond the range.

    With rescue, a search that would end without a bracket reads that many more runs, each placed from the
    last run's settled reads alone, because a coarse read that lags its jump can mislead the line.
    """
    alone = False
    attempt = 0
    last = {}
    try:
        while True:
            try:
                code, residual, trip = trim.trimmed_code(settled)
                near = [value for value in (code - 1, code + 1) if -63 <= value <= 63 and value not in reads]
            except trim.SeveralCrossings as error:
                if alone:
                    raise
                alone = True
                print(f"{error}; codes {error.codes[0]} to {error.codes[-1]} read again, one a run")
                read_alone(bench, lo, error.codes, reads, settled)
                continue
            except trim.TrimError:
                if attempt == EXTRA_RUNS + rescue or (attempt == EXTRA_RUNS and len(last) < 2):
                    raise
                guess = guess_code(settled) if attempt < EXTRA_RUNS else trim.extrapolated_code(last)
                near = bracket_codes(guess, settled)
            else:
                if not near:
                    return code, residual, trip, None
                if attempt == EXTRA_RUNS:
                    raise trim.TrimError(f"the neighbours of code {code} were not read")
            if not near:
                raise trim.TrimError(f"no new code to read near code {guess}")
            more, more_data, more_steady = read_codes(bench, f"bracket{attempt}", near, lo,
                                                      TRIP_START_HOLD_S + TRIP_HOLD_S, TRIP_HOLD_S, SIGN_HOLD_S)
            reads.update(more)
            data.update(more_data)
            last = {value: more[value] for value in more_steady}
            settled.update(last)
            attempt += 1
    except trim.BeyondRange as error:
        code, residual, trip = trim.end_trip(reads)
        return code, residual, trip, str(error)


def held_offset(bench, code):
    """Offset with the trimmed code at the corner's own supply and temperature.

    U - L is read at the code and its neighbours with the LO at the tank's level there, and the trip is
    interpolated between the two adjacent settled codes that bracket it, as at 25 C.
    """
    temp, vdd = bench.temp, bench.vdd
    lo = local_oscillator(bench, temp, vdd, "held")
    codes = [value for value in range(code - HELD_SPAN, code + HELD_SPAN + 1) if -63 <= value <= 63]
    reads, _, steady = read_codes(bench, "held0", codes, lo, TRIP_START_HOLD_S + TRIP_HOLD_S, TRIP_HOLD_S,
                                  SIGN_HOLD_S, temp, vdd)
    settled = {value: reads[value] for value in steady}
    if code not in settled:
        raise trim.TrimError(f"the read at the trimmed code {code} did not settle at {temp:g} C")
    alone = False
    for attempt in range(1, EXTRA_RUNS + 2):
        try:
            _, trip = trim.first_stage_trip(settled)
            return reads[code][0] - trip, trip
        except trim.SeveralCrossings as error:
            if alone:
                raise
            alone = True
            read_alone(bench, lo, error.codes, reads, settled, "held", temp, vdd)
            continue
        except trim.TrimError:
            if attempt > EXTRA_RUNS:
                raise
            guess = trim.extrapolated_code(settled)
            near = bracket_codes(guess, settled)
            if not near:
                raise trim.TrimError(f"no new code to read near code {guess} at {temp:g} C") from None
            more, _, more_steady = read_codes(bench, f"held{attempt}", near, lo, TRIP_START_HOLD_S + TRIP_HOLD_S,
                                              TRIP_HOLD_S, SIGN_HOLD_S, temp, vdd)
            reads.update(more)
            settled.update({value: more[value] for value in more_steady})
    raise trim.TrimError(f"no adjacent pair of codes brackets the trip at {temp:g} C")


def main():
    bench = Bench()
    held_corner = (bench.temp, bench.vdd) != (TRIM_TEMP, VDD)
    lo = local_oscillator(bench, TRIM_TEMP, VDD, "lo")

    # Away from 25 C and 1.20 V, trim from three coarse reads and hold the code at the corner
    if held_corner:
        reads, data, steady = read_codes(bench, "coarse", COARSE, lo, START_HOLD_S, START_HOLD_S, SIGN_HOLD_S)
        settled = {code: reads[code] for code in steady}
        code, residual, trip, _ = search(bench, lo, reads, data, settled, trim.extrapolated_code, RESCUE_RUNS)
        print(f"first-stage trip {1e3 * trip:.3f} mV of U - L at 25 C and {VDD:g} V, chosen code {code}")
        held, held_trip = held_offset(bench, code)
        print(f"first-stage trip at {bench.temp:g} C and {bench.vdd:g} V: {1e3 * held_trip:.3f} mV of U - L")
        print(f"offset_mv = {1e3 * residual:.3f}")
        print(f"untrimmed_mv = {1e3 * (reads[0][0] - trip):.3f}")
        print(f"held_offset_mv = {1e3 * held:.3f}")
        report_pin(bench, lo, reads[0][0], trip)
        bench.summary()
        return 0

    # Read the range ends, code 0 and the magnitude carries
    reads, data, steady = read_codes(bench, "sweep", SWEEP, lo)
    settled = {code: reads[code] for code in steady}

    # Read around the predicted trip until two adjacent settled codes bracket it
    code, residual, trip, beyond = search(bench, lo, reads, data, settled)
    if beyond is not None:
        print(f"the trip lies beyond the balance range ({beyond}); trip extrapolated past code {code}")

    # Report where the data pin turns, for comparison with the first stage
    order = sorted(data)
    turns = [f"{low} and {high}" for low, high in zip(order, order[1:]) if data[low] == 0 and data[high] == 1]
    print(f"first-stage trip {1e3 * trip:.3f} mV of U - L, chosen code {code}; "
          f"the data pin turns to 1 between codes {', '.join(turns) or '(no turn among the codes read)'}")

    # Take the steps beside the chosen code and at the magnitude carries
    pairs = [(low, low + 1) for low in (code - 1, code) if -63 <= low and low + 1 <= 63 and beyond is None]
    pairs += [(sign * low, sign * (low + 1)) for low in CARRIES for sign in (1, -1)]
    step = trim.largest_step(reads, [tuple(sorted(pair)) for pair in pairs])
    # Print the figures; a sample beyond the range prints them for diagnosis and fails
    offset = {value: 1e3 * (reads[value][0] - trip) for value in (0, 63, -63)}
    print(f"offset_mv = {1e3 * residual:.3f}")
    print(f"untrimmed_mv = {offset[0]:.3f}")
    print(f"offset_top_mv = {offset[63]:.3f}")
    print(f"offset_bottom_mv = {offset[-63]:.3f}")
    print(f"step_mv = {1e3 * step:.3f}")
    # At 25 C and 1.20 V the held offset is the residual itself
    if beyond is None:
        print(f"held_offset_mv = {1e3 * residual:.3f}")
    report_pin(bench, lo, reads[0][0], trip)
    bench.summary()
    if beyond is not None:
        print("trim bench failed: this sample's offset lies beyond the balance range", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    run_bench(main, "trim bench", also=(trim.TrimError,))
