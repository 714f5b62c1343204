# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Floating ground in the inlined macro

The first lock run showed U equal to L and the tune drifting up to 0.85 V. The benches place the
macro's body at the top level to reach the tank and the tune, and the macro's `vss` port was left as
a plain node there. The inlined body now grounds `vss`.

## Lock window read from a clipped characteristic

The first window reading divided U - L by its own peak, but with the balun's full swing the upper
branch clips near 0.76 V and the lower one bottoms near 0.03 V, so the peak understated A and put the
window too high (0.18 to 0.36 V instead of 0.09 to 0.29 V at tt). The characteristic is now fitted
as a cosine of the known LO phase on the unclipped samples only.

## Timestep too small on the ground source

The first 2.2 us demodulation run stopped at 1.1 us with 'timestep too small' on the branch of the
0 V source that tied the inlined macro's `vss` to ground. The inlined body now names ground `0`
directly, and no source sits in the ground return.

## Phase kick at a carrier flip

At each carrier flip the selected branch rises from its lock value towards Vdc before the comparator
opens its switch, and the tune follows it. Attempts 1 to 8 were made on the schematic of the whole
macro in the 500 ns lock transient, with the carrier in the middle of the window unless stated.

| Attempt | Handover | Kick at tt | Result |
|---|---|---|---|
| 1 | Comparator with a fixed dead zone of about 0.1 V and a 1.5 ns hold, no tune network | 70 deg | Locks and demodulates at tt; at ss_cold the kick reaches 89 deg and the loop slips 180 deg (one bit error) |
| 2 | Separate dead-zone detector with a resistor between the pair sources, lag-lead of 300 ohm and 5.9 pF on the tune | 21 to 23 deg | The dead zone follows the bias current, 0.15 V at ss_cold, 0.30 V at tt and none at ff_hot; near the window's low-|c| edge it is as wide as the locked separation, so the loop never closes there |
| 3 | Adaptive handover: U - L passes a lead network (DC gain 0.25, time constant about 5 ns) before the switch comparator, so the closed switch opens once |U - L| has fallen by about a quarter of its locked value; hold of about 1.6 ns, same lag-lead | 14.6 deg in the middle, 21 to 23 deg near the high-|c| edge, 7.7 deg near the low-|c| edge | 26 deg at ss_cold in the middle, no bit error at any point run; the ss_cold window edges and ff_hot were not run on the whole loop |
| 4 | Attempt 3's handover; lag-lead of 120 ohm and 85 pF (MOS gate to vdd), switches straight onto the tune | 7.8 deg | Ring ratio 0.06 to 0.08 at tt, but the static read of the PD characteristic in the band trim saw a window of only 0.26 to 0.32 V of tune (see "Lock window bent by the slow lag-lead" below), so it was rejected |
| 5 | Attempt 3's handover; 4 kohm series with 0.7 pF across it, lag-lead of 1 kohm and 7 pF | 12.4 deg | Ring ratio 0.016 at tt, but 19.0 deg of kick at ss_cold (see "Tune held up through the handover" below) |
| 6 | As attempt 5 with 2 kohm and 1.2 pF in series, lag-lead of 500 ohm and 14 pF | not run | 15.3 deg of kick and a ring ratio of 0.038 at ss_cold |
| 7 | As attempt 6 with 0.8 pF across the series resistor (the design) | 10.0 deg | 13.7 deg at ss_cold in a trial run; the bench runs are in "Loop damping" below |
| 8 | As attempt 7 with the hold delay resistor cut from 14.6 to 11 kohm | not run | 13.0 deg at ss_cold; rejected, because it saves only 0.7 deg and shortens the tt hold to less than the new branch needs to settle |

The cause of the first two failures is that any fixed threshold on |U - L| must stay below the
smallest locked separation (about 0.3 V), so it opens the switch only near the crossing. The third
attempt scales the threshold with the locked separation itself. A lead gain of 0.2 (k = 0.8) was
tried as well and rejected, because at tt the loop hunted for 200 ns before it settled. Note that the
switch closes only while |U - L| exceeds about 0.2 V at DC, which is close to the locked separation
at the low-|c| edge of the window at ss_cold.

Attempts 4 to 8 keep the handover of attempt 3 and change the tune network. Attempts 4 to 6 and 8
are trial runs of 300 ns at an 8 ps step, with flips at 120 and 200 ns and the band code and start
tune of an earlier trim. The kick falls with the network's high-frequency gain (the share of a fast
step on U that reaches the tune), because the selected branch rises for 0.5 ns at tt and 0.75 ns at
ss_cold before its switch opens. It also falls with the time the lifted tune takes to relax through
the lag-lead resistor during the hold, which lasts about 1.5 ns at tt and 3 ns at ss_cold. Half of
the kick at ss_cold builds up during that hold, with the tune 8 mV above its lock value.

### On the extracted core

The drawn comparator hands over more slowly than its schematic, so the extracted core kicks several
times as much. With the comparator as drawn, the lock bench at ss_cold and +10 MHz (`signoff sim
signoff/demod.toml lock --corner ss_cold --at foff_mhz=10`) gave a kick of 63.39 deg, 62.4 to
63.4 deg at each of the three flips, with acq_ns 86.60, no bit error and a ring ratio of 0.109.
At tt the same copy of the bench as the attempts below, with the comparator as drawn, gave a
kick of 36.69 deg (33.5 to 36.7 deg at the three flips), with acq_ns 49.65, no bit error and a ring
ratio of 0.105.

Attempts 9 to 12 change only the comparator, in a copy of the flat extracted core, and leave the
layout as drawn. Each ran the lock bench's own script in a copy of the bench's run folder, whose
`cells.spice` carries the change, with a copy of signoff's start-up file and the bench's
environment:

```
SPICE_USERINIT_DIR=<folder of the start-up file> SIGNOFF_HEADER=header.spice \
SIGNOFF_NETLIST=cells.spice SIGNOFF_DIR=. SIGNOFF_CORNER=ss_cold SIGNOFF_TEMP=-20 \
SIGNOFF_VDD=1.08 SIGNOFF_FOFF_MHZ=10 python3 -m twinloop.bench_lock
```

At tt the header is the tt one, with a temperature of 25 C and a supply of 1.2 V. The band trim and
the start tune are the bench's own, so a change in the comparator can move the band code. Every run
took 8.2 to 11.2 CPU-minutes.

| Attempt | Change in the extracted comparator | Corner | Band | acq_ns | bit_errors | kick_deg | ring_ratio |
|---|---|---|---|---|---|---|---|
| As drawn | none | ss_cold | 11 | 86.60 | 0 | 63.39 | 0.109 |
| As drawn | none | tt | 16 | 49.65 | 0 | 36.69 | 0.105 |
| 9 | Cdel cut from 8 to 6 um square (96 to 54 fF), so that with the wiring on dly (about 42 fF) the hold is as long as the schematic's | ss_cold | 11 | 27.06 | 0 | 57.96 | 0.102 |
| 10 | Tail Mt from m = 10 to 14 and the cross-coupled loads Mac and Mbc from 3 to 2 um (more first-stage current, less hysteresis), Cdel as in attempt 9 | ss_cold | 11 | 83.51 | 0 | 41.47 | 0.104 |
| 11 | Wiring capacitance of a, b, sel, selb, dly, dlyb and seld scaled by 0.4 (what a tighter layout would give), tail Mt at m = 14 | ss_cold | 12 | 21.21 | 0 | 28.56 | 0.111 |
| 11 | as above | tt | 16 | 33.58 | 0 | 16.83 | 0.116 |
| 12 | Attempt 11 with Mac and Mbc at 2 um | ss_cold | 11 | 22.56 | 0 | 26.88 | 0.111 |

No attempt meets the 15 deg budget at ss_cold. Attempt 11, the best of the three, also misses it at
tt, and attempt 12 (beyond the three) shows that less hysteresis on top of it saves only 1.7 deg. Every
run acquired well within 200 ns with no bit error and a ring ratio of at most 0.116, and each
attempt's kick is the same within 1.5 deg at its three flips. Attempt 10's weaker hysteresis did not open a
switch on the loop's own settling in the middle of the window, but the window's |c| = 0.3 edge,
where that hazard lies, was not run, nor were ff_hot and the -10 MHz start. `cells/cmp.sch` is
unchanged.

The comparator loses its speed in the extraction's wiring capacitance, not in its devices. An
open-loop run of the comparator alone at tt, with both switch gates and the tune saved and read (a
script outside the project, not committed, on the comparator cut out of the extracted core) (the bias cell, U and L from the lpf cells driven
through 300 ohm by a +-0.2 V step of 0.75 ns, the tune loaded by 1.5 pF) shows it. The schematic
turns the closed switch's gate off as U and L cross and the other gate on 1.6 to 1.9 ns later. With
every extracted wiring capacitor added it takes 0.37 ns to turn the gate off and 2.9 to 3.8 ns to
turn the other on, as slow as the extracted netlist. The first stage's outputs a and b carry 61 to
63 fF each, a third of it between a and b, and alone delay the turn-off by 0.18 to 0.20 ns. The
hold's chain (sel, selb, dly, dlyb, seld) carries 32 to 42 fF a node, against a few fF of gate on
0.5 um pull-downs, and alone lengthens the turn-on by about 1 ns. The switch node sw adds the rest.
In the closed loop the turn-off counts most, because the selected branch lifts the tune until its
switch opens. Restoring the hold's length (attempt 9) saves 5 deg at ss_cold, more first-stage
current (attempt 10) another 16 deg, and the shorter wiring on a, b and the hold's chain (attempt 11)
brings the kick to 28.6 deg at ss_cold and 16.8 deg at tt, still about twice the budget at
ss_cold.

The kick therefore cannot be met by resizing the drawn comparator. A redrawn first stage and hold
chain with about 0.4 times the wiring capacitance is needed, and even then the first stage must be
faster still (more current into smaller output nodes) or open the switch earlier, and a stronger
lead must be checked in the closed loop at |c| = 0.3 because of the hazard of a switch opened on the
loop's own settling.

## Loop damping

After a carrier flip the phase error rang with a second extremum of 32 to 42 % of the first (ring
ratio 0.42 at tt with the 300 ohm and 5.9 pF lag-lead), which is a damping near 0.3. The cause is
the delay of the PD, summer and filter path. An open-loop run (LO from sources at the lock phase, a
10 deg LO phase step, the tune loaded by a running VCO) shows the unloaded branch settling with a
time constant of about 0.5 ns, and Ko is 850 MHz/V at the tt lock point, so K is about 2 pi 470 MHz.
With a high-frequency gain of 0.35 the crossover sat near 170 MHz, where that delay alone costs
about 30 deg of phase.

The tune network now puts the crossover near 80 MHz. The switches drive a common node, which
reaches the tune through 2 kohm (Rser) with 0.8 pF (Cff) across it, and the lag-lead on the tune is
500 ohm and 14 pF (Cll). The 500 ohm is now Rll (443 ohm) in series with the closed switch Mcl of
the acquisition aid (see "No acquisition from power-up").

| Quantity | Value at tt |
|---|---|
| Source resistance (summer 300 ohm, filter 56 ohm, switch about 100 ohm) | 456 ohm |
| High-frequency gain, Rll over the whole series resistance | 0.17 |
| Lag-lead zero, 1 / (2 pi Rll Cll) | 23 MHz |
| Lag-lead pole, from the whole series resistance and Cll | 4 MHz |
| Share of a slow step on U drawn by the tune network | 12 % |
| Varactor load on the tune (fitted to the open-loop step) | about 1.5 pF |

Cff is about twice Rll times the varactor load over Rser. It keeps the tune pole (Rll with the
varactor load) from adding its lag near the crossover, and leaning to over-compensation gives a
little lead. The values were chosen with a phase-domain model of the loop and this network (a
first-order PD delay, the resistors and capacitors above, the handover as a 0.5 ns pull and a
1.5 ns hold), fitted to the open-loop step. It gives 0.42 at tt for the old network, as measured.
For this network it gives at most 0.11 over K from 2 pi 160 to 2 pi 540 MHz, a PD delay of 0.4 to
0.65 ns, a varactor load of 0.8 to 2 pF and a source resistance of 420 to 620 ohm, against 0.64 for
the old network over the same range.

### Ring ratio by corner

The ring ratio is the worst over the three flips of the lock bench. The band code is the bench's
own trim, with the VCO started 10 MHz above the carrier. The window edges were run once, by moving
the carrier to where the lock point sits near |c| = 0.3 or 0.7 at the corner's own temperature and
supply, with the trimmed band code and the VCO started 10 MHz above that carrier.

| Corner | Carrier, band | Lock point | acq_ns | bit_errors | kick_deg | ring_ratio | Run |
|---|---|---|---|---|---|---|---|
| tt | 2450 MHz, band 19 | trimmed | 14.24 | 0 | 10.01 | 0.055 | `signoff sim signoff/demod.toml lock --corner tt --at foff_mhz=10` |
| ss_cold | 2450 MHz, band 15 | trimmed | 23.44 | 0 | 15.31 | 0.065 | same, `--corner ss_cold` |
| ff_hot | 2450 MHz, band 25 | trimmed | 11.69 | 0 | 6.11 | 0.056 | same, `--corner ff_hot` |
| ss_cold | 2437.1 MHz, band 15 | \|c\| near 0.70 | 34.13 | 0 | 18.45 | 0.072 | bench copy, carrier moved, 4 ps |
| ss_cold | 2509.8 MHz, band 15 | \|c\| near 0.34 | no lock | 4 | | | bench copy, carrier moved, 8 ps |
| ff_hot | 2402.5 MHz, band 25 | \|c\| near 0.66 | 19.74 | 0 | 8.70 | 0.086 | bench copy, carrier moved, 4 ps |
| ff_hot | 2511.3 MHz, band 25 | \|c\| near 0.34 | 9.69 | 0 | 2.94 | 0.068 | bench copy, carrier moved, 4 ps |
| tt, -10 MHz | 2450 MHz, band 19 | trimmed | 6.52 | 0 | 10.01 | 0.055 | `signoff sim signoff/demod.toml lock --corner tt --at foff_mhz=-10` |
| tt, old network | 2450 MHz, band 19 | trimmed | 25.7 | 0 | 17.71 | 0.423 | `signoff sim`, before these changes |

The ring ratio is met at every point that locks, with the largest value (0.086) at the ff_hot
high-|c| edge. The kick is within 15 deg at tt, at ff_hot and at both ff_hot edges, and misses it at
ss_cold (15.3 deg trimmed, 18.5 deg at the high-|c| edge), where the hold lasts about 3 ns. The
-10 MHz start was run at tt only, and ss_cold and ff_hot were run at +10 MHz only.

### Step limit of the lock bench

A copy of the lock transient at an 8 ps step limit, with the band code and start tune still taken
from 4 ps reads, acquired in 19.48 ns against 20.29 ns at 4 ps (tt, +10 MHz, extracted core), and
its tank started 9.1 MHz from the carrier against 18.8 MHz. The start differed because the VCO reads
and the lock run took different steps, which shift the tank's frequency by different amounts. Every
read and run of the command benches now takes 8 ps, and the lock bench's figures before and after
that change are in "CPU budget of the benches".

## Lock window short of 2.40 GHz

The window is the tune range where 0.30 <= |c| <= 0.70, and it moves up with temperature because Vdc
is a resistor voltage from the constant-gm current. At 85 C it reaches the flat top of the varactor's
C-V step, where Ko falls, so the low end of the band is lost first.

| Attempt | Change | f_low_mhz, tt / ss_cold / ff_hot | f_high_mhz, tt / ss_cold / ff_hot |
|---|---|---|---|
| 1 | First cut, summer pair degenerated by 100 ohm | 2403.2 / 2428.6 / 2394.3 | 2512.2 / 2514.3 / 2510.3 |
| 2 | Summer degeneration cut to 10 ohm, so A rises by about 12 % and the window's low end moves down | 2394.2 / 2408.9 / 2380.6 | 2520.2 / 2508.8 / 2512.2 |
| 3 | VCO tail and the PD and summer lines from a vgs/R reference in the bias cell, pair widened to 28 um, varactor gate bias from a diode on that line plus 80 mV, Gilbert load up by 10 % | 2377.2 / 2406.7 / 2379.0 | 2516.4 / 2512.3 / 2534.4 |
| 4 | As 3, with two thirds of the 80 mV lift across rsil, so gbias rises by about 0.25 mV/K with the window's tune | 2369.9 / 2397.1 / 2374.2 | 2519.5 / 2515.7 / 2536.1 |
| 5 | Varactors M4 and M5 from 140 to 200 um, fixed tank capacitors C3 and C4 from 19.2 to 17.7 um square | not run / 2389.0 / not run | not run / 2544.9 / not run |
| 6 | As 5, with the whole gbias lift across rsil (R5 and R7, 5.4 kohm), about 110 mV and 0.34 mV/K | not run / 2377.9 / not run | not run / 2557.7 / not run |
| 7 | As 6, with the VCO tail cut from 51 to 50 units | 2349.3 / 2377.6 / 2350.4 | 2554.5 / 2558.7 / 2565.1 |
| 8 | As 7, on the drawn and extracted core | not run / 2413.3 / not run | not run / 2502.6 / not run |
| 9 | As 8, with the balun's follower sinks driven push-pull | 2379.1 / 2413.5 / 2369.8 | 2551.7 / 2546.6 / 2560.1 |
| 10 | As 9, with the varactor gate bias settling within the VCO reads (see "Varactor bias settling") | 2387.4 / 2413.0 / 2377.0 | 2546.8 / 2533.6 / 2561.6 |
| 11 | As 10, with the new Gilbert loads and data comparator, and the band trim aiming 22 MHz under the carrier | 2365.8 / 2402.5 / 2347.3 | 2521.6 / 2522.4 / 2525.6 |
| 12 | As 11, with a lift of 26 MHz (see "Window centred over temperature"); tt and ff_hot choose the codes of attempt 11, so their figures are those runs' | 2365.8 / 2387.5 / 2347.3 | 2521.6 / 2505.4 / 2525.6 |
| 13 | As 12, with the fixed tank capacitors cut from 17.7 to 14.1 um square to centre the bank (see "Band bank off-centre") | 2357.0 / 2394.3 / 2350.8 | 2511.9 / 2514.7 / 2529.9 |

At ss_cold the tank swings only 0.20 to 0.22 V at -20 C and Vdc is only 0.31 to 0.43 V, so A is
small and the summer cannot make it up. More VCO current at ss, or amplitude control, is the next
step, with a stress check at ff_hot, where the tank already swings 0.45 to 0.48 V a side.

Attempts 3 and 4 were run with `signoff sim signoff/demod.toml band --corner X` at each corner. The
tank now swings 0.26 to 0.34 V a side over the corners and both temperature ends, and at tt A and
Vdc hold within 0.475 to 0.502 V and 0.451 to 0.465 V from -20 to 85 C (Vdc 0.413 to 0.522 V
before). In attempt 3 the window still drifted up by 17 to 37 MHz from -20 to 85 C, because its tune
rises by about 0.10 V while the varactor's threshold falls by only about 0.08 V. Attempt 4 raises
gbias with temperature to make up the difference. The band rows are met at every corner, and the
margin of one band step is met at tt and ff_hot. At ss_cold the low end misses 2385 MHz, because at
1.08 V the summer's Vdc and A fall by about 12 and 18 % against 1.20 V (ss, 25 C: A 0.399 V,
Vdc 0.406 V against 0.487 V and 0.459 V), so A is only 0.38 V at both temperature ends. The figures
of attempt 4 are:

| Corner | Temperature | A (V) | Vdc (V) | Window tune (V) | Window (MHz) |
|---|---|---|---|---|---|
| tt | -20 C | 0.475 | 0.451 | 0.032 to 0.222 | 2360.1 to 2520.0 |
| tt | 85 C | 0.485 | 0.465 | 0.130 to 0.324 | 2369.9 to 2519.5 |
| ss_cold | -20 C | 0.383 | 0.389 | 0.032 to 0.185 | 2375.2 to 2515.7 |
| ss_cold | 85 C | 0.381 | 0.408 | 0.134 to 0.287 | 2397.1 to 2523.2 |
| ff_hot | -20 C | 0.545 | 0.485 | 0.035 to 0.253 | 2364.2 to 2538.3 |
| ff_hot | 85 C | 0.558 | 0.508 | 0.140 to 0.363 | 2374.2 to 2536.1 |

With the damped tune network of the loop in place, the 30 ns static read of the window was bent by
the lag-lead's charge and gave 2400.7 MHz at ss_cold, a miss by 0.7 MHz. Each |c| is now held for a
charging step before the two reads (see the note on the open-branch read), and ss_cold gives 2398.2
to 2515.7 MHz, met by 1.8 MHz at the low end.

## Window on the drawn core

Attempt 8 in the table above is the band bench on the extracted core (`signoff sim
signoff/demod.toml band --corner ss_cold`, with the VCO reads loaded by the whole core). At -20 C the
window covers 2386.3 to 2518.3 MHz (A 0.351 V against 0.379 V on the schematic), but at 85 C only
2413.3 to 2502.6 MHz, because A falls to 0.249 V against 0.374 V. A probe of the PD path at ss_cold
and 85 C gave, extracted against schematic, 0.179 against 0.231 V peak to peak at the balun output,
0.141 against 0.196 V of RF at the Gilbert gates and 0.396 against 0.512 V of LO there. The core's
RF inputs carry 100 to 106 fF of wiring that the balun's followers drive, the Gilbert gates 27 to 33
fF each behind their MIM capacitors, and the tank swings about 8 % less under the core's load. The
balun's drive was the first fix (attempt 9, see "Balun drive into the drawn core"): it brings the RF
at the Gilbert gates back to the schematic's level and the window's high end to 2546.6 MHz, but the
low end at ss_cold and 85 C stays at 2413.5 MHz, because the LO at the quads' gates still swings
about 23 % less than on the schematic. More LO at the quads, or more A from the summer at 1.08 V, is
the next attempt.

## Band margin from a larger Ko

The band rows need one band step (about 15 MHz) of margin at each end, so after the trim at 25 C and
1.20 V the window must cover about 2385 to 2515 MHz at both temperature ends of every locked corner.
At ss_cold the window is only about 0.15 V of tune wide at 1.08 V, against 0.19 V at tt, so attempt 4
covered only 117.5 MHz there. Ko is the lever left in the VCO. Attempts 5 to 7 in the table above
were run with `signoff sim signoff/demod.toml band --corner X`. Between the bench runs, the VCO alone
was read at code 16 at the window ends of attempt 4 (the tune values in the table above), which takes
under a minute a corner.

