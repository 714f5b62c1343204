# Twin-loop BPSK demodulator datasheet

The macro recovers 10 Mb/s BPSK data from a 2.45 GHz carrier at -15 dBm on 50 ohm. Two phase-locked
loops share one NMOS LC VCO, and the second loop sees the LO with its wires swapped, so no quadrature
oscillator is needed. The comparator that picks the lower loop output also delivers the data, which
is valid up to one overall polarity. While the loop beats, for example after power-up, an
acquisition aid in the comparator widens the tune network until it locks. The core (both Gilbert
cells, both summers, the balance DAC, both filters and the comparator) is drawn, and the figures
below come from its extracted netlist, with the pad, balun, VCO, coil and bias as schematics.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rf_in | input | RF input, 50 ohm, AC-coupled inside |
| data | output | Demodulated data at CMOS levels, valid up to one polarity |
| en | input | Enable, high to run; low stops the bias, but the data comparator's input dividers still draw current from vdd (93 uA at tt, 77 uA at ss_cold, 128 uA at ff_hot) |
| band0 to band4 | input | VCO band code, static, band4 is the MSB; a 1 switches a capacitor in and lowers the frequency |
| bal0 to bal6 | input | Balance code, static, sign-magnitude with bal6 the sign; 0 is no correction, a positive code raises U - L |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.08 | 1.20 | 1.32 | V |
| Temperature | -20 | 25 | 85 | C |
| Carrier | | 2450 | | MHz |
| Input power | | -15 | | dBm |
| Data rate | | 10 | | Mb/s |

The trimmed band covers 2.40 to 2.50 GHz, but acquisition fails at 2.50 GHz from power-up at tt and at
the window's edges at ss_cold.

## Characteristics

Figures from the CI sign-off run of commit 28cc2b5 on the extracted core, except the held offset at
ff_hot, which comes from a trim run of the next commit, and the acquisition's upper end, which comes
from the ss_cold lock run of commit ee78214 (see the README). Lock figures are the worst
over tt, ss_cold and ff_hot and over a VCO started 10 MHz below and above the carrier.

| Quantity | Conditions | Value | Unit |
|---|---|---|---|
| Acquisition to within 20 deg of the lock phase | VCO started 10 MHz off, tune node preset at t = 0, every corner | 12.0 to 80.0 | ns |
| Bit errors after lock | preamble and 3 bits, every corner | 0 | bits |
| Phase kick at a 1 ns carrier flip | tt / ss_cold / ff_hot | 37.2 / 58.1 / 20.3 | deg |
| Ring ratio after a flip | every corner | 0.103 to 0.106 | |
| Bit errors in the 16-bit pattern from power-up | tt | 0 | bits |
| Supply power while running | tt | 13.01 | mW |
| Input match S11, 2.40 to 2.50 GHz | worst over corners, -20 and 85 C | -11.08 | dB |
| Band code chosen by the trim | tt / ss_cold / ff_hot | 16 / 12 / 21 | |
| Lock window after trim, covered at -20 and 85 C | tt / ss_cold / ff_hot | 2356.4 to 2505.2 / 2393.5 to 2508.4 / 2338.7 to 2509.6 | MHz |
| Bias settling after a 100 ns ramp | worst | 11.5 | ns |
| VCO start-up from power-up | worst | 191.0 | ns |
| Tank swing a side at band 16 | every corner, -20 and 85 C | 0.290 to 0.369 | V |
| Largest voltage across a VCO device | worst, bulk included | 1.35 | V |
| Untrimmed comparator-input offset | tt, 40 samples | -3.7 mean, 18.8 sigma | mV |
| Trimmed offset | tt, 40 samples, mean +- 3 sigma | -1.10 to 1.10 | mV |
| Offset with the code trimmed at 25 C and 1.20 V | ss_cold / ff_hot, 40 samples, mean +- 3 sigma | -7.07 to 5.62 / -5.98 to 7.91 | mV |
| Largest balance step | tt, 40 samples | 1.59 | mV |

