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
                  vco ══(MIM)═════╩══► LO                          └──┴──► tune ─► varactors
                  ▲ band[4:0]   coil 6 nH, Q 10
bias (constant-gm, start-up, en) ─► every block
```

## Results

RESULTS_TABLE

## Commands

You need the IHP SG13G2 PDK under `PDK_ROOT`, xschem, ngspice and the `signoff` command, which is
the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make demo` | Builds the netlists and runs the whole demodulator from power-up at the typical corner, then prints the sent and the recovered pattern |
| `make test` | Runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what these need, builds, runs `make test` and prints the pending list.