Attempt 5 widens the varactors by 43 % and takes the same mean capacitance off the fixed capacitors,
so the frequency at the window's middle moves by less than 12 MHz at code 16. Ko over the window
rises from 770 to 900 MHz/V to 960 to 1200 MHz/V. At ss_cold the window at each temperature was then
wide enough (2360.0 to 2544.9 MHz at -20 C), but the low end at 85 C had drifted up to 2389.0 MHz.
The drift in frequency grows with Ko, while the temperature slope of gbias of attempt 4 was sized for
the old Ko. Attempt 6 puts the whole lift of gbias on rsil, so the rsil share of the lift grows from about 53
to 108 mV and its slope from about 0.17 to 0.34 mV/K. In the VCO reads at ss and 1.08 V this cut the low end's drift from -20 to 85 C from 32.5
to 16.6 MHz and widened the band covered at both temperatures from 150.4 to 172.9 MHz, and the band
bench gave 2377.9 to 2557.7 MHz at ss_cold. The swing at ss fell by about 15 mV at the same tune, probably
because the larger lift holds more of each varactor in inversion, where it loads the tank.

Attempt 7 is the design. It cuts the tail by one unit for the swing at ff_hot (see the next note).

| Corner | Band code | Window at -20 C (MHz) | Window at 85 C (MHz) | Margin below 2400 / above 2500 (MHz) |
|---|---|---|---|---|
| tt | 13 | 2345.4 to 2561.1 | 2349.3 to 2554.5 | 50.7 / 54.5 |
| ss_cold | 8 | 2366.0 to 2563.3 | 2377.6 to 2558.7 | 22.4 / 58.7 |
| ff_hot | 18 | 2344.6 to 2574.5 | 2350.4 to 2565.1 | 49.6 / 65.1 |

The band step is 15.3 MHz at tt (codes 13 and 14) and about 17 MHz at ss_cold, far below the coverage
less 100 MHz (at least 80 MHz). The trimmed codes run from 8 at ss_cold to 18 at ff_hot, so the
bank keeps several codes to spare at both ends for the crossed passives.

At tt, `signoff sim signoff/demod.toml lock --corner tt --at foff_mhz=10` with attempt 7 (band 13)
gave acq_ns 28.26 (14.24 before), bit_errors 0, kick_deg 11.49 (10.01 before) and ring_ratio 0.045
(0.055 before), in 18.1 CPU-minutes. The loop still locks and stays damped with the larger Ko. The
lock bench was not run at ss_cold, at ff_hot or at -10 MHz, and the window edges were not rerun.

### Tank swing with the larger varactors

With attempt 6 and the tail at 51 units, the vco_start bench gave 0.3536 V a side at ff_hot and
-20 C, over the 0.35 V budget. The tail is now 50 units. The start at ss_cold and 85 C stays at 238 ns
against the 250 ns row, as with 51 units.

| Corner | -20 C | 85 C | Start, worse end | Stress |
|---|---|---|---|---|
| tt | 0.3235 V | 0.3101 V | 199 ns | 1.229 V |
| ss_cold | 0.2834 V | 0.2635 V | 238 ns | 1.112 V |
| ff_hot | 0.3483 V | 0.3355 V | 162 ns | 1.339 V |

These come from `signoff sim signoff/demod.toml vco_start --corner X --at temp=T`. The swing holds
the 0.25 to 0.35 V budget at every locked corner and both temperature ends. The crossing ss with
best-case passives still swings 0.405 V a side (`signoff sim signoff/crossed.toml levels --corner
ss_bcs`), because the tail is a gate-source voltage over rppd and rises as rppd falls. A resistor
defined tail cannot remove that, and an amplitude loop has not been built. In the CI run of the
whole crossed configuration, with the drawn core's balun drive merged, ss with best-case passives
swings 0.368 V, and ff with worst-case passives swings 0.242 V, under the 0.25 V budget, because the
smaller tail and wider varactors that hold ff_hot at -20 C under 0.35 V take it below.

### Window at 1.08 V

With a band code trimmed at 1.20 V, the crossing tt at 1.08 V covers 2388.1 to 2554.5 MHz
(`signoff sim sweeps/crossed_band.toml band --corner tt_low`, band 13), against 2405.2 to 2512.2 MHz
before and 2399.1 to 2537.0 MHz with attempt 5 and a 50-unit tail. The crossing ff at 1.08 V and 85 C covers 2387.4 to
2565.2 MHz (band 12), against 2408.2 to 2524.8 MHz before. Both now meet 2400 and 2500 MHz. The
crossing ss with best-case passives (`--corner ss_bcs`) still misses. With the bank centred (see
"Band bank off-centre") it trims to band 27 and covers 2408.2 to 2519.6 MHz, against 2431.0 to
2545.6 MHz at band 20 before. There A is 0.354 V at 85 C and the window's tune at 85 C runs only from
0.145 to 0.286 V, so the low end at 85 C sets it.

The supply still moves the window. At tt and 85 C its tune runs from 0.169 to 0.317 V at 1.08 V and
from 0.137 to 0.325 V at 1.20 V, so the low end rises by 39 MHz while the high end stays put. A gbias
that followed Vdc down with the supply would raise the frequency at every tune and so move the low
end, the one that misses, further up. The window's low end would need a varactor bias that rises as
the supply falls, which this cell does not have, so the wider Ko is the only supply repair made.

## Slow whole-macro transient

The 2.2 us demodulation run took 42 CPU minutes with a 4 ps step limit. An 8 ps limit ran a 300 ns
trial 2.6 times faster with the same data, so the demodulation bench uses 8 ps.

### Step limit of the PD path reads

The band and lock benches read the lock window from two PD-path transients (the LO swept once
against the carrier, then held at six static phases). At tt, with the LO at 0.30 V peak on 0.62 V,
the reads at an 8 ps step limit gave the tune at |c| = 0.7 and 0.3, A and Vdc within 0.1 mV of the
4 ps reads (0.0612, 0.2528, 0.4790 and 0.4564 V) in 2.6 CPU-minutes against 5.0, because U and L are
filtered far below the carrier. A frequency read moves with the step (2357.4 MHz at 4 ps against
2348.8 MHz at 8 ps, band 16 and tune 0.06 V), so the VCO reads were first kept at 4 ps. They now
take 8 ps like every other read (see "CPU budget of the benches").

## Offset beyond the trim range

Over 40 mismatch samples at tt the untrimmed comparator-input offset is 17.7 mV mean and 34.4 mV
sigma, so its 3-sigma spread (-85 to +121 mV) is wider than the balance DAC's +-96 mV. Two samples
cannot be trimmed at all, the mean + 3 sigma of the offset at the lowering end is +24 mV, and the
largest step near the chosen codes reaches 2.32 mV. The spread comes mostly from the summers' output
mirrors (0.13 um PMOS with a gain of 10 into 262 ohm), whose mismatch the summer's gain now carries
straight to the output. Longer mirrors, or a DAC with a wider range at the same step, are the fixes
to try. The trim bench reports a sample beyond the range as unmeasured rather than guessing its trip
point.

That first cut measured the trip from the data pin with the tank held at 0.6 V DC, and printed half a
step as the trimmed offset. The trim bench now runs the balance search with the LO from sources at the
tank's DC level and swing, read from one VCO run at band code 16 with the tune at 0.45 V in the same
sample (about 2.61 GHz, 0.38 to 0.39 V peak a side, 0.59 V DC). It reads U - L and the data
comparator's first-stage output (`da - db` in the comparator) at code 0, both range ends and the
magnitude carries in one transient, predicts the trip code from these reads, and reads four codes
around it in a second transient. The trip is interpolated in U - L between the two adjacent codes
whose first-stage outputs bracket zero, and the code whose residual is nearer zero is chosen.

### Summer and balance DAC

The output mirror keeps its 0.13 um length, because a 0.5 um mirror cannot hold the summer's
bandwidth (see below). Its input is four 6 um instances and its output forty, all of one geometry, so
that the kit's per-instance length and threshold draws average. The half tails are eight 2 um
instances each. At tt (1.20 V, 25 C, inputs at the PD's resting 0.904 V, DAC at code 0, loaded by the
filter and comparator) the summer compares as follows.

| Figure | Before | After |
|---|---|---|
| Vdc | 0.4778 V | 0.4762 V |
| Gain, PD output to summer output | 2.799 | 2.814 |
| Output resistance at 1 MHz | 201.7 ohm | 202.8 ohm |
| -3 dB frequency at the output | 378 MHz | 379 MHz |
| Pole of the mirror node | 399 MHz | 400 MHz |
| Current of each summer | 1.93 mA | 1.93 mA |
| U - L sigma of the two summers alone, 40 samples, DC | 20.8 mV | 8.7 mV |

The summer's own pole is therefore near 0.4 GHz, not above 2 GHz, both before and after. A loop that
crosses over near 300 MHz loses about 37 degrees to it, which may be part of the ringing after a
carrier flip.

The DAC cells are 2 um by 12 um with a cascode each (one 0.5 um unit per cell), bits 4 and 5 are two
and four separate instances of eight cells, and the cascode gate is held by 0.94 pF. The reference
has 31 cells, so the LSB is 20 uA / 31. The full-scale step at tt is 1.31 mV in a DC run of the
summers and DAC (0.86 mV at ss, 1.08 V, -20 C and 1.83 mV at ff, 1.32 V, 85 C, against 1.53, 1.03
and 2.08 mV before).

### Results over 40 samples

`signoff sim signoff/demod.toml trim --corner tt --samples 40 -j 2`, schematic netlists:

| Figure | Mean | Sigma | Range | Row |
|---|---|---|---|---|
| offset_mv (trimmed residual) | 0.00 mV | 0.41 mV | -0.72 to 0.66 mV | met, 3 sigma within -1.22 to 1.22 mV |
| untrimmed_mv | -4.13 mV | 24.1 mV | -47.3 to 38.8 mV | reported for all 40 |
| offset_top_mv | 77.5 mV | 23.0 mV | 35.6 to 116.1 mV | met, mean - 3 sigma = 8.4 mV |
| offset_bottom_mv | -85.7 mV | 25.2 mV | -132.5 to -35.0 mV | met, mean + 3 sigma = -10.2 mV |
| step_mv | 1.44 mV | 0.11 mV | 1.21 to 1.70 mV | met, largest 1.70 mV |

No sample lies beyond the range, and the full-scale step is 1.30 mV ((77.5 + 85.7) mV / 126). The
run took 42.4 CPU-minutes, 64 s a sample. The mean at code 0 is within 5 mV, but the sigma of
24.1 mV is above the budget's 20 mV. Its shares, from the same 40 samples, are the comparator's
first-stage trip (sigma 20.7 mV in U - L) and U - L at code 0 (sigma 21.8 mV, of which the summers
give about 8.7 mV and the Gilbert cells most of the rest). Both shares lie in cells that this work
did not change. Two changes were tried on copies of those netlists:

| Change | Run | Result |
|---|---|---|
| Gilbert loads R6, R7 from 1 um by 3.4 um to 4 um by 13.6 um (same value) | 20 samples, LO running, codes 0 and 16 | U - L sigma at code 0 from 26.4 to 12.8 mV |
| Data comparator pair Md1, Md2 4 um by 1 um, loads Mda, Mdb and their copies Mdax, Mdbo 8 um by 1 um | 40 samples, DC, tank held | first-stage trip sigma from 21.8 to 8.4 mV |
| Both together | 20 samples, LO running | U - L sigma 12.9 mV, trip sigma 14.3 mV, offset sigma 21.9 mV |

With the LO running the trip spreads more than in the DC run, so the LO ripple on U and L that
reaches the comparator's divided inputs is a likely further share. Neither change has been run through
the lock, band or demodulation benches.

### Failures met

- A 0.5 um output mirror (24 um input, ten 24 um outputs) gave 7.9 mV of U - L sigma for the two
  summers, but Vdc fell to 0.427 V, the gain to 1.77 and the output's -3 dB frequency to 143 MHz. The
  mirror node's pole is the device's transit frequency divided by eleven, so no 0.5 um mirror with a
  current gain of ten keeps the bandwidth. The mirror stays at 0.13 um, split into instances, and the
  0.5 um rule is not met for M5 and M7.
- Stepping all codes in one transient first jumped from code 63 to -63. The lead network of the
  switch comparator saw the 0.24 V step, closed the upper switch for a moment and tied U to the
  floating tune node at 0.23 V, which dragged U down by 70 mV for tens of ns. The codes are now read
  in rising order, 15 codes apart at most.
- After a code change U - L kept drifting by 0.4 mV for more than 20 ns, because the toggling cells'
  drains coupled into the DAC's reference gate line (about 12 pF, with a time constant near 30 ns). Cascodes and the 0.94 pF on
  their gate line removed the tail, and U - L now settles to 0.05 mV within 4 ns.
- With the first cascodes, whose widths only roughly followed the bit current, the cells sat at
  drain voltages from 0.37 to 0.42 V, and the step at the 31 to 32 carry was 1.50 mV against 1.29 to
  1.34 mV at the other carries at tt. One cascode unit per cell made the drain voltages equal within
  2 mV and the carry steps follow their neighbours.
- The first-stage output settles about 0.7 ns behind U - L, so the first read of a transient holds
  6 ns after the LO starts.
- The data pin does not turn where the first stage does. Over the 40 samples it turns between 47
  codes below and 62 codes above the chosen code, and in 5 samples it does not turn at any code read,
  because the comparator's second stage and output inverter add an offset of their own (about 20 to
  90 mV in U - L). A production search through the data pin alone therefore trims to a different
  point, and for those 5 samples finds none.
- The kit draws mismatch in netlist order, so adding a device changes every later draw. Samples of
  two netlist versions cannot be compared one by one, only as spreads.

With the new summer and DAC the band bench at tt gives 2394.5 to 2520.3 MHz (2395.8 MHz at the low
end before), and the lock bench at tt and +10 MHz acquires in 6.9 ns with no bit error and a kick of
17.6 degrees. Not run with them: the lock and band benches at ss_cold and ff_hot, the demodulation,
vco_start and bias_start benches, and the trim bench at any corner but tt.

## Lock window bent by the tune network

With the 5.9 pF lag-lead on the tune, the PD characteristic taken from a 20 MHz beat came out with
Vdc 60 mV low and a window of only 0.10 to 0.23 V at tt, because the selected branch drove the large
capacitor through the switch while the phase turned. The characteristic is now read at four static LO
phases (c = 0.7, 0.3, -0.3 and -0.7), each held 30 ns, after the beat run has found the phase of the
peak from the zero crossings of U - L, where both switches are open. At tt this gives 0.074 to 0.275 V.

## Lock window bent by the slow lag-lead

A lag-lead of 120 ohm and 85 pF (attempt 4 above) damped the loop well, but the band trim's static
read of the PD characteristic then gave a window of 0.26 to 0.32 V of tune at ss. The read holds
each LO phase 30 ns and takes min(U, L) at the branch nodes, while the selected branch charged the
85 pF through 456 ohm with a time constant of 49 ns and was pulled 62 % of the way towards the tune.
Holding each phase 120 ns still left the middle of the window 12 mV high at tt and picked band 20
instead of 19, at four times the CPU time of the read. The fix is the series resistor behind the
switches, so that the slow current drawn from U or L is small (12 % of a slow step), with Cff to keep
the fast path. The read at tt now gives 0.083 to 0.268 V against 0.074 to 0.275 V with the old
network, and the same band code. The window's middle is where the trim reads, so the trim is not
moved, but each edge of the window reads about 7 mV inside its true value with the 30 ns hold.

## Tune held up through the handover

With 4 kohm in series and a 1 kohm lag-lead resistor (attempt 5 above), the kick at ss_cold reached
19.0 deg although the ring ratio was 0.027. The tune, lifted by the branch before its switch opens,
relaxes through the lag-lead resistor into the varactor load (about 1.5 ns with 1 kohm), and the
hold at ss_cold lasts about 3 ns. Halving both resistors and doubling Cll (attempt 6) and then
trimming Cff to 0.8 pF (attempt 7) brought the kick at ss_cold to 13.7 deg in a trial run.

## No lock near the low-|c| edge at ss_cold

With the carrier moved to 2509.8 MHz, where the lock point sits near |c| = 0.34 at -20 C and 1.08 V
(band 15, VCO started 10 MHz above it), the loop did not acquire. The VCO fell to about 2455 MHz
within 100 ns and beat against the carrier, with 4 bit errors, in a run at an 8 ps step. The old
tune network (300 ohm and 5.9 pF) failed the same way in the same run (2 bit errors), so the new
network is not the cause. At that point the locked separation 2A|c| is only about 0.15 V, below the
0.2 V of |U - L| that the handover needs before it closes a switch (see the note under attempt 3),
so the likely cause is the handover's dead zone. This was not confirmed and is not fixed. The window
read at that corner (A of 0.22 V against 0.29 V in the design review) may also be low.

## Repeated time points in the waveform file

A full 2.2 us demodulation run ended in 'time must rise from sample to sample', because ngspice writes
a breakpoint twice with the same time. The waveform reader now keeps the later of two samples at the
same time, and a unit test covers it.

## Lock-range edge from the beat rate

The production band search first took each edge of a band code's lock range from the rate of the
`data` beat with the carrier 250 MHz outside, through a slip model in which the tune sweeps the whole
range once a half turn. At tt and band 16 the carrier 250 MHz above the range gave a 159 MHz beat,
but the one 250 MHz below gave a 400 MHz beat, and 150 MHz below still 300 MHz, so the two reads gave
no range at all. The loop filter averages a fast beat, so the tune no longer reaches the range's lower
end and the VCO runs near its top. The edges are now found by halving a bracket between a carrier that
locks and one that beats, four reads a side, and the beat only places the first read of the bracket.

## Tank swing set by the constant-gm current

With the tail at 56 units of the constant-gm current, the tank swung 0.19 V a side at ss_cold and
-20 C and 0.50 V at ff_hot and 85 C, because that current runs from 13 to 30 uA over the corners and
temperatures while the swing is current-limited. The bias cell now makes a second line, pvco, from
one vgs over an rppd: a 20 uA copy of the core sets the vgs of M38 (W/L of 2.7), and the follower
M28 holds that vgs across R4, so the line moves only with vgs and the rppd corner. The tail is
51 units of this line, and the VCO draws 0.93 to 1.18 mA over the corners (1.03 mA at tt, against
1.12 mA before). The pair is widened to 28 um so that it still switches fully at ss and 85 C. The
vco_start bench gives these final swings a side (swing_v):

| Corner | -20 C | 85 C |
|---|---|---|
| tt | 0.330 V | 0.319 V |
| ss_cold | 0.287 V | 0.270 V |
| ff_hot | 0.355 V | 0.346 V |

At ff_hot and -20 C the swing is 5 mV above the 0.35 V budget. The remaining spread is mostly the
rppd corner (about ±10 %), which a resistor-defined current cannot remove. A closed amplitude loop
would. Two fewer tail units would bring ff_hot under 0.35 V, but they would also slow the start at
ss_cold, which is already 238 ns against 250 ns, so that change has not been made.

## Follower reference without headroom at 1.08 V

The first vgs/R reference sat in the VCO cell with its own PMOS diode above the follower. At ss and
1.08 V the follower's drain stood only 0.03 V above its source and its gate climbed to 0.95 V, where
the 20 uA feed left saturation, so the tail current and the swing at ss and 85 C fell to 0.26 V. In
the bias cell the same follower still runs in triode at ss and 1.08 V, and the loop still holds its
source, but the line current is about 5 % lower than at 1.20 V.

## Varactor bias on the flat part of C-V

With the varactor gate bias from the diode M26 alone (0.42 V), the window (0.08 to 0.28 V of tune at
tt) sat at 0.14 to 0.34 V of gate-to-channel voltage, on the flat part of the C-V curve: Ko was
560 MHz/V at tt and 440 MHz/V at ss_cold, and the tt window covered only 2400.2 to 2492.7 MHz. A
resistor under the diode lifts gbias by 80 mV, and Ko at tt and -20 C is now about 800 MHz/V.

## A limited by the summer, not the Gilbert cell

A 10 % larger Gilbert load raised A at tt by only 1 % (0.497 to 0.502 V), because the summer's
input pair is fully switched by the IF swing, so its output swing is set by its own tail and R2 and
follows Vdc. At 1.08 V the balun's output falls by 11 % and the summer's Vdc by 12 %, and A at
ss_cold falls to 0.38 V. The larger load is kept because the window's low end moved down by 10 MHz
at tt. The ifp level at 1.08 V with this load has not been run.

## Stress check without a new node

The first vco_start run after the varactor bias gained its resistors stopped with 'no waveform
v(xvco.gr) for the stress check', because the deck did not save the new internal nets. The deck
now saves gs and gr as well, and the check fails in this way whenever a VCO net is left out.

## Slower start-up at ss_cold

The VCO now reaches 10 % of its final swing 238 ns after the start of power-up at ss_cold and 85 C
(190.5 ns before), against the 250 ns row. The tail is about 8 % smaller at tt, and the vgs/R line
settles through the 0.5 pF on the follower's gate. This is met, with little margin.

## Window at 1.08 V on the crossings

The band bench's static window was run at two crossings with the code trimmed at 25 C and 1.20 V
(tt: code 16, ff with best-case passives: code 21), from a private header with the crossing's supply.
At tt and 1.08 V the window covers 2403.3 to 2506.1 MHz (A 0.389 V and 0.383 V, Vdc 0.404 V and
0.423 V at -20 and 85 C), so the low end misses 2400 MHz there. A falls at 1.08 V for the reason
given in the note on the summer: the IF swing at the characteristic's peak falls by 13 % from 1.20 to
1.08 V, and the vgs/R line by about 2 to 5 %. A private copy of the summer with its output mirrors
0.5 um long did not change the fall of Vdc (0.90 of its 1.20 V value either way, ss and 25 C), so the
supply rejection of the bias line and the balun is the next step. At ff with best-case passives and
1.08 V the window covers only 2430.1 to 2525.6 MHz: at 85 C A is 0.368 V and the window sits at 0.198
to 0.345 V of tune, on the flat part of C-V (2447.2 to 2512.3 MHz before). At tt and 1.32 V the window covers
2356.7 to 2523.1 MHz (A 0.524 V and 0.571 V). At ss with best-case passives and 1.08 V (code 22) the
window covers only 2452.4 to 2524.5 MHz (A 0.379 V and 0.304 V, Vdc 0.379 V and 0.411 V at -20
and 85 C), so this crossing misses the band by far (2444.7 to 2500.3 MHz before). The crossing ff with
worst-case passives has not been run.

