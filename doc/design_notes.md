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
opens its switch, and the tune follows it. These attempts were made on the whole macro in the 500 ns
lock transient, with the carrier in the middle of the window unless stated.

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
500 ohm (Rll) and 14 pF (Cll).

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

At tt, a copy of the lock transient at an 8 ps step limit (same band code 19 and start tune
0.1828 V as the bench run) gave an acquisition time of 10.26 ns against 14.24 ns at 4 ps, with the
same bits (0 errors), a kick of 9.4 against 10.0 deg and a ring ratio of 0.046 against 0.055. The acquisition times differ by 28 %, far more than the 2 % allowed, because
the first nanoseconds after the carrier turns on depend on the step (start_offset_mhz -12.3 against
-3.5). The lock bench therefore keeps the 4 ps step.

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

## Slow whole-macro transient

The 2.2 us demodulation run took 42 CPU minutes with a 4 ps step limit. An 8 ps limit ran a 300 ns
trial 2.6 times faster with the same data, so the demodulation bench uses 8 ps. The lock bench keeps
4 ps because its figure is a phase.

### Step limit of the PD path reads

The band and lock benches read the lock window from two PD-path transients (the LO swept once
against the carrier, then held at six static phases), and these took about 5 of the 15 CPU-minutes
of a band run. At tt, with the LO at 0.30 V peak on 0.62 V, the same reads at an 8 ps step limit gave
the tune at |c| = 0.7 and 0.3, A and Vdc within 0.1 mV of the 4 ps reads (0.0612, 0.2528, 0.4790 and
0.4564 V) in 2.6 CPU-minutes against 5.0, because U and L are filtered far below the carrier. The
PD-path reads now use 8 ps. The VCO reads stay at 4 ps, because a frequency read moves with the step
(2357.4 MHz at 4 ps against 2348.8 MHz at 8 ps, band 16 and tune 0.06 V) and costs only seconds.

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

## Crossed corners

Each block's shortest bench was run once at the crossings that the ranges allow, with
`signoff sim signoff/crossed.toml BENCH` for the levels deck, s11, bias_start and vco_start, and
`signoff sim sweeps/crossed_band.toml band --corner X` for the window. The band code is trimmed at
25 C and 1.20 V at the crossing's process and passives, and the window is read at -20 and 85 C at the
crossing's supply. Swing and IF level come from the levels deck, locked to an unmodulated carrier.

| Crossing | S11 (dB) | Bias settling (ns) | VCO start (ns) | VCO stress (V) | Tank swing a side (V) | Lowest IF level (V) | Window (MHz) |
|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 85 C | -13.47 | 15.7 | 213.5 | 1.114 | 0.312 | 0.704 | not run |
| ff, 1.32 V, -20 C | -15.36 | 0 | 168.0 | 1.339 | 0.315 | 0.943 | not run |
| ff, 1.08 V, 85 C | -14.12 | 11.5 | 216.0 | 1.103 | 0.267 | 0.701 | 2408.2 to 2524.8, misses 2400 |
| tt, 1.08 V | -13.46 | 0 | 201.0 | 1.110 | 0.320 | 0.731 | 2405.2 to 2512.2, misses 2400 |
| tt, 1.32 V | -14.97 | 0 | 175.0 | 1.345 | 0.341 | 0.962 | 2356.7 to 2523.1 before the tune network changed |
| ss, best-case passives | -13.47 | 0 | 181.5 | 1.124 | 0.407, over 0.35 | 0.776 | 2440.1 to 2512.9, misses 2400 |
| ff, worst-case passives | -14.32 | 0 | 216.0 | 1.336 | 0.253 | 0.972 | 2345.8 to 2540.7, met |

S11, bias start-up, VCO start-up and stress, the balun swing and the IF headroom hold at every
crossing, and they are kept as rows of `signoff/crossed.toml` with the tank swing. Two things fail.
The tank swings 0.407 V a side at ss with best-case passives, because the gate-source reference's
current rises as rppd falls, so that row is pending. The window misses 2.40 GHz wherever the supply is
1.08 V with a code trimmed at 1.20 V, because A falls by about 18 % and Vdc by 12 % from 1.20 to
1.08 V while the varactor bias does not follow, and at ss with best-case passives, where the window
sits 40 MHz high. The band's supply rejection is the next repair. The two crossings not run for the
window lie between the locked corners in process and differ from them only in the passives.
The levels deck starts from an operating point that ngspice reaches only by its transient fallback,
so its levels are read over the second half of the 80 ns run, after the tank and the filters settle.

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

## Lock at the window edges

`make lock-edges` runs the lock bench's 500 ns transient at a 4 ps step with the carrier moved to
each edge of the lock window, at ss_cold and ff_hot, and writes the table "Lock at the window edges".
The band code is the lock bench's own trim. The window is read at the corner's own temperature and
supply from the static PD characteristic and 30 ns VCO reads, as in the band bench. The VCO starts
10 MHz beyond the edge, away from the window, so that the loop must pull inward. These runs used the
schematic core, because the drawn core was not yet in the configuration. tt and a start on the window
side were not run.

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
