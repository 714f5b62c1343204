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

At ss_cold the tank swings only 0.20 to 0.22 V at -20 C and Vdc is only 0.31 to 0.43 V, so A is
small and the summer cannot make it up. More VCO current at ss, or amplitude control, is the next
step, with a stress check at ff_hot, where the tank already swings 0.45 to 0.48 V a side.

## Slow whole-macro transient

The 2.2 us demodulation run took 42 CPU minutes with a 4 ps step limit. An 8 ps limit ran a 300 ns
trial 2.6 times faster with the same data, so the demodulation bench uses 8 ps. The lock bench keeps
4 ps because its figure is a phase.

## Offset beyond the trim range

Over 40 mismatch samples at tt the untrimmed comparator-input offset is 17.7 mV mean and 34.4 mV
sigma, so its 3-sigma spread (-85 to +121 mV) is wider than the balance DAC's +-96 mV. Two samples
cannot be trimmed at all, the mean + 3 sigma of the offset at the lowering end is +24 mV, and the
largest step near the chosen codes reaches 2.32 mV. The spread comes mostly from the summers' output
mirrors (0.13 um PMOS with a gain of 10 into 262 ohm), whose mismatch the summer's gain now carries
straight to the output. Longer mirrors, or a DAC with a wider range at the same step, are the fixes
to try. The trim bench reports a sample beyond the range as unmeasured rather than guessing its trip
point.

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
