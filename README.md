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

Each figure is the worst over the corners and conditions that its row names. The corners are tt
(1.20 V, 25 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and ff_hot (ff, 1.32 V, 85 C,
best-case passives). The core (both Gilbert cells, both summers, the balance DAC, both filters and
the comparator with its switches and tune network) is drawn, and the benches simulate its extracted
netlist; the pad, balun, VCO, coil and bias are schematic. The column "Netlist" says which core a
figure comes from, and "Run" names the run that made it: "CI run" is `.ci/run` in a clean clone of
commit CICOMMIT, and "single run" is `signoff sim signoff/demod.toml BENCH --corner X`.

RESULTS_TABLE

The crossed corners (`signoff/crossed.toml`: ss at 85 C, ff at -20 C, ff at 1.08 V, tt at 1.08
and 1.32 V, ss with best-case and ff with worst-case passives) run on the schematic core and hold
S11, start-up, stress, the balun swing and the IF headroom. The tank swings 0.405 V a side at ss with
best-case passives against its 0.35 V budget. With a band code trimmed at 1.20 V the window misses
2.40 GHz at ss, 1.08 V and 85 C (2407.5 MHz) and at ss with best-case passives (2431.0 MHz), and
covers the band at the other five crossings. The design notes hold the whole crossing table.

The datasheet (`doc/datasheet.md`) has the pins, the characteristics and the main curves. The design
review is in `doc/design_review.rst`, and each failure met while designing is in `doc/design_notes.md`.
The rows that are not met, and every part that is not built yet, are in `signoff/pending` with their
reasons. The main ones are the loop model, the window at ss and 85 C on the drawn core, the phase
kick of the drawn comparator, and the data comparator's gain.

## Layout

![Drawn core](doc/core_layout.png)

The picture is made by `make layout-plot` from the core that `make layout` draws. The core is 174,770
um² (about 600 by 290 um). The twins lie either side of the comparator, mirrored about its axis, with
the balance DAC above the comparator, and every port enters on the bottom edge at the axis. Each
matched group is interleaved or in common centroid with dummies at the row ends, and the long
comparator resistors are straight segments in series. `signoff/core.toml` passes DRC, LVS and the
extraction, and its own row, the core's amplitude A from two static LO phases, at every corner.

The benches simulate Magic's extraction (capacitance only) with the shorted dummies dropped, the
single-finger units gathered back into the schematic's instances and the floating resistor-body nets
removed exactly (`twinloop/merge.py`). The drawn wiring moved these figures:

EXTRACTION_TABLE

## Commands

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice, Magic, KLayout's Python module and
the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
`signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | The main job: builds the netlists and runs the whole demodulator from power-up at the typical corner, then prints the sent and the recovered pattern |
| `make test` | Passes the tests: the Python tests, then the layouts and their extraction, then `signoff run` on every configuration in `signoff/` (the locked corners in `demod.toml`, the drawn core in `core.toml`, the crossed corners in `crossed.toml`) |
| `make layout` | Draws every leaf that has a script in `layout/` and the core in Magic, and writes `build/layout/CELL.gds` with the rppd markers added by KLayout's Python module (`PYTHON_EXE`) |
| `make extract` | Extracts the drawn core and writes the netlist that the benches simulate, `build/extracted/core_sim.spice` |
| `make layout-plot` | Writes `doc/core_layout.png` from the drawn core |
| `make trim-search` | Runs the production trim through the pins on the whole macro at the three corners and two mismatch samples, and writes `doc/trim_search.md`; it takes one to two hours a case and is not part of CI |
| `make lock-edges` | Runs the lock bench with the carrier at each edge of the window at ss_cold and ff_hot, and writes `doc/lock_edges.md`; not part of CI |

`.ci/run` installs what these need, builds, runs `make test` and prints the pending list.

## Bench time

Every command bench prints the CPU time of its ngspice runs (`cpu_min`). The figures below come from
CPUSOURCE.

CPU_TABLE
