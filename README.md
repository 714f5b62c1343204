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

Each figure is the worst over the corners and conditions that its row names, from the ngspice
benches of `signoff/demod.toml` on the schematic netlists (no layout is drawn yet). The column "Run"
names the run that made it. The corners are tt (1.20 V, 25 C), ss_cold (ss, 1.08 V, -20 C, worst-case
passives) and ff_hot (ff, 1.32 V, 85 C, best-case passives).

| Row | Limit | Result | Worst at | Netlist | Status | Run |
|---|---|---|---|---|---|---|
| lock_time: acquisition from 10 MHz off | at most 200 ns | 25.7 ns (4.8 to 25.7) | tt, +10 MHz | schematic | met | CI sign-off, commit 1532773 |
| lock_bits: errors in the preamble and 3 bits | 0 | 0 | every corner and offset | schematic | met | CI sign-off, commit 1532773 |
| lock_agreement: model against transistors | at most 25 % | not measured |  | model | pending, no model yet | CI sign-off, commit 1532773 |
| loop_stability: phase margin | at least 45 deg | not measured |  | model | pending, no model yet | CI sign-off, commit 1532773 |
| demod_tt: errors in the 16-bit pattern from power-up | 0 | 0 | tt | schematic | met | CI sign-off, commit 1532773 |
| power | at most 18 mW | 12.73 mW | tt | schematic | met | CI sign-off, commit 1532773 |
| band_low: highest low end of the window | at most 2400 MHz | 2413.7 MHz (tt 2395.8, ff_hot 2381.8) | ss_cold | schematic | missed, pending | CI sign-off, commit 1532773 |
| band_high: lowest high end of the window | at least 2500 MHz | 2512.0 MHz | ss_cold | schematic | met | CI sign-off, commit 1532773 |
| offset_trimmed, trim_step, trim_reach_high, trim_reach_low | 8 mV, 2 mV, 0, 0 | 7 of 40 samples beyond the DAC range; 33 trim to 0.67 to 0.87 mV, step up to 2.30 mV | tt, 40 samples | schematic | missed, pending | CI sign-off, commit 1532773 |
| offset_untrimmed (reported) | none | sigma 39 mV over 33 samples | tt, 40 samples | schematic | not measured in full | CI sign-off, commit 1532773 |
| s11 | at most -7 dB | -11.09 dB | ss_cold, -20 C | schematic with pad | met | CI sign-off, commit 1532773 |
| s11_stretch | at most -10 dB | -11.09 dB | ss_cold, -20 C | schematic with pad | met | CI sign-off, commit 1532773 |
| pattern, first_bit, ber_loss | 0 bits, 1.0 us, 3 dB | not measured |  | model | pending, no model yet | CI sign-off, commit 1532773 |
| bias_start | at most 100 ns | 16.9 ns | ss_cold, 85 C | schematic | met | CI sign-off, commit 1532773 |
| vco_start | at most 250 ns | 190.5 ns | ss_cold, 85 C | schematic | met | CI sign-off, commit 1532773 |
| vco_stress | at most 1.65 V | 1.35 V | ff_hot, -20 C | schematic | met | CI sign-off, commit 1532773 |

The datasheet (`doc/datasheet.md`) has the pins, the characteristics and the main curves. The design
review is in `doc/design_review.rst`, and each failure met while designing is in `doc/design_notes.md`.
The rows that are not met, and every part that is not built yet, are in `signoff/pending` with their
reasons. The main ones are the loop model, the drawn and extracted core, the trim range, and the
band's low end at ss_cold.

## Commands

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice and the `signoff` command, which is
the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Builds the netlists and runs the whole demodulator from power-up at the typical corner, then prints the sent and the recovered pattern |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` (the locked corners in `demod.toml`, the crossed corners in `crossed.toml`) |
| `make trim-search` | Runs the production trim through the pins on the whole macro at the three corners and two mismatch samples, and writes `doc/trim_search.md`; it takes about an hour a case and is not part of CI |

`.ci/run` installs what these need, builds, runs `make test` and prints the pending list.

## Bench time

One `signoff run signoff/demod.toml` makes 68 bench runs, side by side on 8 cores. The CPU time of each bench,
from the runs in the table above, is:

| Bench | Runs | CPU time a run | What a run holds |
|---|---|---|---|
| lock | 3 corners x 2 offsets | 10 to 14 min | Band trim (about 9 VCO reads and the static PD characteristic), 7 reads to start the VCO off the carrier, and a 500 ns transient of the whole macro |
| demod | tt | about 24 min | Band trim and a 2.2 us transient of the whole macro from power-up |
| band | 3 corners | about 10 min | Band trim, then the window at -20 and 85 C |
| trim | 40 samples at tt | about 1 min | 7 search reads of the data pin and 12 reads of U - L, each a 6 ns transient of the PD path |
| vco_start | 3 corners x 2 temperatures | about 1 min | 300 ns power-up of the VCO with both Gilbert cells as its load |
| s11 | 3 corners x 2 temperatures | under 1 s | AC analysis of the pad and balun |
| bias_start | 3 corners x 2 temperatures | about 5 s | 1.2 us power-up of the bias cell with its gate loads |

The last CI run took 27 minutes 40 seconds for `make test` (193 CPU minutes), with the demod bench
as its longest run. The limit for CI is 50 minutes on 8 cores.