Acquisition takes longer when the VCO has run off the carrier long enough for the whole tune
network, the lag-lead capacitor included, to settle before the carrier arrives. Note that the phase
kick at a flip exceeds the 15 deg that the loop budget allows, and that every bit is still recovered
in the lock runs. The tank swings 0.369 V a side at ff_hot at band 16, above the
0.35 V of the plan's levels.

## Main curves

![Lock transient at tt](lock_tt.png)

The lock transient starts with the tank kicked to its swing and the tune at the voltage that puts the
VCO 10 MHz above the carrier. The loop settles within 50 ns, then each carrier flip at 200, 300 and
400 ns turns the data over and kicks the phase by about 37 degrees.

![Demodulation from power-up at tt](demod_tt.png)

The whole macro is powered up by a 100 ns supply ramp with en tied to vdd, and the carrier is present
from the start. The VCO's amplitude is up at about 150 ns, the loop beats while the acquisition aid
widens the tune network, and `data` holds from about 190 ns. The pattern sent from 0.5 us is
recovered as sent. The power-up runs at the other corners and carriers are in `doc/powerup.md`.

## Layout

![Drawn core](core_layout.png)

The core measures 609.3 by 289.0 um (176,100 um²). The two loops' Gilbert cells, summers and
filters lie either side of the comparator, mirrored about its axis, and the balance DAC sits above
the comparator. Every port of the core is a Metal3 pin on its bottom edge at the axis, with the twin
inputs (RF, the two LO pairs, the supplies) at mirrored places. The picture is made by
`make layout-plot`.

## Trim

Both codes are chosen at 25 C and 1.20 V with the tester's view of the macro only: you set `en`,
`band` and `bal`, drive `rf_in` through 50 ohm with an unmodulated carrier or terminate it, and read
`data`. The procedure runs in three steps.

1. Balance at band code 16 with `rf_in` terminated and the VCO running. A binary search of seven reads
   of `data` finds the code at which the pin turns.
2. Band, with that balance code. A read applies the carrier for 140 ns and then flips it by 180
   degrees. The loop counts as locked only if `data` holds still through the last 100 ns of the dwell
   and turns at the flip. The search scans codes until a read locks, finds the lock range of that code
   and of a code six steps away by halving a bracket of carrier frequencies, four reads a side, and
   picks the code whose window centre lies nearest 2.45 GHz. The offset between the window centre and the
   lock range's middle is a design constant that is still to be refitted on the drawn core.
3. Balance again at the chosen band code.

The balance DAC's unit current comes from the bias cell's DAC line, which holds the step within a few
percent from 1.08 to 1.32 V and -20 to 85 C, so a balance code trimmed at 25 C still holds the offset
at the other supplies and temperatures (the held offset in the characteristics table).

`make trim-search` runs this procedure on the whole macro at the three corners and writes the codes,
the code that the reference search picks with the tune held, and the window at the chosen code to
`doc/trim_search.md`. The procedure takes about 1.5 us of whole-macro transient per part, which is too
long for every CI run, so the benches in CI take the band code from the reference search. The
reference search takes the window's middle as the tune midway between min(U, L) at |c| = 0.7 and at
|c| = 0.3, read with the LO running at the tank's level, and picks the band code whose frequency at
that tune lies nearest 2415 MHz (2.45 GHz less the 35 MHz lift). Note that the idle U = L level with
no carrier lies above this window, so a middle taken from that level picks a code too high in the
bank, lower in frequency.

Note that the trim rows judge the balance code at the data comparator's first stage. Its first stage
now has gain and long matched devices, but where `data` itself turns has not been measured on the
drawn core, so a balance code trimmed through the pin alone is not yet shown to reach the trimmed
offset of the characteristics table. Read at the data pin, the balance range does not cover the
untrimmed 3-sigma offset at ff; the trim reach is judged at tt only.