## Window read from the open branch

To avoid the lag-lead's slow charge, the static window read was tried on the open branch, max(U, L),
mirrored about Vdc. At ss_cold and -20 C this gave A = 0.206 V and a band of only 2414.3 to
2455.3 MHz, because the open branch rises to 0.63 V, where the summer's output mirror leaves
saturation at 1.08 V and compresses. Only the selected branch has to be linear, so the read is back on
min(U, L) with a 30 ns hold. That read still carries the lag-lead's charge, which puts each window
edge about 7 mV inside its settled value at tt, so the band rows read slightly pessimistic.

## Data pin away from the first-stage trip

The trim bench finds the trimmed residual at the data comparator's first stage, but that stage has
diode loads and a gain near one, so the second stage's offset is not divided down. Over the 40
samples at tt the data pin turns between 47 codes below and 62 codes above the code chosen at the
first stage, and in 5 samples at none of the codes read. A production trim through the data pin alone
therefore trims to a different point than the trim rows judge.

A redesign of the data path was tried: a divider of four 11.7 kohm resistors with no capacitors, a
first stage of 16u/1u separate instances on 20 kohm loads (gain 5.2), a second resistor-loaded stage
(gain 4.1) and a mirror-loaded decision stage, 0.22 mA in all. On the comparator alone it cut the
trip's sigma from about 21 to 5.9 mV over 40 samples, with the data pin within 1.2 mV of the preamp's
trip. In the trim bench over 40 samples, the pin turned within -1 to +2 codes of the chosen code in
the 24 samples where it was read, but 10 samples failed the pin read and 6 found no trip, because the
preamp settles in about 4 ns, longer than the bench's 4 ns holds, and both U and L step at the sign
change and the 15/16 carry. Its decision also takes 3.1 to 3.6 ns at ss_cold. The redesign is not in
the macro yet. The next step is a faster preamp or longer holds at the carries within the trim
bench's CPU budget.

## Data comparator first stage

