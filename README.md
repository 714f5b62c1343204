# Twin-loop BPSK demodulator for IHP SG13G2

This is a coherent BPSK demodulator hard macro in IHP SG13G2 for the 2.45 GHz downlink of a wireless
neural-implant transceiver. It recovers 10 Mb/s data from -15 dBm on a 50 ohm source, from 1.08 to
1.32 V and -20 to 85 C, within 18 mW. The carrier is recovered by the anti-parallel synchronisation
loop (Zheng and Saavedra, "Coherent BPSK Demodulator MMIC Using an Anti-Parallel Synchronization
Loop", section II). Two phase-locked loops share one NMOS LC VCO, the second loop sees the LO with its
wires swapped, and a comparator closes the loop whose output is lower and delivers the data.

```
rf_in ─► pad ─► balun ══(MIM)══► gilbert U ─► summer U ─► lpf U ──U──┬──────────► cmp ─► data
                  ║                ▲ LO straight        ▲ bal        │             │
                  ╚══(MIM)══► gilbert L ─► summer L ─► lpf L ──L──┬──┼─────────────┘
                                   ▲ LO swapped          baldac    │  │  switches, dead zone, hold
                  vco ══(MIM)═════╩══► LO                          └──┴──► lead-lag ─► tune ─► varactors
                  ▲ band[4:0]   coil 6 nH, Q 10
bias (constant-gm and gate-source references, start-up, en) ─► every block
```

## Results

Each figure is the worst over the corners and conditions that its row names, from the ngspice benches
on the schematic netlists (no layout is drawn yet). The corners are tt (1.20 V, 25 C), ss_cold (ss,
1.08 V, -20 C, worst-case passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives). The column
"Run" names the run that made each figure: "CI run" is `.ci/run` in a clean clone of commit ccf0f9b,
and "single run" is `signoff sim signoff/demod.toml BENCH --corner X` on the same circuit.

| Row | Limit | Result | Worst at | Status | Run |
|---|---|---|---|---|---|
| lock_time: acquisition from 10 MHz off | at most 200 ns | 30.2 ns (8.9 to 30.2) | ss_cold, -10 MHz | met | CI run |
| lock_bits: errors in the preamble and 3 bits | 0 | 0 | every corner and offset | met | CI run |
| ring_ratio (project row): second over first extremum after a flip | at most 0.16 | 0.054 (0.032 to 0.054) | ff_hot | met | CI run |
| lock_agreement, loop_stability | 25 %, 45 deg | not measured | | pending, no model yet | |
| band_low: highest low end of the window | at most 2400 MHz | 2398.2 MHz | ss_cold | met, without the one-step margin | single run |
| band_high: lowest high end of the window | at least 2500 MHz | 2515.7 MHz | ss_cold | met | single run |
| offset_trimmed: mean +- 3 sigma over 40 samples | within +-8 mV | -1.43 to 1.26 mV | tt | met | CI run, 38 samples read when written |
| trim_step: largest step near the chosen code and the carries | at most 2 mV | 1.65 mV | tt | met | CI run |
| trim_reach_high, trim_reach_low | at least 0, at most 0 | +1.53 mV, -6.08 mV | tt | met | CI run |
| offset_untrimmed (reported) | none | mean 1.0 mV, sigma 26.2 mV | tt | reported | CI run |
| demod_tt, power | 0 bits, 18 mW | see the CI log of the landing | tt | | |
| s11 and s11_stretch | -7 dB, -10 dB | -11.09 dB before; -13.46 dB worst at the crossings | | met | previous CI run, crossed CI run |
| bias_start | at most 100 ns | 15.7 ns worst at the crossings | ss, 1.08 V, 85 C | met | CI run (crossed) |
| vco_start, vco_stress | 250 ns, 1.65 V | 238.0 ns, 1.339 V | ss_cold -20 C, ff_hot | met | single runs |
| pattern, first_bit, ber_loss | 0 bits, 1.0 us, 3 dB | not measured | | pending, no model yet | |

The crossed corners (`signoff/crossed.toml`: ss at 85 C, ff at -20 C, ff at 1.08 V, tt at 1.08
and 1.32 V, ss with best-case and ff with worst-case passives) hold S11, start-up, stress, the balun
swing and the IF headroom. The tank swings 0.407 V a side at ss with best-case passives against its
0.35 V budget, and the window misses 2.40 GHz wherever the supply is 1.08 V and at ss with best-case
passives. The design notes hold the whole crossing table.

The datasheet (`doc/datasheet.md`) has the pins, the characteristics and the main curves. The design
review is in `doc/design_review.rst`, and each failure met while designing is in `doc/design_notes.md`.
The rows that are not met, and every part that is not built yet, are in `signoff/pending` with their
reasons. The main ones are the loop model, the drawn and extracted core, the band's supply rejection,
and the data comparator's gain.

## Commands

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Magic, KLayout and the `signoff` command, which is
the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Builds the netlists and runs the whole demodulator from power-up at the typical corner, then prints the sent and the recovered pattern |
| `make layout` | Draws every leaf that has a script in `layout/` and the core in Magic, and writes `build/layout/CELL.gds` with the rppd markers added by KLayout's Python module (`PYTHON_EXE`) |
| `make test` | Runs the Python tests, then draws the layouts and runs `signoff run` on every configuration in `signoff/` (the locked corners in `demod.toml`, the crossed corners in `crossed.toml`, the drawn core in `core.toml`) |
| `make trim-search` | Runs the production trim through the pins on the whole macro at the three corners and two mismatch samples, and writes `doc/trim_search.md`; it takes about an hour a case and is not part of CI |

`.ci/run` installs what these need, builds, runs `make test` and prints the pending list.

## Bench time

The CPU time of each bench below was measured in the previous landing's CI run, before the corner
repairs; the repaired circuit's lock and trim runs take about as long, and the crossed corners add
about 20 CPU-minutes (levels deck about 1.5 minutes a corner, vco_start about 1).

| Bench | Runs | CPU time a run | What a run holds |
|---|---|---|---|
| lock | 3 corners x 2 offsets | 10 to 18 min | Band trim (about 9 VCO reads and the static PD characteristic), 7 reads to start the VCO off the carrier, and a 500 ns transient of the whole macro at a 4 ps step |
| demod | tt | about 24 min | Band trim and a 2.2 us transient of the whole macro from power-up |
| band | 3 corners | about 12 min | Band trim, then the window at -20 and 85 C |
| trim | 40 samples at tt | about 1.1 min | One VCO read for the LO level, then transients of the PD path over the balance codes |
| levels | 7 crossed corners | about 1.5 min | 80 ns of the whole macro locked to a carrier |
| vco_start | 3 corners x 2 temperatures, 7 crossed corners | about 1 min | 300 ns power-up of the VCO with both Gilbert cells as its load |
| s11, bias_start | every corner | seconds | AC analysis of the pad and balun; 1.2 us power-up of the bias cell |

The lock bench stays at a 4 ps step, because a run at tt at 8 ps gave an acquisition time 28 % away
from the 4 ps run. CI's plan allows 200 CPU-minutes; the whole of this circuit's CI run is written in
the CI log of its landing.
