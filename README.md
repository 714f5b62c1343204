# Twin-loop BPSK demodulator for IHP SG13G2

This is a coherent BPSK demodulator hard macro in IHP SG13G2 for the 2.45 GHz downlink of a wireless
neural-implant transceiver. It recovers 10 Mb/s data from -15 dBm on a 50 ohm source, from 1.08 to
1.32 V and -20 to 85 C, within 18 mW at the typical corner. At ff_hot it draws more than 18 mW. The
carrier is recovered by the anti-parallel synchronisation loop (Zheng and Saavedra, "Coherent BPSK
Demodulator MMIC Using an Anti-Parallel Synchronization Loop", section II). Two phase-locked loops
share one NMOS LC VCO, the second loop sees the LO with its wires swapped, and a comparator closes
the loop whose output is lower and delivers the data. While the loop beats, an acquisition aid in the
comparator widens the tune network until it locks.

```
rf_in ─► pad ─► balun ══(MIM)══► gilbert U ─► summer U ─► lpf U ──U──┬──────────► cmp ─► data
                  ║                ▲ LO straight        ▲ bal        │             │
                  ╚══(MIM)══► gilbert L ─► summer L ─► lpf L ──L──┬──┼─────────────┘
                                   ▲ LO swapped          baldac    │  │  switches, hold, acquisition aid
                  vco ══(MIM)═════╩══► LO                          └──┴──► lag-lead ─► tune ─► varactors
                  ▲ band[4:0]   coil 6 nH, Q 10
bias (constant-gm and gate-source references, start-up, en) ─► every block
```

## Results

Each figure is the worst over the corners and conditions that its row names. The corners are tt
(1.20 V, 25 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and ff_hot (ff, 1.32 V, 85 C,
best-case passives). The core (both Gilbert cells, both summers, the balance DAC, both filters and
the comparator with its switches, acquisition aid and tune network) is drawn, and the benches
simulate its extracted netlist; the pad, balun, VCO, coil and bias are schematic. The column
"Netlist" says which core a figure comes from, and "Run" names the run that made it: "CI run" is
`.ci/run` in a clean clone of commit cfa20f3 with an empty HOME (50.5 minutes on 8 cores), which
ended in SIGNOFF PASS for the core and SIGNOFF OPEN for the demodulator, every failure on the
pending list. The lock, band and demod runs in it solve their operating point with a 1 Tohm node
shunt; the trim bench takes none.

| Row | Limit | Result | Worst at | Status | Netlist | Run |
|---|---|---|---|---|---|---|
| lock_time: acquisition from 10 MHz off | at most 200 ns | 12.0 to 80.2 ns in six runs | ss_cold, +10 MHz | met | extracted | CI run |
| lock_bits: errors in the preamble and 3 bits | 0 | 0 in six runs | every run | met | extracted | CI run |
| ring_ratio (project row): second over first extremum after a flip | at most 0.16 | 0.101 to 0.108 | tt, +10 MHz | met | extracted | CI run |
| lock_agreement, loop_stability | 25 %, 45 deg | not measured | | pending, no model yet | | |
| band_low: highest low end of the window | at most 2400 MHz | 2388.6 MHz (2338.2 to 2388.6) | ss_cold, 85 C | met | extracted | CI run |
| band_high: lowest high end of the window | at least 2500 MHz | 2504.7 MHz (2504.7 to 2509.5) | tt, -20 C | met | extracted | CI run |
| offset_trimmed: mean +- 3 sigma over 40 samples | within +-8 mV | -1.10 to 1.14 mV, every sample trimmed | tt | met | extracted | CI run |
| offset_held: the 25 C code at the corner's supply and temperature, mean +- 3 sigma over 40 samples | within +-8 mV | -4.95 to 4.61 mV at ss_cold, -6.13 to 6.72 mV at ff_hot | ff_hot | met | extracted | CI run |
| trim_step: largest step near the chosen code and the carries | at most 2 mV | 1.80 mV | tt | met | extracted | CI run |
| trim_reach_high, trim_reach_low: first-stage trip | at least 0, at most 0 | +17.7 mV, -14.6 mV | tt, the only corner these rows run at | met | extracted | CI run |
| trim_reach_pin_high: trip where `data` turns, read at 25 C and 1.20 V on each corner's process | at least 0 | +7.9 mV | ff_hot | met | extracted | CI run |
| trim_reach_pin_low: as above, the lowering end | at most 0 | +1.1 mV (-10.5 at tt, -21.2 at ss_cold) | ff_hot | missed, pending after two attempts | extracted | CI run |
| offset_untrimmed (reported) | none | mean 0.4 mV, sigma 18.8 mV (-56.0 to 56.7 mV at 3 sigma) | tt | reported | extracted | CI run |
| demod_tt: 16-bit pattern from power-up | 0 bits | 0, the pattern recovered as sent | tt | met | extracted | CI run |
| power | at most 18 mW | 13.03 mW | tt | met | extracted | CI run |
| s11 and s11_stretch | -7 dB, -10 dB | -11.08 dB | ss_cold, -20 C | met | schematic (pad and balun) | CI run |
| bias_start | at most 100 ns | 11.5 ns | ss_cold, 85 C | met | schematic (bias) | CI run |
| vco_start | at most 250 ns | 189.0 ns (113.0 to 189.0) | ss_cold, 85 C | met | extracted core as the tank's load | CI run |
| vco_stress | at most 1.65 V | 1.348 V | ff_hot, -20 C | met | extracted core as the tank's load | CI run |
| core_a (project row, core alone): A from two static LO phases | at least 0.35 V | 0.381 to 0.407 V | ff_hot | met | extracted | CI run (core.toml) |
| pattern, first_bit, ber_loss | 0 bits, 1.0 us, 3 dB | not measured | | pending, no model yet | | |

The phase kick at a carrier flip, held by the plan to 15 deg, is 20.4 deg at ff_hot, 36.7 to 37.3
deg at tt and 57.8 deg at ss_cold in the same lock runs (`flip_kick` in the pending list).
The band trim puts tt at band code 16, ss_cold at 12 and ff_hot at 21 of 0 to 31.

From power-up (`doc/powerup.md`, extracted core) the 2.45 GHz carrier is acquired at every corner
and both temperature ends, with the first correct bit from 200 to 400 ns, except at ff_hot and
85 C, where the loop holds only from 923 ns and one bit is wrong. At tt the 2.40 GHz carrier is
acquired, but 2.50 GHz, near the window's top edge, is not, and the other carriers and the late
carrier were not run at ss_cold and ff_hot. At the edges of the window (`doc/lock_edges.md`) the
loop locks at ff_hot but at neither edge at ss_cold. These misses are in the pending list.

The crossed corners (`sweeps/crossed.toml`, run by `make crossed` outside CI into `doc/crossed.md`:
ss at 85 C, ff at -20 C, ff at 1.08 V, tt at 1.08 and 1.32 V, ss with best-case and ff with
worst-case passives) run on the schematic core and hold
S11, start-up, stress, the balun swing, the IF headroom and the smallest tank swing (0.305 V at ff
with worst-case passives). The tank swings more than its 0.35 V budget at four of them, the most at
ss with best-case passives (0.438 V), because the centred bank puts band 16 higher in frequency
(`crossed:spec:tank_swing_high`). With the centred bank the band at the crossings covers 2.40 GHz
at ss, 1.08 V and 85 C, and misses it by 8.2 MHz at ss with best-case passives (single runs before
the 8 ps step). The design notes hold the whole crossing table.

The datasheet (`doc/datasheet.md`) has the pins, the characteristics and the main curves. The design
review is in `doc/design_review.rst`, and each failure met while designing is in `doc/design_notes.md`.
The rows that are not met, and every part that is not built yet, are in `signoff/pending` with their
reasons. The main ones are the loop model, the phase kick of the drawn comparator, the band margin of
one step, the tank swing at the crossings and the CPU time of CI.

## Layout

![Drawn core](doc/core_layout.png)

The picture is made by `make layout-plot` from the core that `make layout` draws. The core is 176,100
um² (609.3 by 289.0 um). The twins lie either side of the comparator, mirrored about its axis, with
the balance DAC above the comparator, and every port enters on the bottom edge at the axis. Each
matched group is interleaved or in common centroid with dummies at the row ends, and the long
comparator resistors are straight segments in series. `signoff/core.toml` passes DRC, LVS and the
extraction, and its own row, the core's amplitude A from two static LO phases, at every corner. A
planted layout fault, one LO-quad gate dropped to the wrong track, is caught by its LVS.

The benches simulate Magic's extraction (capacitance only) with the shorted dummies dropped, the
single-finger units gathered back into the schematic's instances and the floating resistor-body nets
removed exactly (`twinloop/merge.py`). The drawn wiring moved these figures. Here "CI run" means
the CI run of commit 0bc91ed, before this circuit's VCO, Gilbert load, data comparator and
acquisition aid changes and the 8 ps step, which were not run again on the schematic core:

| Figure | Schematic | Extracted | Runs |
|---|---|---|---|
| Core amplitude A (core_gain), tt / ss_cold / ff_hot | 0.426 / 0.388 / 0.439 V | 0.421 / 0.393 / 0.392 V | single runs of `core_gain` on the first core netlist, with its estimated wire loads; CI run (core.toml) |
| Window at ss_cold, -20 and 85 C | 2377.6 to 2558.7 MHz | 2406.6 to 2538.0 MHz | single run before the balun change; CI run |
| A at ss_cold and 85 C | 0.374 V | 0.309 V | same runs |
| Acquisition, tt, VCO 10 MHz above | 28.3 ns | 19.6 ns | single run before the balun change; CI run |
| Phase kick at a flip, tt | 11.5 deg | 24.3 deg | same runs |
| Ring ratio, tt | 0.045 | 0.091 | same runs |
| Untrimmed offset, mean and sigma | 1.0 and 26.2 mV (40 samples) | -2.4 and 22.7 mV (38 samples) | previous CI run (commit ccf0f9b), before the VCO and balun changes; CI run |
| Trimmed offset, mean +- 3 sigma | -1.43 to 1.26 mV | -1.05 to 1.16 mV | same runs |

The schematic figures that were run before the balun's push-pull drive went in are marked so; the
balun change moves A at every corner, so those two columns are not a pure measure of the wiring.

## Commands

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Magic, KLayout's Python module and
the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | The main job: builds the netlists and runs the whole demodulator from power-up at the typical corner, then prints the sent and the recovered pattern |
| `make test` | Passes the tests: the Python tests, then the layouts and their extraction, then `signoff run` on every configuration in `signoff/` (the locked corners in `demod.toml` and the drawn core in `core.toml`) |
| `make layout` | Draws every leaf that has a script in `layout/` and the core in Magic, and writes `build/layout/CELL.gds` with the rppd markers added by KLayout's Python module (`PYTHON_EXE`) |
| `make extract` | Extracts the drawn core and writes the netlist that the benches simulate, `build/extracted/core_sim.spice` |
| `make layout-plot` | Writes `doc/core_layout.png` from the drawn core |
| `make crossed` | Runs `signoff run sweeps/crossed.toml`, the crossed corners on the schematic, and writes `doc/crossed.md` from it; about 55 CPU-minutes, not part of CI |
| `make trim-search` | Runs the production trim through the pins on the whole macro at the three corners and two mismatch samples, and writes `doc/trim_search.md`; it takes one to two hours a case and is not part of CI |
| `make lock-edges` | Runs the lock bench with the carrier at each edge of the window at ss_cold and ff_hot, and writes `doc/lock_edges.md`; not part of CI |
| `make powerup` | Runs the whole macro from power-up at 2.40, 2.45 and 2.50 GHz at the three corners and both temperature ends, and with the carrier arriving at 0.6 us, and writes `doc/powerup.md`; about 400 CPU-minutes, not part of CI |

`.ci/run` installs what these need, builds, runs `make test` and prints the pending list.

## Bench time

The CI run of commit cfa20f3 took 50.5 minutes on this machine's 8 cores and 384 CPU-minutes
(user and system time of `.ci/run`). The CI run of commit 936f98a, with the decks of an earlier
circuit, took 114.8 minutes and 832 CPU-minutes in an earlier session on a machine of this kind, so
the speed varies by a factor of about 2.4 between sessions. Against the plan's 200 CPU-minutes CI
needs 384 here, and on a 2-core machine at this speed it would take at least 192 minutes against the
120-minute stop (`ci_cpu` in the pending list). The held offset adds 80 trim samples to what the
plan counted, and the data pin's DC reads about 0.13 CPU-minutes to every trim sample. `make
signoff` starts the configurations side by side, so that the demod run starts at once.

The table below gives the `cpu_min` that each run of that CI run printed (demod: 0 bit errors,
13.03 mW).

| Bench | Runs | CPU time a run | CPU-minutes | Plan's budget | What a run holds |
|---|---|---|---|---|---|
| lock | 3 corners x 2 offsets | 13.8 to 15.8 min | 89.0 | 66 | Band trim (four VCO reads with the whole core as the tank's load, and the static PD characteristic), one or two reads for the start tune, and a 500 ns transient of the whole macro |
| demod | tt | 41.6 min | 41.6 | 33 | Band trim and a 2.2 us transient of the whole macro from power-up |
| band | 3 corners | 13.8 to 14.8 min | 43.0 | 24 | Band trim, then the window at -20 and 85 C |
| trim at tt | 40 samples | 1.10 to 1.54 min | 50.8 | 40 | One 6 ns VCO read for the LO level, then transients of the PD path over the balance codes, and the data pin's DC sweeps |
| trim, held offset | 40 samples at ss_cold and 40 at ff_hot | 1.29 to 2.38 min | 130.2 (71.5 at ss_cold, 58.7 at ff_hot) | none | Two 6 ns VCO reads (25 C and the corner), three coarse reads and one or more bracket runs at 25 C, and the held code with its neighbours at the corner |
| model | 3 corners | | not built | 12 | |
| the rest | vco_start at 6 corners and temperatures, core_gain, s11, bias_start, layout, extraction, DRC, LVS, faults, install | | 30 (the whole run less the benches above) | 25 | The decks and the core's checks |