The data comparator keeps its form: a resistive divider lifts U and L for an NMOS pair on diode
loads, PMOS copies of the loads and an NMOS mirror turn the pair's currents into one output `od`,
and a decision stage drives `data`. Its devices are now long and matched, and the divider gain is 0.5
instead of a third, so that the pair's own offset counts twice in U - L rather than three times.
The copies, the mirror and the decision stage were changed again later (see "Data pin trip at the
ends of the balance range"); the table gives the sizes of both changes.

| Device | Before | Now |
|---|---|---|
| Rd1u, Rd1l (U to pd, L to qd) | 62 kohm, 0.5 by 120 um | 15 kohm, 0.5 by 28.8 um |
| Rd2p, Rd2q (pd and qd to vdd) | 31 kohm, 0.5 by 60 um | 15 kohm, 0.5 by 28.8 um |
| Md1, Md2 | 4 by 0.26 um | 8 by 1 um, two fingers |
| Mda, Mdb | 2 by 0.26 um | 8 by 0.5 um, two fingers |
| Mdax, Mdbo | 2 by 0.26 um | 8 by 0.5 um, then 16 by 1 um, two fingers |
| Mdx, Mdo | 1 by 0.26 um | 2 by 0.5 um, then 4 by 1 um |
| Md5p, Md5n (first inverter) | 0.5 and 2 um | 1 and 1.5 um, then the replica stage: Md5a and Md5b 8 by 1 um, Md5n 4 by 1 um |

The tail (Mdt, 40 uA) and the output inverter Md6 are unchanged. The divider now draws 24 uA from
each of U and L at tt, against 8 uA before, and the comparator's own branches draw what they did.
The gain of 0.5 is the most that the pair's headroom allows at 1.08 V and -20 C, where the divider
sets the pair's gates to 0.78 V, its sources to 0.35 V and the loads hold its drains at 0.53 V.
The loads are therefore short and wide (W/L 16), and their share of the offset is small because the
kit's PMOS threshold spread (2.2 mV um) is little more than half the NMOS one.

### Comparator alone

These figures come from private decks of the data path and the bias cell, with the decision stage of
that change (copies 8 by 0.5 um, mirror 2 by 0.5 um, an inverter on `od`), and U and L from sources
at 0.476 V through 200 ohm. The trip is the U - L at which `da - db` crosses zero in a DC sweep, and
the pin trip the U - L at which `data` crosses half the supply. The LO ripple was read from one
trim run of the extracted core (sample 2, tt): U and L carry 2.5 mV of common-mode ripple at twice
the LO and 0.1 to 0.3 mV at the LO, and pd and qd about 0.3 mV. The decks add that ripple to U and L
and take the trip from the mean of `da - db` over three LO periods at U - L = 0. The decision time
runs from a step of U - L from -30 to +30 mV to `data` at 90 % of the supply (rise), and back to
10 % (fall).

| Figure | Before | Now |
|---|---|---|
| Trip, 40 samples at tt, mean and sigma in U - L | 8.2 mV, 18.3 mV | -1.1 mV, 5.4 mV |
| Trip with the LO ripple, sigma | 22.9 mV over 10 samples (22.7 mV without) | 5.4 mV over 40 samples |
| Pin trip less first-stage trip, mean and sigma | -6.8 mV, 31.6 mV | 9.3 mV, 8.2 mV |
| Decision at tt, rise and fall | 1.56 ns, 2.45 ns | 3.24 ns, 2.20 ns |
| Decision at ss_cold, rise and fall | 1.88 ns, 4.31 ns | 3.66 ns, 3.33 ns |
| Decision of the extracted cmp at tt, rise and fall | | 7.95 ns, 5.17 ns |
| Decision of the extracted cmp at ss_cold, rise and fall | | 9.77 ns, 8.80 ns |

With the ripple that the core carries, the trip moves by less than 0.6 mV in every sample, before
and after the change. Rectification at the pair therefore does not explain the wider spread that an
earlier trial saw with the LO running (14.3 mV against 8.4 mV in a DC run), and that difference is
still unexplained. The mean of 9.3 mV between the pin and the first stage lay in the decision
stage (copies, NMOS mirror and first inverter); the replica stage of "Data pin trip at the ends of
the balance range" removes it.

The decision misses the 2 ns asked of it at ss_cold by about 1.7 ns on the schematic, and more on
the extracted cell. The `od` node slews with the difference of the two copy currents, about 4 uA
for 30 mV of U - L, and each trial of a faster stage cost current or broke a rule. Every trial has
the 8 um by 1 um pair and the 40 uA tail.

| Trial | tt rise, fall | ss_cold rise, fall | Result |
|---|---|---|---|
| Gain 0.4 (15 and 10 kohm), loads and copies 8 by 1 um, NMOS mirror 4 by 1 um | 4.87, 3.06 ns | 5.55, 4.56 ns | trip sigma 6.4 mV over 16 samples |
| Gain 0.4, loads and copies 4 by 0.5 um, NMOS mirror 2 by 0.5 um | 3.00, 2.26 ns | 3.38, 3.68 ns | trip sigma 5.7 mV over 30 samples, but only 0.08 V across the pair at ss_cold |
| Gain 0.4, loads 8 by 1 um with cross-coupled PMOS of 4 by 1 um beside them, copies 4 by 0.5 um | 4.00, 3.50 ns | 4.76, 4.82 ns | slower, because the cross pair takes current from the diode that the copies mirror |
| The design above with Md5p 0.5 um and Md5n 2 um | 2.84, 2.57 ns | 3.46, 3.83 ns | slower fall at ss_cold |
| Copies twice the loads (16 by 0.5 um), NMOS mirror 4 by 0.5 um | 2.89, 2.46 ns | 3.54, 3.71 ns | 40 uA more and no faster, since `od` carries twice the drain |
| Divider of 10 kohm a side | 2.64, 2.39 ns | 3.27, 3.65 ns | 12 uA more from each of U and L for 0.2 ns |
| Divider of 10 kohm a side, tail of three units (60 uA) | 2.50, 2.22 ns | 2.94, 3.19 ns | 40 uA more in the comparator besides the divider's 12 uA a side |
| Divider of 10 kohm a side, copies 4 by 0.26 um, NMOS mirror 1 by 0.26 um | 1.79, 2.04 ns | 2.30, 3.36 ns | against the 0.5 um rule for devices that carry the pin's offset |

A faster decision stage without more current or shorter mirrors is still to be found.

### Trim bench reads

Sample 11 of the earlier run on the extracted core (`signoff sim signoff/demod.toml trim --corner tt
--samples 12`, before this change) failed because the sweep's reads after its jumps of 15 codes had
not settled. Its first-stage output after the jump to code 0, across the sign change where both U
and L step, read 5.5 mV above the line through its settled neighbours, and after the jumps to 15,
31, 47 and 63 it read 2 to 4 mV low. The first bracket run, placed from these reads at code -9,
missed the trip near -4.2 by five codes. The second found the bracket between -5 and -4, and the
chosen code's upper neighbour was still unread when the bench's three read runs were spent.

The sweep now reads each end and carry code right after its lower neighbour (codes -62 and 62 are
added, and 1 after 0), and its first read holds 10 ns. The prediction and the trip use only settled
first-stage reads: the first of a transient, and any read that follows a one-code step which keeps
the sign. In a bracket run a code reached across the sign change holds 16 ns. U - L settles within
4 ns, so the offsets at code 0 and at both ends and the steps still use every read. On sample 11's
reads the settled ones place the bracket run at code -4. The sweep grows from 60 to 78 ns.

### Trim bench over 40 samples

`signoff sim signoff/demod.toml trim --corner tt --samples 40 -j 2` on the extracted core with this
comparator and bench gave a value in all 40 samples:

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Range |
|---|---|---|---|---|---|
| offset_mv (trimmed residual) | -0.08 mV | 0.35 mV | -1.14 mV | 0.99 mV | -0.74 to 0.63 mV |
| untrimmed_mv | -4.7 mV | 22.5 mV | -72.4 mV | 62.9 mV | -45.7 to 40.9 mV |
| offset_top_mv | 78.2 mV | 24.5 mV | 4.8 mV | 151.7 mV | 22.7 to 129.1 mV |
| offset_bottom_mv | -87.1 mV | 21.3 mV | -151.0 mV | -23.2 mV | -130.1 to -48.9 mV |
| step_mv | 1.48 mV | 0.15 mV | 1.03 mV | 1.93 mV | 1.25 to 1.84 mV |

A sample took 1.24 to 1.57 CPU-minutes (1.39 on average, 55.7 in all). 24 samples needed one
bracket run and 16 a second, short one, because the chosen code lay at the low end of the first
run's four codes or a code already read sat inside them. From the same runs, the first-stage trip
has a mean of 1.5 mV and a sigma of 6.5 mV in U - L with the LO running (20.7 mV over 40 samples on
the schematic before, and 16.8 mV over 11 samples of the earlier extracted run), while U - L
at code 0 has a sigma of 22.7 mV. The untrimmed sigma therefore stays above the budget's 20 mV, and
what is left of it lies in the Gilbert cells and the summers. The samples cannot be compared one by
one with the earlier runs, since the netlist changed.

### Reads that cross more than once

With the new Gilbert loads and the settled VCO, sample 4 failed because its first stage crossed
zero twice among the four codes of its bracket run: -0.03, +0.71, -0.16 and +2.54 mV at codes -7 to
-4, while U - L rose evenly from -0.17 to 3.76 mV. The read at -5 follows a step that turns two bits,
and it lies 1.5 mV under the line through its neighbours. When the first stage crosses more than
once, the bench now reads each code between the crossings again, each as the first read of a run of
its own, and takes the trip from those reads. These runs do not count against the bracket runs. On
sample 4 the fresh reads cross once, at -0.11 mV of U - L, and the trimmed residual is -0.02 mV in
2.67 CPU-minutes, against about 1.8 for a sample without them. A second set of crossings after the
fresh reads still fails the sample.

The data pin cannot be judged from the sweep, whose 4 ns holds are shorter than the drawn decision
stage's 8 to 10 ns, so there it mostly turns at the second code of a carry pair. In the bracket runs,
where each code holds 8 ns, it turned between two adjacent codes in 8 samples, from 1 code below to
4 codes above the chosen code. The pin's own trip was not measured on the extracted core.

On the same extracted core, `signoff sim signoff/demod.toml band --corner tt` gave a window of
2372.7 to 2538.5 MHz, and the lock bench at tt with the VCO started 10 MHz off (`--at foff_mhz=10`)
acquired in 20.2 ns with no bit error, a kick of 24.8 deg and a ring ratio of 0.081. Not run with
this comparator: the lock and band benches at ss_cold and ff_hot, the demodulation bench, and the
trim bench at any corner but tt.

## Data pin trip at the ends of the balance range

### Failure

Read where `data` turns, the balance range did not cover the untrimmed 3-sigma offset at ff_hot.
The trim bench's pin reads on the decision stage as it was (commit f26c4bb, `signoff sim
signoff/demod.toml trim --corner ff_hot --samples 40`) gave the offset at code +63 a mean of 54.1 mV
and a sigma of 18.6 mV, so mean - 3 sigma was -1.84 mV against at least 0 (trim_reach_pin_high). At
code -63 mean + 3 sigma was -27.0 mV. The trim rows take the first stage's trip and judge the reach
at tt only, so they did not show it.

### Cause

The decision stage after the first stage moved the trip by 10.8 mV mean and 9.7 mV sigma of U - L
in that run. The first stage's outputs move only 0.61 mV per mV of U - L (the divider halves U - L,
and the diode loads give little gain), so whatever the decision stage adds counts 1.6 times at the
input. It added two things:

- a systematic part: `od` balances where the two copy currents match, near the level of the NMOS
  mirror's diode `dx`, but the first inverter on `od` turned at its own trip (in tt sample 1, whose `od` was read in a
  DC sweep, `od` stood at 0.525 V where `da` equals `db`, and `data` turned with `od` between 0.525
  and 0.586 V), and `od` moves about 19 mV per mV of `da - db`; that this part is systematic rests
  on the study below, not on reads of `od` at each process;
- a random part: the copies Mdax and Mdbo (8 by 0.5 um) and the NMOS mirror Mdx and Mdo (2 by 0.5 um,
  1 um²) carry threshold spreads of about 1 and 4 mV a device (the kit's 2.2 and 3.9 mV um).

A study on the failure run's own 40 samples, with the devices resized in each sample's extracted
netlist and the data path's shift (pin trip less first-stage trip) read by the bench's DC sweeps
alone, parts the two:

| Decision stage | Shift, mean | Shift, sigma |
|---|---|---|
| As drawn: inverter on `od`, copies 8 by 0.5 um, mirror 2 by 0.5 um | 10.81 mV | 9.53 mV |
| Replica stage (below) with a single 8 by 0.5 um load copy on `da`, Md5n 2 by 0.5 um, copies and mirror as drawn | -1.06 mV | 9.29 mV |
| Replica stage with a single 16 by 1 um load copy on `da`, copies 16 by 1 um, mirror and Md5n 8 by 2 um | -1.36 mV | 2.70 mV |
| Replica stage with a single 16 by 1 um load copy on `da`, copies 16 by 1 um, mirror and Md5n 4 by 1 um | -2.11 mV | 4.62 mV |

With the last two rows, the bench's figures of that run would have moved to +8.3 and +8.4 mV (code
+63, mean - 3 sigma) and to -9.9 and -7.7 mV (code -63, mean + 3 sigma).

### Fix

The inverter on `od` is now a replica stage. Md5n, a copy of Mdx (4 by 1 um), takes `od` on its gate
and is loaded by two 8 by 1 um PMOS, Md5a with its gate on `da` and Md5b on `db`, which together
source the mean of the two branch currents. Where `da` and `db` balance, `od` stands at `dx`, Md5n
sinks exactly the load's current and `odb` turns, whatever the process, supply and temperature; the
data driver Md6 follows `odb`. The load is split over `da` and `db` so that both carry the same gates.
The copies Mdax and Mdbo grow to 16 by 1 um (16 um²) and the mirror Mdx and Mdo to 4 by 1 um (4 um²).
The stage draws 20 uA more. The first stage, the divider, the tail, the balance range and the DAC line
are unchanged. The comparator is 1.2 um wider and the core keeps its 609.32 by 289.01 um.

The trim bench's bracket runs now read a contiguous span of codes. Before, a code already settled
inside the span was left out, so the next read followed a jump and did not settle: in ss_cold sample
19 of the first run with the new stage, code 17 was reached by jumps in both bracket runs and the
search stopped with no bracket.

### Attempts

1. The same stage with Md5n, Mdx and Mdo of 8 by 2 um, two units each in common centroid between
   dummies (the third row of the study), commit 087f240. Every trim row and both pin rows were met
   at every corner (pin rows 20.4 and -23.3 mV at ff_hot, the shift -0.6 mV mean and 2.9 mV sigma),
   and the lock runs kept their figures. But the NMOS row sets the comparator's width, which grew by
   20.4 um, and the core by 17.3 um, which pushes the twins apart; every band window then lay 1.0 to
   1.4 MHz lower in the CI run of that commit (the wiring that moved it was not isolated), so the margins above 2500 MHz of the listed band_margin fell
   from 4.7 to 3.4 MHz at tt, 7.3 to 6.0 MHz at ss_cold and 9.5 to 8.1 MHz at ff_hot, by more than a
   tenth. The attempt was left out.
2. The design above: single 4 by 1 um units for the NMOS, so that the core keeps its width. It meets
   trim_reach_pin_high at every corner and misses trim_reach_pin_low at ff_hot by 1.14 mV (Runs).

### Runs

`signoff sim signoff/demod.toml trim` with 40 samples on the extracted core with this stage and the
contiguous bracket runs (tt from one run, ss_cold and ff_hot from a second, since the first was
stopped after tt); every sample gave a value:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Shift, mean and sigma | -0.67, 4.72 mV | -0.54, 4.72 mV | -0.80, 4.72 mV |
| pin_offset_top_mv, mean - 3 sigma (at least 0) | 15.71 mV | 20.51 mV | 7.94 mV |
| pin_offset_bottom_mv, mean + 3 sigma (at most 0) | -10.54 mV | -21.16 mV | +1.14 mV, missed |
| pin_untrimmed_mv, mean and sigma | 1.05, 20.21 mV | 0.38, 19.91 mV | 1.78, 21.09 mV |
| untrimmed_mv, mean and sigma | 0.38, 18.77 mV | -0.16, 18.26 mV | 0.98, 19.86 mV |
| offset_mv, mean +- 3 sigma | -1.10 to 1.14 mV | -1.06 to 1.16 mV | -1.10 to 1.01 mV |
| held_offset_mv, mean +- 3 sigma | as offset_mv | -4.95 to 4.61 mV | -6.13 to 6.72 mV |
| step_mv, largest | 1.80 mV | not read | not read |
| offset_top_mv and offset_bottom_mv at 3 sigma | 17.68 and -14.60 mV | not read | not read |

The upward and downward sweeps turn `data` at the same U - L in every sample, so the data path has no
hysteresis at DC. The first stage's DC trip lies within 2.12 mV of its trip read with the LO running
in every sample. A sample took 1.11 to 1.71 CPU-minutes at tt, of which the pin reads took 0.13 to
0.19.

trim_reach_pin_low misses at ff_hot by 1.14 mV and stands in the pending list. The decision stage is
no longer the cause: its shift has a mean of -0.8 mV, and its 4.7 mV sigma adds only about 1 mV to
the 21 mV spread of the offset where `data` turns. What is left is the balance range at ff, about
+-67 mV, against an untrimmed sigma near 20 mV in these draws. The added devices move the kit's
mismatch draws of every later device, so each netlist has other samples: the first-stage untrimmed
sigma at tt was 18.6 mV in the CI run of commit 26a8ffe, 13.6 mV in attempt 1 and 18.8 mV here, and
on the failure run's own draws the study above gives -7.7 mV for this stage. A wider range at ff
needs a larger DAC step, and the largest step at tt is already 1.80 mV against 2 mV.

`signoff sim signoff/demod.toml band` on the same core gives the windows of the CI run of commit
26a8ffe to 0.01 MHz (2354.24 to 2504.70, 2388.57 to 2507.33 and 2338.24 to 2509.54 MHz at tt,
ss_cold and ff_hot). The lock bench was not run on this stage before its CI run, nor the decision
time of the stage alone or the crossed corners.

## Crossed corners

Each block's shortest bench was run once at the crossings that the ranges allow, with
`signoff sim signoff/crossed.toml BENCH` for the levels deck, s11, bias_start and vco_start, and
`signoff sim sweeps/crossed_band.toml band --corner X` for the window. The band code is trimmed at
25 C and 1.20 V at the crossing's process and passives, and the window is read at -20 and 85 C at the
crossing's supply. Swing and IF level come from the levels deck, locked to an unmodulated carrier.

| Crossing | S11 (dB) | Bias settling (ns) | VCO start (ns) | VCO stress (V) | Tank swing a side (V) | Lowest IF level (V) | Window (MHz) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | -13.47 | 15.7 | 213.5 | 1.114 | 0.312 | 0.704 | 2380.7 to 2514.8 at band 21, met |
| ff, 1.32 V, -20 C | -15.36 | 0 | 168.0 | 1.339 | 0.315 | 0.943 | not run |
| ff, 1.08 V, 85 C | -14.12 | 11.5 | 216.0 | 1.103 | 0.267 | 0.701 | 2408.2 to 2524.8, misses 2400 |
| tt, 1.08 V | -13.46 | 0 | 201.0 | 1.110 | 0.320 | 0.731 | 2405.2 to 2512.2, misses 2400 |
| tt, 1.32 V | -14.97 | 0 | 175.0 | 1.345 | 0.341 | 0.962 | 2356.7 to 2523.1 before the tune network changed |
| ss, best-case passives | -13.47 | 0 | 181.5 | 1.124 | 0.420, over 0.35 | 0.782 | 2408.2 to 2519.6 at band 27, misses 2400 |
| ff, worst-case passives | -14.32 | 0 | 216.0 | 1.336 | 0.302 | 0.978 | 2351.3 to 2556.4 at band 15, met |

S11, bias start-up, VCO start-up and stress, the balun swing and the IF headroom hold at every
crossing, and they are kept as rows of `sweeps/crossed.toml` with the tank swing, which `make crossed`
runs outside CI into `doc/crossed.md`. Two things fail.
The tank swings 0.420 V a side at ss with best-case passives (band 16 with the bank centred),
because the gate-source reference's current rises as rppd falls, so that row is pending. The window
misses 2.40 GHz wherever the supply is 1.08 V with a code trimmed at 1.20 V, because A falls by
about 18 % and Vdc by 12 % from 1.20 to 1.08 V while the varactor bias does not follow, and at ss
with best-case passives, where the window sits high. The band's supply rejection is the next repair.
The windows at ss and at ff with worst-case passives were read with the bank centred (see "Band bank
off-centre"), the others before it, at codes about ten steps lower. The window at ff, 1.32 V and -20
C was not run. The levels deck starts from an operating point that ngspice reaches only by its
transient fallback, so its levels are read over the second half of the 80 ns run, after the tank and
the filters settle.

## Stale window offset in the production band search

The offset between the window centre and the lock range's middle (10.8 MHz) was fitted at tt on the
circuit before the corner repairs. On the repaired circuit the first `make trim-search` runs fitted
-50.6 MHz at tt and -58.4 MHz at ss_cold, because the new tune network and VCO bias move the lock
range against the window. With the stale offset the search chose band 20 at tt against the reference
search's 16, and band 15 at ss_cold against 11, so the window at ss_cold and -20 C covered only 2313.4
to 2447.8 MHz. At ff_hot the first run stopped when the code six steps up did not lock where its range
was expected; the search now tries the other side as well. The offset must be refitted on the
repaired circuit and the search rerun at the three corners and the two mismatch samples, so
`doc/trim_search.md` is not written yet.

## Layout of lpf

The first GDS of the filter failed LVS because its resistor had no EXTBlock, and the first marker
that was added covered only the two contact heads. Magic writes the rppd body on its own layers
(52/0 and the PolyRes marker 128/0), not on GatPoly, so the marker script now merges the heads with
the body before growing them by 0.18 um. The same run showed both filter wires at the resistor's
centre. Magic's `findlabel` leaves the box where it was when the box still belongs to another cell,
so a terminal is now looked up only after `select top cell` in the device's own cell.

## Layout of gilbert

The RF pair is drawn as twelve single-finger units (w = 4 um) in the order ABBAABBAABBA, the LO
quad as eight units (w = 5 um) in the order 3456 6543, and each tail source as eighteen units
(w = 2 um) in ABBA groups. Every row has a dummy at both ends with gate, source and drain on vss.
Each net runs on its own Metal1 track along the rows and every unit joins it by a Metal2 drop,
so a row has its gates on one side and its sources and drains on the other. The four load halves
(rppd, 2 um by 15.73 um) stand upright in one row in the order R6 R7 R9 R8 (ifp ifn ifn ifp),
between two dummies of the same size whose ends and body all sit on vss, so that LVS drops them.

- The first extraction shorted the four gate nets. The wire from the bottom plate of the lower LO
  capacitor ran 0.3 um from the grp track, and the two wires touched. The plate stacks now sit at
  heights clear of the gate tracks.
- The two output pins, 0.6 um apart on adjacent tracks, shorted through their via pads. They now
  sit 5.5 um apart and are reached by short Metal2 jogs.
- Substrate ties painted as a single contact region had no Activ enclosure around their contacts
  (Cnt.c, Cnt.g2). A tie is now p+ diffusion with the contact region 0.12 um inside it.
- The degeneration resistor (rppd, w = 2 um, l = 0.3 um) was drawn as the schematic gave it and
  failed Rppd.a, Rppd.e and Sal.a, whose minimum length is 0.5 um. The schematic now gives
  2.7 um by 0.5 um (see "Layout of core").
- The first row of load halves started at x = 49 um, above the end of the LO quad row, and its
  Metal2 drops to the ifp, ifn and vss tracks touched the quads' drops: LVS found xa and xb shorted
  to vss, and DRC found Metal2 spacing errors (M2.b, M2.e). The row now starts at x = 61 um, clear
  of the quad row, and the output capacitor C5 moved right to x = 81 um to make room.
- The extracted leaf keeps the two dummy resistors as rppd from vss to vss. LVS drops them, but the
  core's merge step drops only shorted MOS dummies, so the core netlist that the benches simulate
  carries four such resistors. They carry no current, and they take mismatch draws of their own.

## Layout of core

`layout/core.tcl` reads the instances of the core netlist and the port order of each leaf's netlist,
so the table of nets and the pins each joins comes from the netlists. The floorplan table gives each
instance its row slot, orientation and tier. Every net has a Metal3 bus under the row, and twin nets
share one track as mirror halves. A pin on a side edge runs on Metal3 to its own Metal4 riser in the
channel beside the instance, and a pin on the bottom edge drops on Metal4 straight to its bus. The
DAC sits above the comparator on the axis, and its bottom pins first turn on Metal3 tracks in the
gap between them. Channels and slots are widened to the larger of each mirrored pair, which keeps
the twins mirror images. The ports of the core are Metal3 pins on the bottom edge at the axis.

A pin on the top edge of a row instance rises on Metal4 into a band of Metal3 tracks over the row,
which it shares with the DAC's bottom pins, and turns to a riser there. The first assembly with
the summers and the DAC from their own branches shorted vdd to vss: the DAC's top vdd pin had
been sent down through the DAC to that band, on the same Metal4 line as its bottom vss pin. The
upper tier's top pins now rise into a band of their own over the DAC.

The Gilbert cell's degeneration resistor was 0.3 um long in the schematic, under the kit's 0.5 um
minimum for rppd (Rppd.a), so DRC failed on it in both Gilbert cells. It is now 2.7 um wide and
0.5 um long, 73.9 ohm against 73.8 ohm at tt in an ngspice check of both sizes. The core netlist's
three estimated wire capacitors (xwu, xwl, xwt) were ideal elements, which LVS refuses, and they are
gone now that the wiring is drawn. With every leaf in place the core passes DRC and LVS, and its
area is 174,770 um².

Inner nets of the core (U, L, the summer outputs, the IF nets and the balance lines) are labelled
on their buses, and the comparator labels its own inner nets, so that the benches can probe them in
the extracted netlist, where `xcmp/da` becomes `xcmp_da`.

### Symmetric wiring of the twins

The core's ports are Metal3 pins on the bottom edge, centred on the axis at a 2.4 um pitch, with
loup and lolp, loun and loln, rfp and rfn, and vss and vdd at mirrored places. Each pin rises on
Metal4 to its track. A bus spans its own risers and pin, and a twin's bus also spans the mirror
image of its twin's span. A twin pair shares one track as mirror halves wherever the halves stay
apart. The buses of u and l both cross the comparator, because its u and l pins are both on its left
edge, and they take two adjacent tracks of the same span. Every matched pair of tracks lies between
two tracks of equal span. The two LO tracks lie between rfp and rfn, which lie between vss and vdd,
and u and l lie between vdd and vlo. The LO tracks stand 1.4 um from their neighbours instead of 0.6
um, which cut each LO net from 56 fF to 35 fF.

A channel right of the axis is filled from its right end, with the order of its parts reversed,
so that it mirrors its twin. Within a part the risers follow the leaf's port order with vdd first,
which puts each signal pair between a vdd and a vss riser. The comparator is the exception: its l
riser runs beside its long vdd riser and its u riser beside its short vss riser, because inside the
leaf u carries 6.1 fF more than l.

The table gives each net's capacitance in Magic's extraction of the core, before the merge, as the
sum of every capacitor with the net at one end, each capacitor counted once.

| Nets        | Before (fF)   | After (fF)    | Difference before | Difference after |
|-------------|---------------|---------------|-------------------|------------------|
| loup, loun  | 11.5, 12.4    | 35.3, 34.5    | 6.6 %             | 2.3 %            |
| lolp, loln  | 72.9, 81.7    | 35.1, 34.1    | 10.8 %            | 3.0 %            |
| loup, lolp  | 11.5, 72.9    | 35.3, 35.1    | 84 %              | 0.6 %            |
| loun, loln  | 12.4, 81.7    | 34.5, 34.1    | 85 %              | 1.3 %            |
| rfp, rfn    | 85.5, 118.4   | 101.5, 105.9  | 27.8 %            | 4.2 %            |
| ifup, ifdp  | 58.5, 58.2    | 56.2, 56.3    | 0.5 %             | 0.2 %            |
| ifun, ifdn  | 55.7, 56.3    | 53.2, 53.2    | 1.1 %             | 0.1 %            |
| su, sl      | 185.3, 187.4  | 185.4, 185.4  | 1.1 %             | 0.0 %            |
| u, l        | 91.1, 100.4   | 116.3, 113.9  | 9.3 %             | 2.1 %            |
| balu, ball  | 177.5, 174.1  | 172.9, 170.4  | 1.9 %             | 1.4 %            |

Most of what is left comes from inside the leaves. In the Gilbert cell alone rfn carries 2.4 fF
more than rfp, lon 2.1 fF more than lop and ifp 5.4 fF more than ifn, which leaves ifup and ifun
(and ifdp and ifdn) 5.5 % apart in the core. In the comparator alone u carries 6.1 fF more than l.

Four cuts were drawn and extracted on the way. DRC, LVS and the pex check were run on the fourth
and on the final layout, and passed.

| Cut | Change                                         | rfp, rfn (fF) | u, l (fF)     | Worst LO pair |
|-----|------------------------------------------------|---------------|---------------|---------------|
| 1   | pins at the axis, twin tracks                  | 115.8, 128.0  | 121.0, 109.1  | 3.5 %         |
| 2   | right channels mirrored, risers in port order  | 115.8, 127.2  | 120.9, 114.3  | 1.8 %         |
| 3   | vdd riser first                                | 122.0, 126.7  | 120.9, 108.8  | 1.7 %         |
| 4   | comparator's l riser before u                  | 122.0, 126.7  | 116.3, 113.9  | 1.7 %         |

In the first cut the channels right of the axis were filled in the same order as those on the
left, so their risers were not mirror images, and rfp's riser at the core's edge had one neighbour
while rfn's had two. In the third cut the comparator's u riser ran beside its vdd riser, which
runs from the top of the comparator, and l beside its vss riser, which is short, and u ended
12 fF above l. The LO spacing came after the fourth cut and moved rfp and rfn to 101.5 and 105.9 fF.

### Extracted netlist for simulation

Magic's extraction of the core holds 924 MOS devices against the schematic's 230, because every
matched device is drawn as single-finger units and every matched row carries dummies. A PD-path
read on it ran more than twice as long as on the schematic. `twinloop/merge.py` drops the 122
shorted dummies and gathers parallel units back into as many devices as the schematic has instances
on the same terminals, each with m units and their mean junction areas, so that every schematic
instance keeps its own mismatch draw. Every unit of the core matched a schematic instance. The
resistors are kept as Magic wrote them, except dummy resistors with both ends on one net, which are
dropped like the MOS dummies (four, at the ends of the Gilbert load rows). Magic also leaves the body of each of the 88 rppd resistors
as a net of its own, joined only by capacitance and tied to ground through 1e15 ohm, and those nets
still made it nearly twice as long. They are removed by the star-mesh transform, which is exact for a net
joined only by capacitors, and the 261 capacitors under 0.01 fF (2.6 fF in all) are dropped. The
first 10 ns of the lock transient at tt took 74.2 CPU-seconds on Magic's netlist, 32.4 with the units
gathered, 18.3 with the floating nets removed, and 17.4 on the schematic. signoff's pex check accepts
the result as the netlist that the benches simulate.

### What the drawn wiring moved

With the LO entering at the core's left edge, the LO nets carried 73 to 82 fF to the lower Gilbert
cell and 12 fF to the upper one, and each tank side saw about 90 fF of core wiring against the
25 fF estimate. That lowered the VCO, and the reference band search at tt chose band 14 on that
extraction against 16 on the schematic. With the pins at the axis each LO net carries about 35 fF,
each tank side (loup with loln, loun with lolp) 69 fF against 93 and 85 fF before, and the
capacitance between the two tank sides fell from 48.5 fF to 25.1 fF. The band search, `core_gain`
and the lock and trim benches have not been rerun on this extraction. The VCO reads of the band
trim load the tank with the quads' schematic and with the extracted capacitance of the LO nets,
read from the simulated netlist, so that the trim sees the same tank as the whole-macro runs. The
RF nets carry 101.5 fF (rfp) and 105.9 fF (rfn), which the balun's followers drive.

The comparator's first stage settles more slowly with its wiring. With 4 ns holds, the trim bench's
reads around the trip went up and down by about 1 mV in one sample, so two pairs of codes bracketed
the trip and the sample failed. The bracketing reads now hold each code 8 ns, which adds about
0.8 CPU-minutes a sample.

At tt, the core's amplitude from two static LO phases (`core_gain`) was 0.421 V on the extraction
with the LO at the left edge against 0.425 V on the schematic.

## Layout of summer

The summer and the DAC are drawn by `layout/rows.tcl` from a list of rows that each cell's script
gives. Each device is a kit generator cell with its gate contacts on top. Its sources and drains
drop on Metal2 to Metal1 tracks below the row, and its gates are strapped on Metal1 and lifted on
Metal2 to tracks above the row. Metal2 risers in a channel at each side join the tracks of a net and
carry its pin, and two nets share a track height where their spans along the row do not overlap.
From the bottom up the summer has the half tails (sixteen units in ABBA order), the two resistors,
the input pair (M1 and M2 as four quarters of three fingers each, in the order ABBABAAB), four rows of mirror
units with the four input units around the centre, and M6. Each matched row has a shorted dummy at
both ends, whose gate is tied to its source and drain by Metal1 over the device, so it needs no
gate track. The source tracks s1 and s2 are 1.2 um wide, and out and the supplies 1 um. The tracks
of the mirror node lie farthest from the devices, next to the tie strips and away from out and the
sources.

| Pin | Edge |
|---|---|
| inp, inn | left |
| bal, out | right |
| nsum | bottom, left corner |
| vss, vdd | bottom and top rails, pin at the left end of the rows |

| Result | Value |
|---|---|
| Size | 52.5 um x 82.8 um |
| DRC, LVS | pass (scratch analog configuration of the leaf) |
| Wiring capacitance of bal, out | 129 fF, 176 fF (of which 77 fF and 155 fF to vdd) |
| Wiring capacitance of s1, s2, dn | 72 fF, 78 fF, 63 fF |

Only capacitance is extracted. The tracks between the pair and the 10 ohm source tie add a few ohms
in series with it (Metal1 at about 0.12 ohm per square), which is not simulated.

The wiring lowers the summer's bandwidth. An AC run at tt (1.20 V, 25 C) of the bias cell, both
summers, the DAC at code 0 and both filters with 15 fF on each filter output, inputs at 0.904 V,
compares the schematic with the extracted summer and DAC as follows. Most of the loss comes from
the mirror node's wiring, since the -3 dB frequency rises to 394 MHz when the extracted capacitors
on bal are left out. Two changes recovered part of it. The sign switches moved next to outu and
outl (316 to 326 MHz), and the dummies tied their gates in the device, which removed the vdd gate
track beside each bal track (bal 157 to 129 fF, 326 to 332 MHz). Wider track spacing around bal
gains little (157 to 135 fF with every track gap at 0.8 um), because most of the rest is in the
gate straps, lifts and poly heads of the 44 mirror devices and in the pair's interleaved drain
and source columns.

| Figure | Schematic | Extracted summer and DAC |
|---|---|---|
| Summer output, DC | 0.471 V | 0.471 V |
| Gain, summer input to output, 1 MHz | 2.763 | 2.763 |
| -3 dB frequency at the summer output | 385 MHz | 332 MHz |
| -3 dB frequency at the mirror node | 400 MHz | 352 MHz |

The lock and offset benches have not been run on the extracted core.

The first DRC run found Metal2 ends 0.20 um apart (M2.b, 0.21 um), where the gate lift of one row
met the drain drop of the next row at the same x. The rows are now 0.3 um apart. Widening the
source and output tracks then broke M1.e (0.22 um beside a line wider than 0.3 um over more than
1 um), so the tracks are now 0.25 um apart.

## Layout of baldac

The 94 unit cells (2 um by 12 um) are separate devices in twelve rows of eight, with a shorted
dummy at both ends of each row and two fillers. The rows come in pairs mirrored about the centre of
the array: bit 5 in four rows, the reference diode M4 in four rows (one unit short), bit 4 in two,
and bits 0 to 3 interleaved in the two centre rows. Bit 0's single unit sits next to the centre.
Each cell has its own cascode device, as the schematic's m gives, and the dummies tie their gates
in the device as in the summer. In the rows above the array, the
cascodes, switches and inverters of bits 0 to 2 and the reference mirror sit at the left end and
those of bits 3 to 6 at the right end, each group with its risers on its own side, so that their
tracks share heights. The 25 um MIM capacitor lies over the lower array with its bottom plate
dropped to the vss rail and its top plate taken on TopMetal1 to the cas riser.

| Pin | Edge |
|---|---|
| bal0, bal1, bal2, ndac | bottom, left corner |
| bal3, bal4, bal5, bal6 | bottom, right corner |
| outu | left |
| outl | right |
| vss, vdd | bottom and top rails, pin at the left end of the rows |

| Result | Value |
|---|---|
| Size | 163.4 um x 124.8 um |
| DRC, LVS | pass (scratch analog configuration of the leaf) |
| Wiring capacitance of nr, cas | 775 fF, 87 fF |

The sign switches sit at opposite ends of the switch row, M60 at the left next to outu and M61
at the right next to outl, so that neither output crosses the cell (12 fF of wiring on the two
together).

The first split of the bit groups put bal3 to bal6 on the bottom edge under the right channel, where
the vss pin sat at the right end of the rail, and LVS found them shorted to vss (and DRC found M3.b).
The supply pins now sit at the left end of the rows, past the left channel.

## Layout of cmp

The comparator is drawn as two rows of single-finger transistors, an NMOS row with its gates up
and a PMOS row with its gates down. Every terminal drops on Metal2 to a Metal1 track of its
group (NMOS drains and sources below the NMOS row, NMOS gates above it, PMOS gates below the PMOS
row, PMOS drains and sources above it), and each net that spans groups climbs on a Metal2 riser in
the corridor at the left end of the rows. The data path nets rise at the right end of the rows,
and pd and qd between the bank's columns. The handover logic sits next to the corridor, so that
its tracks stay short. The resistor bank sits above the rows on its own channel, the load
capacitor Cll covers the rows and the bank, and the six small capacitors stand in a column to its
right. The acquisition aid sits at both ends of the rows: Mbyp and the inverters on `gu` and `gl`
next to the corridor, to keep the tune track and the switch gates' tracks short, and the pump, the
leak, the trip inverters and Mcl at the right end. The aid's PMOS drains rise past the well tie to
tracks of their own above it, because tracks below it put the row's small PMOS more than 20 um from
the tie (LU.a). Rslow stands beside Rll, and Cs and Cdet at the top of the capacitor column, which now stands
right of the pd and qd risers. The cell measures 161.6 um by 112.39 um (18,162 um²), and the core
609.32 um by 289.01 um (176,100 um², 2.19 um taller).

Devices that the schematic gives with several fingers or `m` (M1, M2, Mt, Mdt, Msu, Msl, Mgu1,
Mgu2, Mgl1, Mgl2, Mbyp, Mcl, Mdax, Mdbo) are drawn as parallel single-finger units of the same finger width, which LVS
merges, so the extracted netlist has one mismatch draw per unit. The input pair is drawn ABBA
(M1 M2 M2 M1) between two dummies, and so are the data pair Md1 and Md2 (two 4 um by 1 um units
each) and their loads Mda and Mdb (two 4 um by 0.5 um units each), each row with dummies of its
own size. The decision stage's NMOS (Mdo, Mdx and the replica Md5n, one 4 um by 1 um unit each) sit
in that order beside the data pair's dummy, with Mdx between the two devices that copy it, and its
PMOS (the copies Mdax and Mdbo, two 8 um by 1 um units each, and the load halves Md5a and Md5b) in
common centroid, Mdax Mdbo Md5a Md5b Mdbo Mdax, between 8 um by 1 um dummies. The NMOS row sets the
cell's width, so the NMOS stay single units. The loads Ma to Mb sit between dummies as well. The matched resistor pairs (R3p and R3q, R1u and R1l, Rd1u and Rd1l,
Rd2p and Rd2q) are interleaved segment by segment, with R2 beside them. The tracks of u and l, p
and q, pd and qd, and a and b lie between vss or vdd shield tracks, in mirrored order. `draw_cmp`
ends with a spacing check of its own wires and stops with a list of clashes if wires of two nets
come closer than the metal spacing.

The extracted wiring capacitance of the matched nets, from Magic's capacitance-only extraction:

| Net | Total (fF) | Net | Total (fF) |
| --- | --- | --- | --- |
| u | 66.9 | l | 60.8 |
| p | 68.4 | q | 66.0 |
| pd | 19.3 | qd | 20.3 |
| a | 60.3 | b | 62.2 |

The difference between u and l is coupling to vss, from the vss riser beside the u riser. Before
the shield tracks and the mirrored riser order, the same extraction gave 16.2 fF from q to l
against 7.4 fF from p to u, and 16.8 fF from l to sw against 9.1 fF from u to sw. Before pd and
qd rose between the bank's columns, each carried about 50 fF.

The wiring slows the comparator. A deck with the comparator alone (u and l about 0.45 V, ncmp
from a diode-connected unit at 20 uA, the kit's corner libraries) gave the figures below for the
schematic and for the extracted netlist. The sel delay runs from a step of u - l from -200 mV to
+200 mV (400 mV) to sel at half the supply, and the data delay from that step or from one from
-50 mV to +50 mV (100 mV) to data at half the supply. The data trip is the u - l of a slow ramp
(20 mV/us) where data crosses half the supply.

| Figure | Corner | Schematic | Extracted |
| --- | --- | --- | --- |
| sel delay, 400 mV step (ns) | tt | 0.27 | 0.75 |
| sel delay, 400 mV step (ns) | ss_cold | 0.46 | 1.24 |
| data delay, 100 mV step (ns) | tt | 1.38 | 6.95 |
| data delay, 400 mV step (ns) | tt | 1.09 | 4.40 |
| data delay, 400 mV step (ns) | ss_cold | 1.20 | 5.17 |
| data trip (mV) | tt | -7.25 | -7.16 |

At ss_cold, in either netlist, data does not switch during the ramp and falls on the -50 mV step
but does not rise on the +50 mV step, only on the +200 mV one. In this deck the rising trip there
lies above +50 mV, so only the 400 mV step gives a data delay at ss_cold. The extracted delays come from the wiring on the handover
and data path nodes (30 to 65 fF each against a few fF of gate), which the small pull-downs
(Mi1n, Mi2n at 0.5 um) and the data path's branch currents charge slowly. These are delays of this
deck, not the loop model's comparator delay.

- The kit's snake form of the rppd generator (`snake 1`) stops with "Empty stack", leaves Magic
  in internal units, and draws its fingers merged, so the extracted resistor was a short with
  w = 0.25 um. Each long resistor is therefore drawn as equal straight segments joined at
  alternate ends, 24 um for R1, R2 and R3, 15 um for Rd1 and Rd2, 14 um for Rdel, and LVS adds
  the lengths of resistors in series. Each joint adds two contact ends to the simulated value.
  An ngspice operating point of the kit's rppd at tt gave 24.66 kohm for two 24 um segments in
  series against 24.52 kohm for one 48 um resistor, so the extracted R1, R2 and R3 read 0.9 to
  1.1 % high and Rd1 and Rd2 1.4 to 1.6 % high. The ratios within each side change by under
  0.2 %, and both sides are drawn alike.
- The cap_cmim generator refuses sides over 30 um, so Cll (96.6 um square) is a 4 x 4 array of
  24.15 um units of the same total area. The generator joins the plates only within a column,
  and the first LVS found three columns with open top plates. A TopMetal1 strap now runs across
  the columns, and each column's bottom plate has its own stack to the vss rail.
- The rppd segments at a 1.0 um pitch failed EXTB.b (0.31 um), because the added EXTBlock
  grows each body by 0.18 um. The pitch is now 1.2 um.
- The generator's gate via on the 0.5 um and 1 um wide transistors sits 0.1 um from the drain
  and source via pads (M2.b). The gates are now drawn without a via and lifted on a Metal1 stub
  of 0.45 um before their via. The first stubs were narrower than the gate pad and ran past the
  contact centre, which left notches and a 0.08 um gap to the drain and source Metal1 (M1.b). A
  stub is now as wide as the pad and starts at the contact centre.
- Two via pads of one net can still be too close, which the spacing check does not see. The
  bank's vdd ends first dropped onto the inner vdd rail 0.38 um from a PMOS source via (V1.b,
  M2.b), and they now end on a vdd track of the resistor channel. The source and drain vias of a
  PMOS dummy (l = 0.13 um) sit 0.505 um apart, which leaves a 0.205 um Metal2 notch, so both
  are bridged on Metal2.
- The risers of pd and qd at the right end of the rows first ran into the bank's terminal drops
  in the same channel, which the spacing check reported. They now rise between bank columns,
  where no resistor end drops.

- With the data path's longer devices the rows end further right, and the bank, with the
  dividers cut to 15 kohm, ended before the east corridor. The spacing check then found pd and
  qd rising through the tune resistor Rser. The dividers are now drawn as six 4.8 um segments a
  side, so that the bank keeps its former 24 columns, and the east risers stand 1.2 um apart.
- The first extraction of the new data path gave `od` 35 fF of wiring, 13 fF of it to `odb` and
  11 fF to `dx`, and the comparator alone took 12 ns at tt to turn `data` on 60 mV of U - L. The
  east risers were spaced and reordered so that `od` lay beside `da` and `data`, which gave
  5.1 ns. But the 9 fF from `od` to `da` fed the output's swing back into the first stage, and in
  one trim sample the first read of a bracket run, taken while `data` was turning, lay 2 mV of
  first-stage output above the line through the other reads. The risers
  and tracks now run `da db dx od data odb`, with no `od` track beside `da` or `db`, and `od` and
  `odb` are kept apart by a spare track in each gate group. `od` now carries 27 fF and `da` and
  `db` 34 and 39 fF, and the same step takes 7.9 ns at tt and 9.8 ns at ss_cold.

DRC and LVS of `cmp` pass with a scratch configuration of kind analog on this cell alone, and
the core script draws with this cell in place (`signoff run signoff/core.toml` passes DRC, LVS,
pex and core_gain). The extracted netlist has not been run in the lock or demod benches since the
data path changed.

## Lock at the window edges

`make lock-edges` runs the lock bench's 500 ns transient at a 4 ps step with the carrier moved to
each edge of the lock window, at ss_cold and ff_hot, and writes the table "Lock at the window edges".
The band code is the lock bench's own trim. The window is read at the corner's own temperature and
supply from the static PD characteristic and 30 ns VCO reads, as in the band bench. The VCO starts
10 MHz beyond the edge, away from the window, so that the loop must pull inward. These runs used the
schematic core and the circuit as it stood before the drawn core and the balun's push-pull drive,
which reached this work only after these runs. tt and a start on the window side were not run.

| Corner | Edge | Band | Carrier (MHz) | acq_ns | bit_errors | kick_deg | ring_ratio | \|c\| at lock |
|---|---|---|---|---|---|---|---|---|
| ss_cold | \|c\| = 0.7 | 11 | 2376.8 | 39.83 | 0 | 22.81 | 0.055 | 0.51 |
| ss_cold | \|c\| = 0.3 | 11 | 2515.7 | no lock | 4 | | | |
| ff_hot | \|c\| = 0.7 | 21 | 2376.4 | 11.49 | 0 | 9.32 | 0.092 | 0.62 |
| ff_hot | \|c\| = 0.3 | 21 | 2535.4 | 11.14 | 0 | 1.92 | 0.080 | 0.20 |

Two limits are missed at ss_cold. The kick at the high-|c| edge is 22.8 deg against the 15 deg
budget, and the loop does not lock at the low-|c| edge, where the phase never settles and 4 bits are
wrong. The ring ratio is met wherever the loop locks. These figures are the
same in two runs of the bench. The |c| at lock shows that no run stays at the edge that it was
aimed at, and the next note gives the cause. No circuit was changed for these misses.

### VCO frequency that falls at a held tune

The loop locked at the ss_cold high-|c| edge with its tune at 0.104 V, but the 30 ns VCO read puts
2376.8 MHz at 0.034 V. A 400 ns run of the VCO bench deck at ss_cold, band 11 and a tune held at
0.100 V shows that the VCO itself drifts down for hundreds of nanoseconds.

| Time (ns) | 15 to 35 | 30 to 50 | 60 to 80 | 100 to 120 | 200 to 220 | 300 to 320 | 380 to 400 |
|---|---|---|---|---|---|---|---|
| ss_cold, band 11, 0.100 V (MHz) | 2441.3 | 2432.4 | 2418.1 | 2404.5 | 2386.4 | 2379.1 | 2376.6 |
| ff_hot, band 21, 0.250 V (MHz) | 2464.2 | 2458.8 | 2450.2 | 2442.2 | 2432.4 | 2429.0 | 2428.1 |

Over the same run the varactor gate bias (gbias) rises from 0.522 to 0.550 V at ss_cold and the gate
node gp from 0.467 to 0.547 V, while the centre tap and pvco stay within 8 mV. Once the tank swings,
the varactor gates' mean level moves, and the 60 um rppd gate resistors and the diode-fed gbias node
let it settle only with a time constant near 100 ns. The whole macro with its tune forced to 0.100 V
reads the same drift with the carrier on and off (2431.6 and 2431.4 MHz from 10 to 25 ns,
2413.2 and 2413.0 MHz from 40 to 60 ns), so the carrier does not pull the tank.

Every 30 ns VCO read therefore sees the early frequency: the reference band trim, the band bench's
window and the lock bench's start tune. The edge bench reads the edge's tune once more over 400 ns
(the frequency from 200 to 400 ns, the span of the flips).

| Corner | Edge at \|c\| = 0.7, 30 ns and 400 ns reads (MHz) | Edge at \|c\| = 0.3, 30 ns and 400 ns reads (MHz) |
|---|---|---|
| ss_cold, band 11 | 2376.8, 2322.3 | 2515.7, 2457.3 |
| ff_hot, band 21 | 2376.4, 2350.4 | 2535.4, 2509.3 |

At ss_cold the window during the flips is 54 to 58 MHz below the static read, and its top at
2457.3 MHz misses the band's 2500 MHz, so the band_high figure that the band bench prints from 30 ns
reads (2515.7 MHz at ss_cold) is optimistic by that much. This is also a likely part of the -50 to
-58 MHz offset between the window centre and the lock range that the production band search fitted
(see "Stale window offset in the production band search"). It explains the ss_cold low-|c| miss
above: the carrier at 2515.7 MHz lies beyond the window's top once the VCO has settled, so the
earlier note "No lock near the low-|c| edge at ss_cold" is more likely this than the handover's dead
zone.

Two more runs at ss_cold put the carrier at the edges of the 400 ns read (`signoff sim
sweeps/lock_edges.toml edge_low_settled --corner ss_cold`, and `edge_high_settled`).

| Edge | Carrier (MHz) | VCO start (MHz) | acq_ns | bit_errors | kick_deg | ring_ratio | \|c\| at lock |
|---|---|---|---|---|---|---|---|
| \|c\| = 0.3 | 2457.3 | 2468.1 | 25.23 | 0 | 13.97 | 0.030 | 0.28 |
| \|c\| = 0.7 | 2322.3 | 2347.9 | no lock | 4 | | | |

At the low-|c| edge of the settled window the loop locks and meets every limit, so the handover
closes there. At the high-|c| edge it never locks. The carrier at 2322.3 MHz lies below the whole
window as the VCO runs in its first 100 ns, and the start could not be put beyond the carrier,
because the 30 ns read at a tune of 0.005 V is already 2347.9 MHz. The bench printed an acq_ns of
499.44 with 4 bit errors, because the phase happened to be near its final value over the last
crossings, and so it also printed a kick (89.05 deg) and a ring ratio (0.979) that mean nothing
here. From these runs, the carrier range that the loop holds at ss_cold from a fresh VCO lies near
the overlap of the early and late windows, about 2376.8 to 2457.3 MHz, which is 80 MHz against the
100 MHz band. Carriers between the run points were not tried.

The acquisition measure now gives no time when any crossing of its final 40 ns lies outside the
20 degree tolerance, so a loop that beats there reads as not acquired whatever its last crossings do.
Its test puts 20 ns of beat into the final window and then holds the phase at the beat's mean.

The same reads on the merged circuit (drawn core from its extraction, balun push-pull drive, band 3
at ss_cold) give 2365.3 and 2540.7 MHz from the 30 ns reads against 2301.0 and 2468.1 MHz from the
400 ns reads, so the drift is still there (64 and 73 MHz) and the settled top still misses 2500 MHz.
Those two runs were stopped before their lock transients, so no lock figure on the drawn core exists.

The VCO cell was not changed here. A varactor gate bias that settles within the VCO's start-up (a
lower gate resistance or a stiffer gbias) and VCO reads that last until it has settled are the
repairs to try.

### |c| at lock

The first cut of the edge bench read |c| at lock as |U - L| / 2A, which gave 0.66 at the ss_cold
high-|c| edge against 0.51 from the tune. U and L do not sit symmetrically about the Vdc of the beat
run. The selected branch sits about 90 mV under Vdc - A|c| in both the static read and the lock run,
so the difference overstates |c|. The bench now places the mean of min(U, L) over the last 40 ns on
the line through the static read's tunes at |c| = 0.7 and 0.3, which is the same scale that defines
the edges.

## Balun drive into the drawn core

The drawn core's RF nets carry 101.5 fF (rfp) and 105.9 fF (rfn) of wiring, and each also feeds
two MIM couplings into the RF pairs. On the extracted core the band bench at ss_cold gave a window
of only 2417.0 to 2495.0 MHz (band code 9), against 2377.6 to 2558.7 MHz on the schematic, because
A at 85 C fell from 0.374 V to 0.228 V. A 20 ns copy of the band bench's PD deck at ss, 1.08 V and
85 C, with worst-case passives and the LO from sources, shows that the balun's gain stages are not
the cause. The figures are peak-to-peak.

| Node | Schematic core | Extracted core |
|---|---|---|
| d1, d2 (CG and CS drains) | 0.337, 0.347 V | 0.337, 0.346 V |
| op, on | 0.223, 0.226 V | 0.182, 0.186 V |
| Upper PD's RF-pair gates (grp, grn) | 0.186, 0.189 V | 0.140, 0.152 V |

The followers' gain fell from 0.66 to 0.54, and the coupling from op into the gate from 0.84 to
0.77 inside the core. The followers sit with op near 0.19 V at this corner, so a larger follower
current alone pushes op down and leaves the sinks in triode. Each sink's gate is now driven through
0.5 pF from the opposite stage's drain (M13 from d2, M15 from d1) and biased from nloc through
20 kohm, so the sink pulls while the follower lets go. The bias currents are unchanged, and the
supply current falls by about 0.1 mA.

The attempts, read with the same deck on the extracted core at ss, 1.08 V and 85 C:

| Attempt | Change | op, on | grp, grn | Deck supply current |
|---|---|---|---|---|
| 0 | As before | 0.182, 0.186 V | 0.140, 0.152 V | 8.02 mA |
| 1 | Sinks 32 um wide | 0.186, 0.183 V | 0.144, 0.150 V | 8.58 mA |
| 2 | As 1, followers 80 um wide | 0.215, 0.205 V | 0.167, 0.167 V | 8.76 mA |
| 3 | Push-pull sinks, sizes as before (kept) | 0.249, 0.236 V | 0.192, 0.191 V | 7.92 mA |
| 4 | As 3, followers 60 um wide | 0.256, 0.246 V | 0.198, 0.199 V | 7.97 mA |
| 5 | As 3, followers 60 um, sinks 24 um | 0.262, 0.239 V | 0.203, 0.193 V | 8.24 mA |
| 6 | As 3, followers 80 um, sinks 32 um | 0.261, 0.231 V | 0.202, 0.186 V | 8.60 mA |

In attempt 1 the wider sinks drew only half the extra current, because op fell to 0.15 V. Larger
sinks and followers in attempts 4 to 6 load d2, whose 700 ohm load makes it the weak side, and its
swing fell from 0.29 V to 0.23 V, so they gain little and unbalance op and on. With attempt 3 the
gates swing 0.204 and 0.215 V at ss and -20 C (0.186 and 0.214 V on the schematic core before), and
0.228 and 0.241 V at ff, 1.32 V and 85 C (0.201 and 0.213 V), so the RF at the gates is back to the
schematic's level at ss and about 13 % above it at ff.

The band bench on the extracted core with attempt 3 (`signoff sim signoff/demod.toml band --corner
X`) gives:

| Corner | Band code | A at 25 C | -20 C: A, window | 85 C: A, window |
|---|---|---|---|---|
| tt | 10 | 0.464 V | 0.453 V, 2345.8 to 2552.3 MHz | 0.413 V, 2379.1 to 2551.7 MHz |
| ss_cold | 6 | 0.447 V | 0.377 V, 2368.8 to 2549.4 MHz | 0.306 V, 2413.5 to 2546.6 MHz |
| ff_hot | 15 | 0.480 V | 0.518 V, 2336.1 to 2560.1 MHz | 0.489 V, 2369.8 to 2561.7 MHz |

The high end at ss_cold is now 2546.6 MHz (2495.0 MHz before), but the low end at 85 C still
misses 2400 MHz by 13.5 MHz, and 2385 MHz by 28.5 MHz. At ss and 85 C the RF at the gates is back
at the schematic's level, yet A is 0.306 V against 0.374 V on the schematic, so the rest of the
loss lies inside the core, where the LO at the quads' gates swings about 23 % less than on the
schematic. In a 62.5 ns copy of the PD deck at ss_cold and 85 C, the lowest U fell from 0.174 V
(attempt 0) to 0.123 V (attempt 3) and to 0.118 V with attempt 5. The band bench at ss_cold with
attempt 5 chose the same code 6 and gave A of 0.376 and 0.313 V and a window of 2360.9 to
2544.1 MHz at -20 C and 2406.3 to 2544.2 MHz at 85 C, still 6.3 MHz short of 2400 MHz. That gain
costs about 0.3 mA and leaves on's swing 9 % below op's, so attempt 3 is kept. Closing the rest
needs more LO at the quads or more A from the summer at 1.08 V, not more balun drive.

S11 (`signoff sim signoff/demod.toml s11` at the three corners, `signoff/crossed.toml` at the seven
crossings) is -11.08 dB at ss_cold and -20 C and -12.36 dB at ss_cold and 85 C (-11.09 and
-12.42 dB before), and at most -13.37 dB at the other corners and crossings. The levels deck at the seven crossings (`signoff sim signoff/crossed.toml levels --corner X`,
schematic core with estimated wiring) gives these figures with attempt 3:

| Crossing | Balun swing a side | Balun DC | Lowest IF level | Largest IF swing a side |
|---|---|---|---|---|
| ss, 1.08 V, 85 C | 0.135 V | 0.174 to 0.196 V | 0.744 V | 0.103 V |
| ff, 1.32 V, -20 C | 0.212 V (0.146 V before) | 0.360 to 0.400 V | 0.926 V (1.015 V before) | 0.199 V (0.160 V before) |
| ff, 1.08 V, 85 C | 0.136 V | 0.199 to 0.207 V | 0.722 V | 0.047 V |
| tt, 1.08 V | 0.156 V | 0.213 to 0.243 V | 0.724 V | 0.146 V |
| tt, 1.32 V | 0.197 V | 0.320 to 0.352 V | 0.889 V | 0.195 V |
| ss, best-case passives | 0.145 V | 0.210 to 0.247 V | 0.715 V | 0.072 V |
| ff, worst-case passives | 0.180 V (0.135 V before) | 0.301 to 0.313 V | 0.951 V | 0.033 V |

The balun swing and IF headroom rows hold at every crossing. At ff, 1.32 V and -20 C and at tt and
1.32 V the IF swing exceeds the Levels table's 0.15 V a side, as it already did before at the first.
At ff with worst-case passives the tank swings 0.242 V a side against the 0.25 V row, with the
balun as before or as now. The quick deck's supply current (bias, balun and core, LO from sources) at tt, 1.20 V and 25 C
is 9.11 mA against 9.20 mA before, and the gates swing 0.238 and 0.245 V against 0.162 and
0.182 V. The lock, demod and trim benches and the power of the whole macro have not been run with
this change.

## Drawn core in the CI run

The first CI run with every bench on the extracted core (`.ci/run` in a clean clone of commit
0bc91ed) missed five locked rows that the schematic met, and each is in the pending list.

- At ss_cold with the VCO started 10 MHz below the carrier the loop did not acquire (4 bit errors, a
  ring ratio of 0.97 from the beat), so lock_time, lock_bits and ring_ratio fail there. The other
  five lock runs acquired in 19.1 to 43.8 ns with no bit error and ring ratios of 0.056 to 0.094.
  The band trim chose code 3 at ss_cold from 30 ns VCO reads, which read high because the VCO keeps
  falling at a held tune (see "Lock at the window edges"), so the carrier likely sits near the
  window's low-|c| edge, where the loop also failed on the schematic. This is not yet confirmed. A
  VCO read that waits for the varactor bias, or a faster varactor bias, is the next step.
- The phase kick at a flip grew to 15.7 to 38.5 deg (11.5 deg at tt on the schematic), because the
  drawn comparator hands over about 2.7 times slower with its wiring.
- Two of the 40 trim samples gave no value: sample 12's untrimmed offset is -102 mV, beyond the
  balance range, and sample 11's reads around the trip did not settle to one bracketing pair within
  three read runs, although the bracketing reads hold each code 8 ns. Over the other 38 samples the
  trimmed offset is -1.05 to 1.16 mV (mean +- 3 sigma), the largest step 1.76 mV and the untrimmed
  sigma 22.7 mV.
- The VCO started in 252 ns at ss_cold and 85 C against the 250 ns limit (238 ns on the schematic),
  because the core's wiring now loads the tank.
- The band at ss_cold covered 2406.6 to 2538.0 MHz, so band_low misses by 6.6 MHz. At tt it covers
  2365.8 to 2534.5 MHz. demod_tt recovered the 16-bit pattern with no error at 12.59 mW, and the
  core's own row, A from two static LO phases, held 0.392 to 0.421 V.

Four of these were closed afterwards. The varactor bias now settles within the VCO's reads, so the
band trim places the carrier where the loop holds it and the VCO starts within 200.5 ns (see
"Varactor bias settling"). The Gilbert loads and the data comparator's first stage bring the
untrimmed sigma to 18.3 mV, and sample 12 inside the range (see "Gilbert loads and the offset" and
"Data comparator first stage"). Sample 11's reads were the bench's, and are mended in "Trim bench
reads". band_low is met by centring the window over temperature (see "Window centred over
temperature"). The kick at a flip is still open (see "Phase kick at a carrier flip").

## Gilbert loads and the offset

Each Gilbert load is now two rppd halves in parallel, 2 um by 15.73 um each (R6 with R8 on ifp, R7
with R9 on ifn), in place of one 1 um by 3.75 um resistor. A side is 1033.6 ohm against 1033.3 ohm
before, at tt in an ngspice check of both sizes. The kit's contact resistance goes as 1/w, so a load
scaled by the same factor in w and l loses it: the 4 um by 13.6 um load of the earlier trial (see
"Results over 40 samples") was about 5 % lower than the 1 um by 3.4 um one it replaced. The halves
are separate instances, so that each takes its own mismatch draw and the layout can place them in
common centroid. Each side has 63 um² of resistor against 3.75 um² before.

### Shares of the offset

The shares were read with a private deck that builds the trim bench's read (bias, pad, balun and the
extracted core, the LO from sources, RF off) and reads U - L and the first-stage output at codes
-31, 0 and 31 in one 14 ns transient. The trip is interpolated between the two codes that bracket
it. A group's share is read by switching every core device outside the group to a copy of the kit's
mismatch subcircuit that calls agauss exactly as the kit does and discards the result, so that the
group's devices keep the draws that they have in the full sample. Setting mm_ok=0 instead skips the
calls, which shifts every later draw and makes another sample of it. U - L at code 0 from this deck
agrees with the trim bench within 0.1 mV in the six samples compared. The trip agrees only within a
few millivolts, because the deck reads three codes 31 apart with 4 ns holds, so the untrimmed rows
of the table are rough.

Over 40 samples at tt on the extraction before the change, with the LO at 2.458 GHz, 318 mV peak a
side and 0.46 V DC (the trim bench's own LO at band code 16):

| Share, sigma over the samples | Before | After |
|---|---|---|
| U - L at code 0, every device drawing | 23.7 mV | 20.3 mV |
| U - L, Gilbert cells alone | 19.6 mV | 13.7 mV |
| U - L, Gilbert loads alone, first 20 samples | 19.5 mV | 3.2 mV |
| U - L, LO quads alone, first 20 samples | 13.5 mV | 13.5 mV |
| U - L, summers and balance DAC alone (LO at 385 mV, before) | 11.8 mV | not run |
| First-stage trip, comparator alone (LO at 385 mV, before) | 19.7 mV | not run |
| Untrimmed offset, every device drawing | 29.2 mV | 28.1 mV |

The two columns are different draws, because the new devices shift the kit's draw order. With the
LO at 385 mV the Gilbert share before was 19.1 mV, of which the loads gave 19.6 mV, the LO quads
(M3 to M6, 0.2 um long) 12.2 mV, the tail sources 0.5 mV and the RF pair 0.1 mV over the first 20
samples. The tails' and the RF pair's mismatch is chopped by the LO and leaves no DC share. The
quads' draws come before the loads' in the netlist, so their share is the same sample for sample
in both columns. The loads' share fell sixfold.

Sample 12 (-102.1 mV in the deck with the LO at 385 mV, -102 mV in the bench) is both cells at
once. U - L is -52.7 mV, of which the Gilbert cells give -51.8 mV (loads -31.8 mV, quads -20.7 mV)
and the summers -2.9 mV, and the comparator's first stage trips at +48.3 mV. Neither share alone lies beyond the balance range.

### Results with the new loads

`signoff sim signoff/demod.toml trim --corner tt --samples 40 -j 2` on the extracted core (1.30
CPU-minutes a sample) gave figures for 36 samples:

| Figure | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| offset_mv | 0.03 mV | 0.45 mV | -1.32 mV | 1.37 mV |
| untrimmed_mv | -2.82 mV | 23.5 mV | -73.4 mV | 67.7 mV |
| offset_top_mv | 80.3 mV | 24.0 mV | 8.3 mV | 152.3 mV |
| offset_bottom_mv | -85.6 mV | 23.7 mV | -156.8 mV | -14.3 mV |
| step_mv | 1.49 mV | 0.14 mV | 1.07 mV | 1.91 mV |

U - L at code 0 has a sigma of 18.8 mV and the first-stage trip 16.9 mV over the same 36 samples.
Four samples failed. Sample 20 lies beyond the range: U - L is -51.7 mV and the trip +32.3 mV, so
its untrimmed offset is -84.1 mV and the first stage still reads -0.23 mV at code 63. In samples 1,
10 and 18 the bench's three read runs ended before two adjacent codes bracketed the trip. Their reads
show that the first-stage output is not a function of U - L alone: in sample 18 it reads +6.2 mV at
a U - L of -34.8 mV and +0.45 mV at -33.6 mV in one run, and in the sweep it steps by 6.7 mV between
codes 15 and 16, where U - L moves by 1.3 mV. The first stage carries part of the previous code's
level into the next read.

The untrimmed sigma is therefore not within the 20 mV budget. With the loads at 3.2 mV the Gilbert
cells' share is set by the LO quads, the summers' share is about 12 mV, and the comparator's trip
alone is 17 to 20 mV, so the budget needs the comparator's share to fall as well.

The core's row (`signoff run signoff/core.toml`, DRC, LVS, pex and core_gain) passes, with A at
0.421, 0.394 and 0.392 V at tt, ss_cold and ff_hot (0.421, 0.393 and 0.392 V before).
`signoff sim signoff/demod.toml band --corner ss_cold` gives 2404.3 to 2537.1 MHz (2406.6 to
2538.0 MHz in the CI run), with A at 0.377 V at -20 C and 0.310 V at 85 C (0.309 V before). The
larger loads add about 1 fF of wiring to each IF net in the extraction (57.3 against 56.2 fF on
ifup) and about 4 fF of body capacitance in the kit's model, and A did not move. Not run with
the new loads: the lock, demodulation and vco_start benches, and the band bench at tt and ff_hot.

### Quads not resized

The quads are now the largest Gilbert carrier, at 13.5 mV of U - L. Their threshold sigma is
2.8 mV (w = 10 um, l = 0.2 um), and halving their share needs four times their gate area. Their gates load the tank
through C3 and C4, and the tank already misses vco_start and tank_swing at ss_cold and 85 C, and the
LO at the quads' gates sets A at the band's low end. They keep their size until the tank has margin.
On copies of the extracted core with the quads changed, their share over the first 20 samples fell
from 13.5 mV to 9.8 mV at l = 0.4 um and to 10.6 mV at w = 20 um, both with twice the gate area.
Neither copy was run through the VCO, band or core_gain benches.

### Failures met

- Setting mm_ok=0 on a device shifts the draws of every later device: in a check with two
  resistors, masking the first changed the second's value. The discarding copies of the kit's
  subcircuits keep every draw in its place, and the groups' shares of sample 12 add up to its
  U - L within 1 mV.
- The first private deck took the LO from an older note (2.61 GHz, 385 mV). The trim bench now
  measures 2.456 GHz at 316 to 321 mV, so the shares before and after were rerun with that LO.

## Balance code held away from 25 C

### Failure

A balance code trimmed at 25 C and 1.20 V did not cancel the offset at the corner's own supply and
temperature. On the previous bias (a work tree of commit f56f752 with the new trim bench, `signoff
sim signoff/demod.toml trim --corner ss_cold --samples 2`, and the same at ff_hot) the bench trimmed
samples 1 and 2 at 25 C to codes -11 and -31 at ss and -8 and -23 at ff, and held them at 6.96 and
10.63 mV at ss_cold and -6.37 and -14.69 mV at ff_hot, against the +-8 mV of the offset row. The
trim bench had only trimmed and read at tt, 25 C and 1.20 V, where the two sets of conditions
coincide.

### Cause

The balance DAC's step moved with supply and temperature, while the offset that it cancels did not.
A scratch study on the extracted core (LO from sources at each condition's tank level, band 16, tune
0.45 V, U - L and the first stage read at nine codes, eight mismatch seeds) gave untrimmed offsets
that moved by -1.9 to +2.9 mV between ss at 25 C and 1.20 V and ss_cold, and by -5.1 to +1.6 mV
between ff at 25 C and ff_hot, while the step moved by -27 to -33 % and +30 to +38 %.

The DAC's unit current was mirrored from the constant-gm line, which rises from 16.7 to 24.4 uA
between -20 and 85 C at tt. Its own input mirror (M1, 0.5 um) has its drain at vdd less a PMOS
diode, so it added about +-5 % over 1.08 to 1.32 V. The DAC's range in U - L from
operating points of the core, divided by its full-scale current from operating points of the DAC
alone, is 1.86 to 1.92 mV/uA over -20 to 85 C and 1.08 to 1.32 V at tt, so the step follows the DAC
current alone. Operating points of the bias and the DAC alone (schematic, output held at vdd less
0.55 V) give the DAC's full-scale current:

| DAC line | tt, 25 C, 1.20 V | -20 C / 85 C at 1.20 V | 1.08 / 1.32 V at 25 C | ss 25 C to ss_cold | ff 25 C to ff_hot |
|---|---|---|---|---|---|
| Constant-gm line (before) | 43.70 uA | -16.0 / +23.2 % | -11.4 / +10.7 % | -28.4 % | +32.7 % |
| vgs/R line, as the summers | 43.39 uA | -4.0 / +6.5 % | -8.4 / +7.5 % | -13.7 % | +14.4 % |
| vgs/R line, M1 at 2 um | 41.00 uA | -3.5 / +5.9 % | -6.3 / +5.3 % | -10.9 % | +12.2 % |
| 2.25 vgs/R less 0.55 constant-gm less a supply sink (now) | 38.59 uA | +1.3 / +0.1 % | -0.9 / -1.3 % | -3.1 % | -0.9 % |

### Fix

The bias cell now makes the DAC line from 2.25 copies of the vgs/R line (M25), less 0.55 of the
constant-gm line (M40, mirrored from the ncmp diode), which takes out the vgs/R line's and the DAC
mirror's rise with temperature, less a supply sink (M43) that copies about 12 uA from a 62 kohm rppd
from vdd (R5 through M41, which en opens), which takes out the DAC mirror's rise with the supply.
The full-scale current is 39.3, 38.6 and 37.7 uA at ss, tt and ff at 25 C, so the step is also
nearly process-free. The core, its layout and its extraction are unchanged. A longer M1, which would
remove part of the supply term at its cause, needs a redrawn DAC and gave only 2 % alone.

### Runs

The CI run of commit 28cc2b5 on the extracted core with the new bias line, 40 samples at each corner
that its rows name. Sample 40 at ff_hot failed there: its coarse read at code 16 lagged its jump by
about 5 mV, the line through it placed both bracket runs above the trip, and the search stopped. A
search that would stop so now reads up to two more runs placed from the last run's settled reads
alone, and the ff_hot row comes from `signoff sim signoff/demod.toml trim --corner ff_hot --samples
40` with that change (the other 39 samples took the same reads as in the CI run):

| Figure | Corner | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma | Row |
|---|---|---|---|---|---|---|
| held_offset_mv | ss_cold | -0.73 mV | 2.12 mV | -7.07 mV | 5.62 mV | met |
| held_offset_mv | ff_hot | 0.96 mV | 2.32 mV | -5.98 mV | 7.91 mV | met, 0.09 mV inside the limit |
| offset_mv | tt | 0.00 mV | 0.37 mV | -1.10 mV | 1.10 mV | met |
| step_mv | tt | 1.32 mV | 0.14 mV | largest 1.59 mV | | met |
| offset_top_mv | tt | 71.3 mV | 19.4 mV | 13.0 mV | | met |
| offset_bottom_mv | tt | -77.8 mV | 19.4 mV | | -19.7 mV | met |
| untrimmed_mv | tt | -3.7 mV | 18.8 mV | -60.2 mV | 52.7 mV | reported |

The held offset no longer follows the trimmed code. What is left is the drift of each sample's own
offset and of the first stage's trip between 25 C and the corner, which moved by up to about 4 mV
before the change as well. At ff_hot the row holds by only 0.09 mV, and more margin needs a smaller
drift of the Gilbert cells' and the comparator's own offsets, which this change does not touch. The
smaller step trims the reach at the raising end from +30.6 to +13.0 mV at 3 sigma. The new devices
shift the kit's mismatch draws of every later device, so these samples are not the samples of the
earlier runs.

Away from 25 C and 1.20 V the bench predicts the trip from three reads 16 codes apart in place of the
18-code sweep, because only the held offset is judged there, and it then brackets the trip exactly as
at tt. In six samples the coarse and the full reads chose the same codes, and the held offsets agreed
within 0.18 mV (the LO read was 30 ns in the full runs and 20 ns in the coarse ones). The figures above
are from 20 ns LO reads; the trim bench now reads 6 ns, and "LO read of the trim bench" gives the
figures of those reads (ff_hot -5.66 to 7.50 mV).

## Varactor bias settling

Each varactor gate (gp, gn) is fed from gbias through an rppd resistor, and gbias is a diode (M26)
over two rsil resistors, fed from a PMOS copy (M25) of the vgs/R line. When the tank starts, the
gates' mean level steps away from gbias, and before this change it returned only through the 31 kohm
gate resistors and the 20 uA that M25 supplies, with a time constant near 100 ns (see "VCO
frequency that falls at a held tune"). The gate resistors are now 1.6 kohm (rppd, 1 um by 6 um), and
M25, M26, R5 and R7 are ten units each, so gbias keeps its level and temperature slope at 200 uA and
a tenth of the impedance. The tail units are now 4 um by 0.5 um, a quarter of the old gate area at
the same W/L, and there are 66 of them.

The settling was read with blocks.vco_frequency and stop=400e-9, loaded by the whole extracted core,
from a scratch script that builds the corner's header as signoff does. The frequency is taken over
each span from the rising crossings of tp - tn, and the swing is half the largest |tp - tn| there.

| Corner, band, tune | Attempt | 15 to 35 ns | 380 to 400 ns | Difference | Swing a side at 400 ns |
|---|---|---|---|---|---|
| ss_cold, 11, 0.100 V | 0, as before | 2283.8 MHz | 2223.4 MHz | 60.4 MHz | 0.252 V |
| ss_cold, 11, 0.100 V | 1, gate feed 1.6 kohm, gbias at 200 uA | 2217.9 MHz | 2214.8 MHz | 3.1 MHz | 0.223 V |
| ss_cold, 11, 0.100 V | 4, as 1 with 66 short tail units (kept) | 2250.6 MHz | 2246.1 MHz | 4.5 MHz | 0.279 V |
| tt, 16, 0.180 V | 4 | 2281.4 MHz | 2278.6 MHz | 2.8 MHz | 0.310 V |
| ff_hot, 21, 0.250 V | 4 | 2286.8 MHz | 2286.0 MHz | 0.8 MHz | 0.336 V |

From 30 ns on, every read lies within 0.7 MHz of the 400 ns read at all three corners, so the
30 ns reads of blocks.vco_frequency (15 to 30 ns) are kept. Attempt 1 costs 11.5 % of the swing at
ss_cold at the same tail. Seen from the tank, each gate resistor is (1 + Cvar / C1)^2 times
larger, about 3.5 kohm a side, in parallel with the coil's loss. The tail was raised to make that up. A side effect is that
the gate loss scales with rppd like the tail current, so it narrows the swing's spread between ss
with worst-case passives and ff with best-case passives.

The frequency at the same code and tune is 23 MHz higher at ss_cold in attempt 4 than in attempt 1,
probably because the shorter M25 copies a different current into gbias. The band trim absorbs
this.

### Start-up with a heavier pvco line

The vgs/R line pvco is pulled down from the supply at power-up by the bias cell's follower, which
carries about 20 uA, so its settling is a slew into the gates hung on it. Attempt 2 kept the 8 um by
1 um units, with 60 in the tail and 10 in M25 (70 against 51 before). At ss_cold and 85 C pvco
was still 0.94 V at 100 ns and reached 0.47 V only at 280 ns, so the tank started after 280 ns and
the vco_start post stopped with 'still outside the tolerance at the end of the run'. Attempt 3 draws
every unit on pvco at 4 um by 0.5 um, with the same W/L, which cuts the gate area from 560 to
140 um^2 and the start to 212 ns.

| Attempt | Tail | ss_cold, 85 C: start, swing | ff_hot, -20 C: start, swing |
|---|---|---|---|
| 0 (CI run) | 50 x 8/1 um | 252 ns, 0.242 V | |
| 2 | 60 x 8/1 um, M25 10 x 8/1 um | no start within 300 ns | 192.5 ns, 0.3426 V |
| 3 | 60 x 4/0.5 um, M25 10 x 4/0.5 um | 212 ns, 0.2264 V | 112 ns, 0.3179 V |
| 4 (kept) | 66 x 4/0.5 um, M25 as 3 | 200.5 ns, 0.2583 V | 112 ns, 0.3450 V |

These come from `signoff sim signoff/demod.toml vco_start --corner X --at temp=T`. The short units
copy the 8/1 um diode of the bias cell less exactly, and the swing at 60 units came out 7 % below
that of the 8/1 um units at ff_hot. At 66 units the swing's spread over the two extreme corners is
1.34, inside the 1.4 that the 0.25 to 0.35 V budget allows.

With attempt 4 and the fixed tank capacitors of that time (17.7 um square, band 16 near 2280 MHz at
tt) the vco_start bench gave:

| Corner | -20 C: start, swing | 85 C: start, swing | Stress, worse end |
|---|---|---|---|
| tt | 138.5 ns, 0.3133 V | 145 ns, 0.3139 V | 1.2304 V |
| ss_cold | 182.5 ns, 0.2687 V | 200.5 ns, 0.2583 V | 1.1140 V |
| ff_hot | 112 ns, 0.3450 V | 119 ns, 0.3483 V | 1.3462 V |

Every start and stress row was met, and every swing lay inside 0.25 to 0.35 V, with the least
margin at ff_hot and 85 C (1.7 mV). Once the bank was centred, band 16 runs about 145 MHz higher and
these figures changed (see "Band bank off-centre").

The VCO draws 1.378 mA at tt (its own supply pin in a 30 ns copy of the vco_frequency deck at band
16 and 0.18 V, read from 15 to 30 ns), against about 1.03 mA before, so the macro's power at tt rises
by about 0.4 mW to near 13.0 mW. The demod bench, which prints the power, was not rerun.

### Band and lock with the settled VCO

`signoff sim signoff/demod.toml band --corner X` with attempt 4:

| Corner | Band code | -20 C window | 85 C window | band_low, band_high |
|---|---|---|---|---|
| tt | 3 | 2357.3 to 2546.8 MHz | 2387.4 to 2559.4 MHz | 2387.4, 2546.8 MHz |
| ss_cold | 0 | 2370.5 to 2533.6 MHz | 2413.0 to 2546.2 MHz | 2413.0, 2533.6 MHz |
| ff_hot | 7 | 2352.8 to 2561.6 MHz | 2377.0 to 2572.1 MHz | 2377.0, 2561.6 MHz |

tt and ff_hot meet both rows, tt's low end with 12.6 MHz of margin against the 15 MHz band step.
band_low at ss_cold still misses 2400 MHz, by 13.0 MHz. A at 85 C is 0.320 V there, and the tune
window at 85 C runs only from 0.180 to 0.307 V, so this is the drawn core's loss of A (see "Balun
drive into the drawn core"), not the VCO's drift. The trimmed codes are now far lower than before
(tt 3 against 10, ss_cold 0 against 3 in the CI run), because the reads now give the settled
frequency, which lies about 60 MHz under the old early reads. At ss_cold the trim ran out of bank:
code 0 gave 2446.4 MHz at the window's middle, below the 2450 MHz target, so no code was left there
for mismatch or for a crossing with more capacitance. The fixed capacitors were later cut to centre
the bank (see "Band bank off-centre").

`signoff sim signoff/demod.toml lock --corner ss_cold --at foff_mhz=-10` (band 0, VCO started at
2443.7 MHz) gave bit_errors 0, ring_ratio 0.105, kick_deg 52.67 and acq_ns 410.63, in 28.7
CPU-minutes. The loop now acquires where it beat before (4 bit errors in the CI run). The carrier
phase, read every 15 ns from the lock run's waveform, holds at 160.8 deg from 55 ns on and leaves it
only at the three flips. After the flip at 400 ns it is still 4 deg short of its final value 15 to
20 ns later, beyond the bench's 10 ns blank, so the printed acq_ns marks the end of that recovery,
not the acquisition, and lock_time misses on it. The slow recovery goes with the large kick, which
comes from the drawn comparator's slow handover (see "Drawn core in the CI run").

### Crossed corners

`signoff sim signoff/crossed.toml vco_start --corner X` with attempt 4 gives a swing of 0.3923 V a side
at ss with best-case passives (0.368 V in the CI run) and 0.2531 V at ff with worst-case passives
(0.242 V), which now meets 0.25 V. The larger tail takes ss with best-case passives further over 0.35 V, since the
gate loss tracks rppd but the tail's rise outweighs it there. The other crossings were not run.

### Failures met

- The scratch script that calls blocks.vco_frequency outside signoff stopped with 'Unable to find
  definition of model', because ngspice loads the kit's OSDI models only from signoff's start-up
  file. The script now points SPICE_USERINIT_DIR at a copy of that file.
- Two `signoff sim` runs of one bench at different corners share one folder, and the second stops
  with 'another run is using build/signoff/demod.sim.vco_start'. Each parallel run needs its own
  `--out`.
- With attempt 2 the tank had not started by the end of the 300 ns vco_start run at ss_cold and
  85 C (see "Start-up with a heavier pvco line").

## Window centred over temperature

With the VCO's reads settled, the band trim at 25 C still put the carrier at the middle of the 25 C
window, but the window does not keep its place over temperature. At 85 C A falls (0.318 V at
ss_cold against 0.374 V at -20 C) and the window loses its low end, so the part that both
temperature ends hold lies above the 25 C middle. The band trim therefore aims the window's middle
at 25 C below the carrier by a fixed lift (`WINDOW_LIFT_HZ` in `twinloop/blocks.py`). The lift is
taken from the windows that the band bench read on the drawn core. The centre of the part that both
temperatures hold lies 12.6 MHz above the 25 C middle at tt, 11.5 MHz at ff_hot and 26.4 MHz at
ss_cold. The lift is set at 26 MHz, because ss_cold has the narrowest window (about 120 MHz held
over temperature against the 100 MHz band), and the other corners have room for it. The lift was
fitted from the same band runs that judge band_low and band_high, so those rows are not an
independent check of it, and a part whose window shifts differently would need it refitted.

`signoff sim signoff/demod.toml band --corner X` on the merged circuit (settled VCO, new Gilbert
loads and data comparator):

| Attempt | Corner | Band code, frequency at the middle | -20 C window | 85 C window | band_low, band_high |
|---|---|---|---|---|---|
| 10, settled VCO, no lift (old loads and comparator) | ss_cold | 0, 2446.4 MHz | 2370.5 to 2533.6 MHz | 2413.0 to 2546.2 MHz | 2413.0, 2533.6 MHz |
| 11, lift 22 MHz | tt | 5, 2431.1 MHz | 2337.4 to 2521.6 MHz | 2365.8 to 2531.7 MHz | 2365.8, 2521.6 MHz |
| 11, lift 22 MHz | ss_cold | 1, 2436.1 MHz | 2361.6 to 2522.4 MHz | 2402.5 to 2533.4 MHz | 2402.5, 2522.4 MHz |
| 11, lift 22 MHz | ff_hot | 10, 2425.0 MHz | 2324.7 to 2525.6 MHz | 2347.3 to 2532.2 MHz | 2347.3, 2525.6 MHz |
| 12, lift 26 MHz | ss_cold | 2, 2419.8 MHz | 2346.1 to 2505.4 MHz | 2387.5 to 2516.2 MHz | 2387.5, 2505.4 MHz |

With a lift of 26 MHz tt and ff_hot chose the same codes as with 22 MHz (5 and 10), and both band
rows were met at every corner. These runs were made on the off-centre bank. Once the bank was
centred, the window held over temperature centres 35 MHz above the 25 C middle at ss_cold, so the
lift no longer centres it there, and the current codes, windows and margins are those of "Band bank
off-centre". At ss_cold the window held over temperature is only about 120 MHz wide, so a search
that lands one code (15 to 17 MHz) away from the reference's choice can miss one end. More A at
85 C, which means more LO at the Gilbert quads on the drawn core, is what would widen it.

## Band bank off-centre

The band trim put tt at code 5, ss_cold at 2 and ff_hot at 10 of the bank's 0 to 31, so a crossing
or a part with more capacitance would have needed a code below 0, where the bank has no capacitor
left to remove. The fixed tank capacitors had been sized against the early VCO reads, which lay
about 60 MHz above the settled frequency (see "Varactor bias settling"), and were not cut when the
reads settled.

C3 and C4 are now 14.1 um square (300 fF a side) against 17.7 um (473 fF). One LSB step is worth
about 16 fF a side, less than its 19 fF capacitor because the open switch's drain sits in series, so
the cut moves every corner by about ten codes. The trimmed codes are now 16 at tt, 12 at ss_cold and
20 at ff_hot, which leaves 12 codes below ss_cold and 11 above ff_hot.

The runs were `signoff sim signoff/demod.toml band --corner X` and `signoff sim signoff/demod.toml
vco_start --corner X` (with `--at temp=85` where only that end was read), with the drawn core's
extraction as the tank's load.

| Attempt | C3, C4 | Tail | Corner | Band code, frequency at the middle | -20 C window | 85 C window | band_low, band_high |
|---|---|---|---|---|---|---|---|
| 1 | 12.7 um | 66 | tt | 19, 2424.3 MHz | not run | not run | stopped after the trim |
| 2 | 13.9 um | 66 | tt | 16, 2425.7 MHz | 2335.8 to 2519.7 MHz | 2363.6 to 2527.8 MHz | 2363.6, 2519.7 MHz |
| 3 | 13.9 um | 60 | tt | 16, 2428.2 MHz | 2330.6 to 2526.9 MHz | 2368.1 to 2536.6 MHz | 2368.1, 2526.9 MHz |
| 3 | 13.9 um | 60 | ss_cold | 12, 2429.6 MHz | 2351.8 to 2531.4 MHz | 2407.7 to 2542.1 MHz | 2407.7 MHz, missed; 2531.4 MHz |
| 3 | 13.9 um | 60 | ff_hot | 21, 2426.8 MHz | 2323.4 to 2531.9 MHz | 2351.9 to 2538.4 MHz | 2351.9, 2531.9 MHz |
| 4 | 13.9 um | 66 | ss_cold | 12, 2427.3 MHz | 2357.1 to 2523.3 MHz | 2402.0 to 2534.1 MHz | 2402.0 MHz, missed; 2523.3 MHz |
| 5 (kept) | 14.1 um | 66 | tt | 16, 2418.5 MHz | 2329.1 to 2511.9 MHz | 2357.0 to 2519.9 MHz | 2357.0, 2511.9 MHz |
| 5 (kept) | 14.1 um | 66 | ss_cold | 12, 2419.3 MHz | 2349.4 to 2514.7 MHz | 2394.3 to 2525.3 MHz | 2394.3, 2514.7 MHz |
| 5 (kept) | 14.1 um | 66 | ff_hot | 20, 2428.8 MHz | 2331.9 to 2529.9 MHz | 2350.8 to 2533.6 MHz | 2350.8, 2529.9 MHz |

Attempt 1 overshot to code 19. At the trimmed code the band step is 14.1 to 15.2 MHz at tt, 16.0 to
17.0 MHz at ss_cold and 12.3 to 13.4 MHz at ff_hot, against about 15 to 16 MHz at ss_cold before, so
the step in MHz rose slightly at ss_cold. The step stays below the window's coverage less 100 MHz at
every corner, but at ss_cold only by 3.4 MHz: the window held over temperature there is 120.4 MHz
wide, which leaves 20.4 MHz beyond the band against a step of up to 17.0 MHz.

The cut moved ss_cold's window up. The window that both temperature ends hold now centres 35 MHz
above the 25 C middle at ss_cold, 16 MHz at tt and 12 MHz at ff_hot, against 26.4, 12.6 and 11.5 MHz
before, so the 26 MHz lift of the band trim leaves ss_cold's window high. The cause was not
isolated; what changed is the share of the tank's capacitance behind the bank's switches. Which code
the trim picks then decides the row. In attempt 4 ss_cold's code sat 3.3 MHz above the trim's target
and band_low missed by 2.0 MHz. The 0.2 um added in attempt 5 lowers every code by 7 to 8 MHz, so
ss_cold's code 12 lies 4.7 MHz under the target and tt still picks code 16 (5.5 MHz under, against
9.7 MHz over at code 15). That placement is a matter of where the steps fall: a part at ss_cold
whose code lands half a step higher misses band_low, as band_margin already records. A lift refitted
on the centred bank cannot centre all three corners at once, since ss_cold wants about 35 MHz and tt
and ff_hot 12 to 16 MHz.

### Lift refitted with the 8 ps reads

The bank above was sized with the VCO reads at 4 ps. Once every read took 8 ps (see "CPU budget of
the benches"), the reads came out about 7 MHz lower, ss_cold's trim picked code 11 (2425.7 MHz
against the target of 2424 MHz) in place of 12, and band_low missed at ss_cold: the 85 C window
began at 2408.85 MHz. The lift of the band trim is now 35 MHz, where the window held over
temperature centres at ss_cold, so that the target is 2415 MHz. tt keeps code 16, ss_cold takes 12
and ff_hot takes 21 (2413.8 MHz against 2426.1 MHz at code 20), and both band rows are met at every
corner. tt and ff_hot then sit 20 to 23 MHz below the centre of their own windows held over
temperature, which their wider windows leave room for. These are single runs of `signoff sim
signoff/demod.toml band --corner X` on the extracted core with the acquisition aid in the
comparator.

| Lift | Corner | Band code, frequency at the middle | -20 C window | 85 C window | band_low, band_high |
|---|---|---|---|---|---|
| 26 MHz | tt | 16, 2417.2 MHz | 2332.2 to 2505.3 MHz | 2356.4 to 2512.7 MHz | 2356.4, 2505.3 MHz |
| 26 MHz | ss_cold | 11, 2425.7 MHz | 2355.2 to 2525.8 MHz | 2408.9 to 2535.4 MHz | 2408.9 MHz, missed; 2525.8 MHz |
| 26 MHz | ff_hot | 20, 2426.1 MHz | 2332.0 to 2522.7 MHz | 2349.4 to 2526.3 MHz | 2349.4, 2522.7 MHz |
| 35 MHz | ss_cold | 12, 2408.8 MHz | 2339.0 to 2508.5 MHz | 2393.6 to 2516.9 MHz | 2393.6, 2508.5 MHz |
| 35 MHz | ff_hot | 21, 2413.8 MHz | 2320.8 to 2509.6 MHz | 2338.8 to 2513.4 MHz | 2338.8, 2509.6 MHz |

tt picks code 16 with either lift, so its row is the first one. The margins left at each end are in
band_margin of the pending list, and tt's high end now keeps only 5.3 MHz.

### Tank swing and start-up

The vco_start bench holds band 16, which now runs about 140 MHz higher than before (2419.7 MHz
against 2281.4 MHz at tt and 0.18 V). The coil's loss is in series, so its parallel resistance rises
with the square of the frequency, and the swing and the start-up gain rise with it.

| Attempt | C3, C4 | Tail | Corner, temperature | Start | Swing a side |
|---|---|---|---|---|---|
| 1 | 12.7 um | 66 | ss_cold, 85 C | 183.5 ns | 0.3043 V |
| 2 | 13.9 um | 66 | ss_cold, -20 C | 175.0 ns | 0.3041 V |
| 2 | 13.9 um | 66 | ss_cold, 85 C | 185.5 ns | 0.2943 V |
| 2 | 13.9 um | 66 | ff_hot, -20 C | 110.0 ns | 0.3702 V |
| 2 | 13.9 um | 66 | ff_hot, 85 C | 118.5 ns | 0.3722 V |
| 2a | 13.9 um | 61 | ss_cold, 85 C | 191.0 ns | 0.2672 V |
| 2a | 13.9 um | 61 | ff_hot, 85 C | 116.5 ns | 0.3504 V |
| 3 | 13.9 um | 60 | ff_hot, 85 C | 116.5 ns | 0.3458 V |
| 5 (kept) | 14.1 um | 66 | tt, -20 C | 133.5 ns | 0.3443 V |
| 5 (kept) | 14.1 um | 66 | tt, 85 C | 138.5 ns | 0.3431 V |
| 5 (kept) | 14.1 um | 66 | ss_cold, -20 C | 171.0 ns | 0.3023 V |
| 5 (kept) | 14.1 um | 66 | ss_cold, 85 C | 186.0 ns | 0.2926 V |
| 5 (kept) | 14.1 um | 66 | ff_hot, -20 C | 110.0 ns | 0.3690 V |
| 5 (kept) | 14.1 um | 66 | ff_hot, 85 C | 118.5 ns | 0.3711 V, over 0.35 V |

The stress stays at 1.117 to 1.351 V against 1.65 V, and every start is met.

At band 16 ff_hot now swings 0.371 V, over the 0.35 V of the Levels table. Cutting the tail to 60
units brought it back to 0.3458 V (attempt 3), but the smaller LO cost A at ss_cold and 85 C (0.303
V against 0.315 V) and moved band_low there up by 5.7 MHz, to a miss (attempts 3 and 4 of the band
table). band_low is a locked row, so the tail stays at 66 units and the swing at band 16 and ff_hot
is open. At the code that ff_hot trims to, the band bench's 30 ns reads give about 2 % less swing
than at band 16 (0.337 against 0.344 V, half the peak of tp - tn). The same reads at tt rise by
about 6 % from 2318 to 2426 MHz (attempt 2), so before the cut, when band 16 ran about 140 MHz below
the trimmed code, the vco_start bench probably understated the swing at the trimmed code. The levels
deck of the crossings (`signoff sim signoff/crossed.toml levels --corner X`, band 16, locked to the
carrier) gives 0.3015 V at ff with worst-case passives, against 0.2531 V before, and 0.4201 V at ss
with best-case passives, against 0.3945 V, where tank_swing_high was already missed. An amplitude
loop, or a tail that does not rise as rppd falls, is the repair for both.

Start-up became faster at every corner (186.0 ns against 200.5 ns at ss_cold and 85 C), because the
higher parallel resistance at band 16 adds loop gain. Moving capacitance from the fixed capacitors
into the bank also lowers the tank's Q at the trimmed code, since each switched branch has a Q near
30. That was not measured on its own. With the same tail, A at ss_cold and 85 C in the band bench is
0.314 V against 0.317 V before the cut.

### Crossed corners

`signoff sim sweeps/crossed_band.toml band --corner X` on the schematic core, with the code trimmed
at 25 C and 1.20 V at the crossing's process and passives:

| Crossing | Band code, frequency at the middle | -20 C window | 85 C window | Low end, high end |
|---|---|---|---|---|
| ss, 1.08 V, 85 C | 21, 2419.5 MHz | 2370.4 to 2514.8 MHz | 2380.7 to 2529.4 MHz | 2380.7, 2514.8 MHz, met (2407.5 MHz low end before) |
| ss, best-case passives | 27, 2425.8 MHz | 2384.8 to 2519.6 MHz | 2408.2 to 2536.4 MHz | 2408.2 MHz, missed (2431.0 MHz before); 2519.6 MHz |
| ff, worst-case passives | 15, 2430.7 MHz | 2351.3 to 2568.8 MHz | 2336.4 to 2556.4 MHz | 2351.3, 2556.4 MHz, met |

At ss, 1.08 V and 85 C the window now covers the band, and ff with worst-case passives keeps it with
room at both ends. With best-case passives the window still misses 2400 MHz by 8.2 MHz, at 85 C, and
the trim lands on code 27, the last that keeps four codes to the bank's end. The MIM capacitors'
corners move the code by about 15 steps between worst-case and best-case passives at ss (12 at
ss_cold against 27 here), so over the locked corners and these three crossings the trimmed codes run
from 12 to 27.

## Acquisition read through the flips

In the lock run at ss_cold with the VCO started 10 MHz below the carrier (see "Band and lock with the
settled VCO") the bench printed an acq_ns of 410.63, although the phase held from about 55 ns. The
bench judged the phase over the whole 500 ns with a 10 ns blank after each flip, so a flip response
that lasted longer than the blank counted as acquisition. The lock bench now judges the acquisition
only up to the first data edge at 200 ns, as the plan defines it, with the final value taken over the
40 ns before that edge. The response to the flips is judged by kick_deg, ring_ratio and the bit
errors. A test holds the phase from the start and adds 60 degree kicks that take tens of ns to decay,
and the acquisition must stay below 1 ns. A time after 160 ns can no longer be measured; a run that
settles that late prints no acq_ns and fails lock_time.

## No acquisition from power-up

### Failure

From power-up at tt the demod bench on the extracted core counted 17 bit errors, because `data`
beat at about 43 MHz through the whole 2.2 us. A 700 ns copy of that bench's deck (band code 5, the
carrier present from the start, only the tune, U, L, both switch gates, `data` and the tank saved)
shows the loop settling into the beat as a steady state once the VCO's amplitude is up at about
150 ns. The figures below are from 50 ns windows of that run.

| Figure (tt, extracted core, 200 to 700 ns) | Value |
|---|---|
| VCO frequency | 2404.4 to 2408.3 MHz, 42 to 46 MHz below the carrier |
| Upper switch closed, lower switch closed, both open | 35 to 45 %, 30 to 41 %, 24 to 30 % |
| Peak of U - L | 0.71 V |
| Mean of min(U, L) | 0.185 to 0.206 V |
| Mean tune, and its swing | 0.167 to 0.170 V, 34 mV rms |
| Tune at lock for 2.45 GHz (same core and code, from the runs below) | 0.213 to 0.218 V |

The same copy at ss_cold (band code 2) beat at 31 MHz with the tune at 0.145 V. The former note
blamed a switch that never closed, which these runs do not show.

### Cause

The comparator closes the switch of the lower branch, so the tune follows min(U, L) through the
tune network: Rser (2 kohm with Cff across it) from the switch node, and the lag-lead Rll and Cll to
ground. Above the lag-lead's zero only Rll over the whole series resistance reaches the tune, a
gain of 0.17, chosen for the damping and for a small kick at a carrier flip (see "Loop damping").
During a beat Cll settles at the beat's average, near Vdc - 0.64 A and lowered further by the
holds, which lies below the lock point of a carrier near the window's middle. The beat lifts that
average only through the asymmetry of the VCO's swing, which scales with the network's gain at the
beat, and 0.17 is too little to close the gap of about 45 mV. The lock bench never met this,
because it presets the tune and Cll together 10 MHz from the carrier.

The schematic core does not show the failure. At its own trimmed code (10) the same run locked by
157 ns, and at code 5 by 150 ns, so the design below was worked out on the extracted core, with the
comparator's new devices patched into the extraction for the first runs.

### Fix

The comparator now has an acquisition aid. A charge pump counts handover cycles: Cs is charged to
vdd while the upper switch is closed (Mp1, gated through an inverter on `gu`) and shared into Cdet
while the lower switch is closed (Mp2, through an inverter on `gl`), so each full cycle of the two
switches adds about a quarter of vdd to `det` whatever the hold's length, and a leak (Mlk, a
12 um long device on `ncmp`) drains it. While the cycles come fast, `det` passes the trip of an
inverter and the tune network goes into a wide mode: Mbyp shorts Rser and Mcl opens
the lag-lead, so that Cll follows the tune only through Rslow (2 kohm, 28 ns). The gain at the beat
rises from 0.17 to about 0.8. Once the switches stop cycling, `det` decays and the damped network
returns, with Cll already near the lock tune. A data flip at 10 Mb/s makes at most one cycle in
200 ns, which adds less than the trip.

Rll is cut from 500 to 443 ohm, so that with Mcl closed (57 ohm at tt, 89 ohm at ss_cold) the
damped network is as before.

| Device | Size | Reason |
|---|---|---|
| Mbyp | 8 um / 0.13 um | 114 ohm across Rser at tt, against a source of 456 ohm |
| Mcl | 16 um / 0.13 um | 57 ohm in series with Rll when closed |
| Rslow | 2 kohm | Cll follows the tune within 28 ns in the wide mode |
| Cs, Cdet | 21 fF, 60 fF | one cycle lifts `det` by about a quarter of vdd |
| Mlk | 0.5 um / 12 um | `det` falls by about 2 mV/ns on the extracted core, so that one cycle has decayed before the next data cycle, 200 ns later at the earliest |
| Mw1p, Mw1n | 0.5 um, 1 um | trip near 0.52 V at tt, below half of vdd, for the smaller swing of `det` at ss_cold |

### Runs

Each run is a 700 ns copy of the demod bench's deck from power-up on the extracted core, with the
carrier at 2.45 GHz and no data, at the band code that the bench's trim chooses on the first
drawn core (tt 5, ss_cold 2, ff_hot 10). Lock is the last edge of `data`. These copies and the
lock run copies below were made with scripts outside the project, which are not committed, before
`make powerup` was built. Its runs on the centred bank are in "Power-up runs" below.

| Attempt | tt | ss_cold | ff_hot |
|---|---|---|---|
| None (the first drawn core) | beats 43 MHz below, no lock | beats 31 MHz below, no lock | not run |
| 1: Rser shorted and the lag-lead opened (gain 0.8), pump on every hold (both switch gates low) | frequency locked near 165 ns, then rings at 155 MHz, every ring fires a hold, so the wide mode never ends | not run | not run |
| 2: as 1, pump charged while `sel` and `dly` are high and emptied while both are low, Mlk 30 um long | lock at 199 ns, wide mode 199 to 258 ns | not run | not run |
| 3: as 2 with Rser shorted only (gain 0.44) | lock at 213 ns | lock at 316 ns, the wide mode on only after lock | beats 62 MHz below with the wide mode on, no lock |
| 4: as 2, Mlk 40 um long | lock at 174 ns, wide mode 171 to 239 ns | lock at 267 ns, the trip never reached | lock at 138 ns, wide mode 138 to 227 ns |
| 5: as 2, Mlk 25 um long | lock at 213 ns, ringing until the wide mode ends at 325 ns | lock at 283 ns, the trip never reached | lock at 159 ns, wide mode 139 to 337 ns |
| 6: as 5 with the trip lowered | frequency locked at 166 ns, but short `sel` pulses in the ringing kept charging the pump and the wide mode never ended | lock at 270 ns, wide mode 289 to 391 ns | lock at 133 ns, wide mode 132 to 214 ns |
| 7: as 6, pump charged through `gu` and emptied through `gl` | lock at 168 ns, wide mode 160 to 297 ns | lock at 257 ns, `w` reaching only 0.43 V | lock at 134 ns, wide mode 131 to 296 ns |
| 8: as 7, Mlk 12 um long (the design) | lock at 186 ns, wide mode 170 to 360 ns | lock at 286 ns, wide mode 275 to 334 ns, fully on only from 298 ns | lock at 133 ns, wide mode 132 to 183 ns |

Attempts 1 to 5 were run with the new devices patched into the extraction of the first drawn core,
so their own wiring was missing. Attempts 6 and 7 ran on the extraction of the drawn aid, before
the inverters on `gu` and `gl` and Mbyp were moved next to the corridor (see "Layout of cmp"), and
attempt 8 on the extraction of the design. In attempt 7 at tt `det` still stood at 0.30 V at 500 ns,
and a data cycle adds about 0.3 V, against a trip near 0.52 V, so the leak was doubled. In
attempt 1 the ringing holds the lower switch's gate low for about 2.5 ns every 6.4 ns while the
upper one never closes, so a pump that needs both switches to close in turn ignores it. The ringing
of the wide mode after lock lasts until `det` has decayed below the trip, and it moves neither the
VCO's mean frequency nor `data`.

Shorter holds and a lock point nearer the beat's average were not tried. The hold is set by the
kick at a carrier flip (see "Phase kick at a carrier flip"), and moving the lock point towards
Vdc - 0.64 A would move the band trim's window and its band rows.

### Checks of the design

These runs are on the extraction of the design at tt. The copies of the lock run take band code
5, which the demod bench's trim also picks on this core, instead of running the trim.

| Run | Result |
|---|---|
| 700 ns from power-up (attempt 8) | `data` still from 186 ns, the wide mode and its ringing over at 360 ns, then the VCO at 2450.0 MHz with the tune at 0.213 V, and `det` at 0.24 V at 500 ns |
| Copy of the lock bench's run, VCO started 10 MHz below, with `det` and `w` saved | acq_ns 37.7, bit_errors 0, kick_deg 39.69, ring_ratio 0.110; `det` at most 0.37 V, `w` at most 0.01 V, so the flips at 200, 300 and 400 ns leave the damped network in place |
| Same copy on the first drawn core | acq_ns 32.0, bit_errors 0, kick_deg 30.77, ring_ratio 0.103 |
| Same copy, VCO started 10 MHz above | acq_ns 64.7, bit_errors 0, kick_deg 39.68, ring_ratio 0.110; `det` at most 0.52 V during the acquisition and 0.30 V after the flips, `w` at most 0.01 V |
| 700 ns from power-up, carrier at 2.40 GHz | `data` still from 165 ns, wide mode 193 to 226 ns, then 2400.0 MHz with the tune at 0.162 V |
| 700 ns from power-up, carrier at 2.50 GHz | `data` still from 199 ns, wide mode 182 to 340 ns, then 2500.0 MHz with the tune at 0.265 V |
| `signoff sim signoff/demod.toml demod --corner tt` | band code 5, the pattern recovered as sent, bit_errors 0, power_mw 12.991, 33.4 CPU-minutes |
| `signoff run signoff/core.toml` | SIGNOFF PASS: DRC, LVS, pex, core_a (0.381 V at the worst corner) and the planted layout fault |

### Power-up runs

`doc/powerup.md` holds the power-up sweep on the centred bank with the 35 MHz lift (band codes 16, 12
and 21), written by `twinloop/powerup_report.py` from two runs of the sweep's configuration:
`signoff sim sweeps/powerup.toml present_2450 -j 3` at the three corners, and the other four
benches with `--corner tt`. The 2.45 GHz carrier locks from power-up at every corner and both
temperature ends, with the first correct bit from 200 to 400 ns, except at ff_hot and 85 C, where
the tune's beat average (0.318 V) lies above the window and the loop holds only from 923 ns, with
one bit error after 0.5 us. At tt the 2.40 GHz carrier locks by 219 ns and a late one at 719 ns,
but 2.50 GHz, which the 35 MHz lift puts near the window's |c| = 0.3 edge, does not lock at 25 C,
locks only at 622 ns at 85 C, and does not lock when it arrives at 0.6 us. The lock-edge runs
(`doc/lock_edges.md`) show the same edge failing at ss_cold. These misses are open in the pending
list (`powerup_table`, `lock_edges`).

### Open points

- At ss_cold the wide mode came on only near the end of the pull-in in attempts 7 and 8, so that
  corner's margin is not shown by these runs.
- The new tracks add wiring capacitance to the comparator's nets on the extracted core: u and l
  about 20 fF more, p and q 13 fF, a and b 17 fF, `sel`, `selb`, `dlyb` and `seld` 13 to 18 fF,
  `gu` and `gl` 16 and 20 fF, and `tune` 57 fF. Moving Mbyp to the far end of the rows changed
  these by under 2 fF. With this wiring the kick at tt rose from 30.8 to 39.7 deg (VCO started
  10 MHz below), and the ring ratio from 0.103 to 0.110. On the centred bank the lock bench gives
  36.7 to 37.2 deg at tt, 57.4 to 58.1 deg at ss_cold and 20.3 deg at ff_hot (see "Phase kick at a
  carrier flip").

## Lock runs start above the carrier

Failure: the lock bench presets the tune where a settled 30 ns VCO read gives the carrier less or
plus 10 MHz, but its `start_offset_mhz`, taken from the tank's crossings 0.3 to 3 ns after the kick,
reads 35.5 to 85.4 MHz above the carrier in all six lock runs of the CI run of commit 26a8ffe, the
two runs preset for 10 MHz below included (tt: 59.99 and 85.44 MHz).

Cause, read from that run's saved `tp`, `tn`, `tune` and `ct`: the bench's own VCO read at the start
tune (tt, band 16, tune held at 0.2185 V) runs 60.4 MHz above its settled frequency over 0.3 to 3
ns, 46.0 MHz over 3 to 6 ns, 14.2 MHz over 10 to 15 ns and 0.7 MHz below it over 20 to 30 ns; at ss_cold it
starts 49.0 MHz high. The centre tap moves from 0.498 to 0.486 V in the first 3 ns and then stays, so
the slower part of the drift comes from a node that the read does not save. In the lock run at
ss_cold, preset for 10 MHz below, the tune stays within 2 mV of its preset over the first 6 ns
while the tank runs 44 to 60 MHz high, so the shift is the VCO's settling, not the loop's pull. The
loop then acquires from a VCO that sweeps down through the carrier in all six runs.

Fix: not made. A lock run that holds the tune and keeps the carrier off until the VCO has settled
(about 20 ns) would start at the offset that the rows name; it changes the lock rows' runs, so it
waits for the next change of the lock bench. Listed as `lock_start`.

## CPU budget of the benches

The CI run of the first drawn core took about 445 CPU-minutes against the plan's 200. The levers
below were each measured at tt on the extracted core, one bench or read at a time, while other runs
shared the machine. Runs made side by side at the same time differ by a few percent in CPU time, and
runs made at different times by up to about 20 %, so a gain under 10 % is not resolved unless the two
runs were paired.

### CI time on this machine

The CI run of commit 28cc2b5 took 126.5 minutes and 941 CPU-minutes on 8 cores, and the CI run of the
next submission (commit fea5560, the same benches) was stopped at 120 minutes. The held offset had
added 80 trim samples of 3.5 to 4.6 CPU-minutes, and on the ss models ngspice's operating point
failed gmin and source stepping in about 170 runs of the CI run and fell back to a transient
operating point. The three changes below cut the trim bench and the ss runs, and the crossed corners
now run outside CI as `make crossed`, as their own plan asks. With these, the CI run of commit
936f98a took 832 CPU-minutes in one session, and the CI run of commit 26a8ffe, whose decks are the
same, 341 CPU-minutes and 45.0 minutes in a later one (the 30 ns VCO reads of its tt band run 0.39
to 0.56 CPU-minutes against 1.0 before), so the machine's speed varies about 2.4 times between sessions. 341 is still
over the plan's 200, and `ci_cpu` stays in the pending list.

### LO read of the trim bench

The trim bench read the tank for 20 ns at band 16 and a tune of 0.45 V to set its LO sources, once
at tt and twice (25 C and the corner) in each held sample. It now reads 6 ns. The kicked tank
reaches its swing within 2 ns and then sinks slowly as the varactor bias and the LO gate bias line
(vlo) settle: at ss_cold from 353 mV at 2 ns to 321 mV at 20 ns and 315 mV at 36 ns, so neither
read is the settled swing, and the 6 ns read lies 2 to 8 % higher. In held-read decks of the CI run
changed one quantity at a time, U - L moved by 0.38 mV for 2.4 % less swing in ff_hot sample 4 and
by 0.04 mV for 5 % in sample 1, by 0.02 mV for 13 MHz, and not at all for 5 mV of DC level, which
the core's LO coupling capacitors block; the first stage moved with U - L, so the trip in U - L
held. The held figures therefore move sample by sample:

| Corner (40 samples, `signoff sim signoff/demod.toml trim --corner C`) | CPU-minutes a sample, 20 ns / 6 ns | Held offset, mean +- 3 sigma, 20 ns / 6 ns | Change of a sample's figure, sigma |
|---|---|---|---|
| tt | 2.85 / 2.33 | -1.10 to 1.10 / -1.06 to 0.90 mV (offset_trimmed) | |
| ff_hot | 3.52 / 2.54 | -5.98 to 7.91 / -5.66 to 7.50 mV | 0.31 mV |
| ss_cold | 4.60 / 4.21 | -7.07 to 5.62 / -7.28 to 5.82 mV | 0.67 mV |

The 20 ns columns are the CI run of commit 28cc2b5 (ff_hot with sample 40 from the run on commit
56b902e), and the 6 ns columns runs of commit 4109884. At ss_cold the gain is small, because each
run there paid for the failed operating point (next section).

In ff_hot sample 8 the 6 ns reads put the data comparator's turn inside the held read at code 23,
whose first-stage read fell from about +3 mV to -1.3 mV, and the line that places the next held run
took it among the four reads nearest the trip, found a falling slope and stopped the bench. The
line now takes only the longest run of reads that rises with the code (`trim.rising`), and the
sample holds at 2.79 mV.

### Operating point on the ss models

A copy of a ss_cold sample's corner VCO read spent 50 s of its 63 s in the operating point (gmin,
then source stepping failed, then a transient operating point) and 13 s in the transient. With a
1 Tohm shunt from every node to ground (`rshunt=1e12`, 1 pA at 1 V, against the microamps of the
smallest bias) the operating point converged in 3 s, and the 6 ns read gave 2549.4 MHz, 346.5 mV and
a 0.523 V centre against 2553.2 MHz, 352.6 mV and 0.520 V from the ramped state. The VCO reads, the
PD characteristic and the whole-macro runs of the lock, band and demod benches now set it
(`blocks.OPTIONS`); at tt and ff_hot the
operating points converged before and the shunt changes nothing that a figure shows.

With the shunt in the trim bench, ss_cold sample 35 failed, both with the shunt in every deck and
with it in the LO read alone (`signoff sim signoff/demod.toml trim --corner ss_cold` in a work tree
of commit ee78214 and of that commit with the balance reads unshunted): its LO read gave 350.2 mV
from the solved operating point, the data comparator turned during the bracket read just above the
trip and pulled that first-stage read from about +0.6 to -0.25 mV, and no adjacent pair of codes
bracketed the trip. Over the other 39 samples the held offset was -7.00 to 5.22 mV and a sample took
2.92 CPU-minutes. The trim bench therefore keeps ngspice's own operating point in all its decks
(`READ_OPTIONS`), its figures are those of commit 4109884, and its ss_cold samples keep paying for
the fallback. A bracket read that the data comparator's turn disturbs is still possible in any
sample; it is listed in the pending list (`trim_kick`).

| ss_cold, `signoff sim` on commit ee78214 | Before (CI run of 28cc2b5) | With the shunt |
|---|---|---|
| Window at 25 C, tune at \|c\| = 0.7 and 0.3 | 0.080 and 0.258 V | 0.086 and 0.259 V |
| Band code, frequency at the window middle | 12, 2413.3 MHz | 12, 2415.2 MHz |
| Window at -20 C / 85 C | 2339.1 to 2508.4 / 2393.5 to 2517.4 MHz | 2344.8 to 2507.3 / 2388.6 to 2516.7 MHz |
| acq_ns at -10 / +10 MHz | 42.6 / 25.9 ns | 44.1 / 80.0 ns |
| bit_errors, ring_ratio, kick_deg | 0, 0.104 and 0.106, 57.4 and 58.1 deg | 0, 0.105, 58.1 deg |

The window moves by at most 5.7 MHz and band_low gains 4.9 MHz of margin at ss_cold. Acquisition
from 10 MHz above took 80.0 ns against 25.9 ns, inside the 200 ns limit; why the start from the
solved operating point acquires later was not studied. The lock, band and demod runs at tt and ff_hot
were not made again with the shunt.

### KLU solver

Every transient deck and command-bench read now sets `klu` in its options. No `.noise` deck exists
in the benches, and KLU must stay out of one if one is added.

| Run (tt) | Default solver | KLU | Figures, default and KLU |
|---|---|---|---|
| core_gain deck, 80 ns at 4 ps, paired | 74.8 s | 70.5 s | core_a_v 0.417946 and 0.417996 V |
| vco_start deck, 300 ns at 4 ps, one after the other | 238.5 s | 238.9 s | start_ns 145.0, swing_v 0.3139 and vmax_v 1.2272 in both |
| VCO read, 30 ns at 4 ps, one after the other | 0.47 min | 0.39 min | 2282.264 MHz and 0.3105 V in both |
| PD-path reads, 62.5 and 180 ns at 8 ps, one after the other | 0.51 and 1.51 min | 0.41 and 1.45 min | tune at \|c\| = 0.7 0.09091 and 0.09090 V, at 0.3 0.27523 and 0.27518 V, A 0.46081 and 0.46072 V, Vdc 0.46017 V in both |

KLU gains 0 to 6 % where the runs were paired, and moves no figure by more than 0.05 mV. With KLU,
the static PD read stopped at 90 ns with 'timestep too small' on `npd`, where the held LO phase
jumps from |c| = 0.7 to 0.3 within 0.1 ns. The phase now turns over 1 ns, and the last row of the
table is that read. The reads were made by a scratch script that calls `blocks.vco_frequency` and
`blocks.pd_characteristic` with the corner's header, as the command benches do, and copies of the
core_gain and vco_start decks with only the option changed.

### One step limit

The command benches took 4 ps for the VCO reads and the lock run, and 8 ps for the PD-path reads and
the demod run. Every read and run now takes 8 ps (`blocks.STEP_S`), and so do the core_gain, levels
and vco_start decks. The trim bench keeps its 16 ps for the PD-path reads at the balance codes,
because its LO comes from sources and no LC tank is integrated there.

At band 16 and a tune of 0.18 V the VCO read gives 2282.26 MHz at 4 ps and 2275.50 MHz at 8 ps, a
shift of 6.8 MHz, three times the 2.3 MHz that (ωh)²/12 gives between the two steps. That estimate
holds for the trapezoidal rule, and the benches integrate with the gear method. The swing reads
0.3105 and 0.3094 V. Because the band trim, the start tune and the lock run now see the same shift,
the band code absorbs it like a process shift of 0.3 %. The tolerance on the lock bench's figures for
this change is 5 % on acq_ns, 2 deg on the kick, 0.01 on the ring ratio and no change in bit errors.

| Lock bench, tt, +10 MHz | Before (4 ps reads and run) | After (every lever) |
|---|---|---|
| CPU-minutes, whole bench | 15.64 | 9.20 |
| Simulations | 13 | 9 |
| CPU-minutes of the 500 ns transient | 9.53 | 5.39 |
| Band code, read at the middle tune | 5, 2431.1 MHz | 5, 2423.5 MHz |
| Start tune, reads for it | 0.2103 V, 4 | 0.2187 V, 1 |
| start_offset_mhz | 96.17 | 93.48 |
| acq_ns | 45.390 | 46.627 |
| bit_errors | 0 | 0 |
| kick_deg | 31.50 | 30.46 |
| ring_ratio | 0.097 | 0.097 |

acq_ns moves by 2.7 % and the kick by 1.0 deg, inside the tolerance.

### Tank noise draws

The vco_start deck draws its tank noise from `trrandom`. At an 8 ps limit, draws every 10 ps held
the step to a median of 1.6 ps (135,772 time points in 300 ns) and the run took 430 s against 238 s
at 4 ps. Draws every 20 ps, with sigma scaled to keep 7.3 pA/sqrt(Hz), let the step run at 8 ps
(37,566 points). The demod bench already draws every 20 ps.

| vco_start, tt, 85 C | Points | CPU | start_ns | swing_v | vmax_v |
|---|---|---|---|---|---|
| 4 ps, draws every 10 ps (before) | 75,022 | 238 s | 145.0 | 0.3139 | 1.2272 |
| 8 ps, draws every 10 ps | 135,772 | 430 s | 136.5 | 0.3086 | 1.2227 |
| 8 ps, draws every 16 ps | 93,769 | 283 s | 136.5 | 0.3093 | 1.2228 |
| 8 ps, draws every 20 ps (kept) | 37,566 | 130 s | 147.0 | 0.3122 | 1.2272 |

Over these four runs the start time lies between 136.5 and 147.0 ns as the noise sequence and the
step change, against the 250 ns limit. The kept draws move it by 2 ns at tt.

### Reads of the reference trim

The band code now comes from two reads at codes 8 and 24, fitted as 1/f² linear in the code, then
the predicted code and the neighbour that brackets the target, which is the pick of a full scan on a
monotonic bank. At tt the old search read codes 16, 8, 4, 6 and 5, and the new one reads 8, 24, 5
and 4, and both choose 5. The start tune of the lock bench is interpolated between the band read at
the chosen code and one more read, where the tune gain of 700 MHz/V places the target, in place of
up to five reads. At ss_cold and ff_hot the band read is at 25 C and 1.20 V, so the bench reads the
middle tune once more at the corner and the start takes two reads.

The VCO reads keep their 30 ns. Their frequency is still falling by 2.5 MHz over the last 15 ns at
tt (2282.3 MHz from 15 to 30 ns, 2279.8 MHz from 25 to 30 ns, 2289.5 MHz from 10 to 20 ns), so a
20 ns read would put every frequency about 7 MHz higher.

### Capacitance threshold and lumped coupling

A copy of twinloop/merge.py split every coupling capacitor between two nets that carry no matched
signal (the supply, the bias lines, the balance pins and the DAC's inner nets), and every capacitor
to vdd, into capacitors to ground at both ends. That takes the core from 999 capacitors to 686, and
a threshold of 0.1 fF on top of it to 437.

| Netlist | core_gain at 8 ps, KLU | core_a_v | VCO read at 8 ps, KLU | Frequency |
|---|---|---|---|---|
| As merged now | 29.6 s | 0.41810 V | 0.26 min | 2275.496 MHz |
| Couplings lumped | 28.9 s | 0.41810 V | 0.32 min | 2275.499 MHz |
| Lumped, and under 0.1 fF dropped | 30.3 s | 0.41822 V | 0.28 min | 2276.271 MHz |

No gain shows above the spread of unpaired runs, because 230 PSP devices cost far more than a
thousand capacitors, and the threshold moved the VCO by 0.8 MHz. Neither was kept, and the merged
netlist is unchanged.

The PD characteristic keeps its 30 ns holds. With 20 ns holds the static read took 1.03 CPU-minutes
against 1.45, but the tune at |c| = 0.7 read 3.5 mV higher and at 0.3 1.5 mV lower, and A 0.448 V
against 0.461 V, because the lag-lead had not settled. That narrows the window by about 3.5 MHz.

### Whole benches before and after

The "before" runs come from a copy of commit 401edf1 and the "after" runs from the benches as now
committed, with the commands given, and most pairs ran at the same time. Samples 1 and 2 are the
trim bench's first two seeds.

| Bench, command | Before: CPU-minutes, figures | After: CPU-minutes, figures |
|---|---|---|
| lock, `signoff sim signoff/demod.toml lock --corner tt --at foff_mhz=10` | 15.64 (see above) | 9.20 |
| demod, `signoff sim signoff/demod.toml demod --corner tt` | 28.20, 23.0 of them the transient; bit_errors 17, power_mw 12.953 | 25.78, 22.2 of them the transient; bit_errors 10, power_mw 12.963 |
| band, `signoff sim signoff/demod.toml band --corner tt` | 11.97; band 5, f_low_mhz 2365.78, f_high_mhz 2521.61 | 10.06; band 5, 2357.65, 2511.10 |
| band, `signoff sim signoff/demod.toml band --corner ss_cold` | 12.63; band 2, 2387.47, 2505.41 | 9.81; band 1, 2393.99, 2515.75 |
| trim sample 1, `signoff sim signoff/demod.toml trim --corner tt --samples 2 -j 1` | 1.11; offset_mv 0.540, untrimmed_mv -11.431, step_mv 1.703 | 0.82; 0.537, -11.436, 1.664 |
| trim sample 2, the same run | 1.12; -0.482, 12.097, 1.375 | 0.90; -0.498, 12.082, 1.368 |
| vco_start at 85 C, copies of the deck | 4.0; start_ns 145.0, swing_v 0.3139, vmax_v 1.2272 | 2.2; 147.0, 0.3122, 1.2272 |
| vco_start at -20 C, `signoff sim signoff/demod.toml vco_start --corner tt -j 1` | not run | about 2.5; 142, 0.3121, 1.2312 |
| core_gain, copies of the deck, and `signoff sim signoff/core.toml core_gain --corner tt` | 1.25; core_a_v 0.41795 | 0.49; 0.4181 |

The demod run does not acquire from power-up in either case (see "No acquisition from power-up"), so
its bit errors count a beat and differ between any two runs that start the tank differently. The
power moves by 0.1 %. The trim figures move by at most 0.04 mV, against a 2 mV step. The band window
moves with the band code, because the 8 ps reads run about 8 MHz lower and the code nearest the
target changes where that shift crosses half a band step. At tt the code stays 5 and the window moves
down by 8 to 10 MHz. At ss_cold the code moves from 2 to 1, and the margin below 2400 MHz falls
from 12.5 to 6.0 MHz while the margin above 2500 MHz grows from 5.4 to 15.8 MHz. At ff_hot
(`signoff sim signoff/demod.toml band --corner ff_hot`, 9.35 CPU-minutes) the code stays 10 and the
window covers 2339.60 to 2517.12 MHz, so its margin above 2500 MHz is 17.1 MHz against at least 21.6
before. Both band rows hold at all three corners.

The lock bench was also run at ss_cold, where the band code moved from 2 to 1 (`signoff sim
signoff/demod.toml lock --corner ss_cold -j 2`). At -10 and +10 MHz it acquired in 37.2 and 25.6 ns
with no bit error, a kick of 47.8 and 47.7 deg and a ring ratio of 0.096, in 11.5 and 11.4
CPU-minutes. The CI run of commit 34f9dc1 had 72.1 ns at +10 MHz and a kick of 46.6 deg there. The
start tune takes two reads at the corner, which cost 0.55 to 0.61 CPU-minutes each at -20 C. At
ff_hot and -10 MHz (`signoff sim signoff/demod.toml lock --corner ff_hot --at foff_mhz=-10`) it
acquired in 12.0 ns with no bit error, a kick of 18.5 deg and a ring ratio of 0.093, in 10.4
CPU-minutes.

### Estimated CI time

The sum below takes each bench's single runs after the levers at the corners where they were run,
and the same cost for the runs not made. The core's DRC, LVS and extraction and the faults were not
timed and keep their budget.

| Part | Runs | Single run before | Single run after | After, all runs |
|---|---|---|---|---|
| lock | 6 | 15.6 (tt) | 9.2 (tt), 11.4 to 11.5 (ss_cold), 10.4 (ff_hot) | 62 |
| demod | 1 | 28.2 | 25.8 | 26 |
| band | 3 | 12.0 (tt), 12.6 (ss_cold) | 10.1 (tt), 9.8 (ss_cold), 9.4 (ff_hot) | 29 |
| trim | 40 | 1.11 to 1.12 | 0.82 to 0.90 | 34 |
| model | 3 | not built | not built | 0 |
| vco_start at the locked corners | 6 | 4.0 | 2.2 to 2.5 | 14 |
| crossed corners: vco_start, levels, bias_start, s11 | 7 each | vco_start 4.0, the rest not timed | vco_start 2.3, levels 0.8, bias_start 0.05 | 23 |
| core_gain, bias_start and s11 at the locked corners | 3 to 6 | core_gain 1.25 | core_gain 0.49 | 2 |
| core: DRC, LVS, extraction; faults | | not timed | not timed | 8, as budgeted |
| sum | | | | about 198 |

The same runs before the levers sum to about 280 CPU-minutes. The CI run of commit 34f9dc1 took
1.5 to 1.8 times the CPU time of these single runs for the same benches (lock 27.1 to 28.5 against
15.6, demod 47.3 against 28.2, band 18.8 to 19.9 against 12.0 to 12.6), because eight runs shared
the machine's eight cores. A CI run under the same load is therefore expected near 320 CPU-minutes,
and `ci_cpu` stays in the pending list until a CI run gives the figure. The largest parts left are
the six lock runs, of which the reference trim is 3.5 to 4 CPU-minutes each, and the 40 trim samples.
