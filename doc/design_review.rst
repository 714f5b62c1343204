Design review
=============

The plan of the demodulator was reviewed twice before design work, each time by reviewers who had no
part in it and who were given only the requirements and the plan. The tables below keep the findings
that held, with the fix that the design carries and the test or run that covers each one. The status
column says what the last full sign-off run showed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - At a carrier flip the selected branch carries the inverted error until the handover, so the
       phase kicks by 21 to 45 degrees, and a 3 ns flip slips the loop by 180 degrees.
     - Blocks lock and demodulation
     - Handover opened early by an adaptive threshold (U - L through a lead network), a hold of
       about 1.6 ns, break before make, and a lag-lead on the tune. RF port short of hard limiting.
       Benches use 1 ns bi-phase flips.
     - ``lock`` prints ``kick_deg`` after each of its three flips. ``lock_bits`` and ``demod_tt``.
       With the damped tune network the kick is 5.2 degrees at tt, 14.3 at ss_cold and 7.1 at
       ff_hot (VCO started 10 MHz above), but 18.5 at the ss_cold high-|c| edge, so the budget of
       15 degrees is still open (``flip_kick``). The sweep of kick against flip time waits for the
       loop model.
   * - DR2
     - An acquisition time that restarts at every data edge reads the last edge, and 25 % of a
       2 ns acquisition is one carrier period.
     - Blocks lock_time, lock_agreement
     - Phase interpolated at each zero crossing of the tank, judged modulo 180 degrees with the data
       edges blanked.
     - ``lock_time``, met at every corner (4.8 to 25.7 ns). Unit tests of the acquisition
       measurement on a known phase step, a ramp that must resolve below a period, a fold across
       180 degrees and a drifting VCO.
   * - DR3
     - A tank at rest may never start in ngspice, and filter states decay within a nanosecond, so
       both frequency offsets would run the same case.
     - Blocks lock_time, lock_agreement
     - The tank is kicked at t = 0 to its swing and the tune is held at the voltage that gives
       fc +- 10 MHz, found from reads of the loaded VCO at the corner.
     - ``lock`` prints ``start_offset_mhz`` over the first 3 ns. In the CI run of commit 26a8ffe
       it reads 35.5 to 85.4 MHz above the carrier at both offsets, because the VCO settles for
       about 20 ns after the kick, as its own read with the tune held shows; not met, listed as
       ``lock_start``.
   * - DR4
     - Varactor capacitance of 0.4 to 1.2 pF behind 1.4 to 3.3 kohm puts the tune pole at 45 to
       170 MHz and the phase margin at 20 to 39 degrees.
     - Blocks loop_stability
     - 6 nH coil, summer output below 300 ohm, filter resistor of 56 ohm, switch below 250 ohm.
     - ``loop_stability`` waits for the loop model and is pending. The ring ratio of the flip
       response stands in for it until then (see CR7).
   * - DR5
     - The balun followers cannot bias a tailed RF pair under a quad at 1.08 V.
     - Blocks every lock row
     - Balun outputs AC-coupled into the RF pairs, gates biased from a replica (``vrf``).
     - Lock rows at ss_cold, met.
   * - DR6
     - A 6-bit DAC of 1.6 uA steps between 1.4 to 3.3 kohm loads moves U - L by 4.5 to 10 mV a step.
     - Blocks trim_step
     - 7-bit sign-magnitude DAC with a 0.74 uA LSB into a mirror of gain 10 and a 262 ohm load,
       about 1.5 mV a step.
     - ``trim_step`` over 40 samples: 1.73 mV mean, 2.30 mV worst, and 7 samples beyond the range,
       so the row is pending.
   * - DR7
     - A centre tap at vdd puts the tank 1.57 to 1.72 V above the substrate at 1.32 V.
     - Blocks vco_stress
     - PMOS tail into the centre tap, NMOS sources grounded.
     - ``vco_stress`` at both temperature ends, met (1.35 V worst at ff_hot).
   * - DR8
     - The kit's bond pad subcircuit is empty, so S11 would miss the pad.
     - Makes s11 optimistic
     - Pad modelled as 240 fF from its metal stack plus 50 fF of wire.
     - ``s11``, met (-11.09 dB worst).
   * - DR9
     - A 2.2 us run of the whole macro is close to the default time-out, and faults rerun rows.
     - Breaks CI time
     - ``minutes = 60`` on ``lock`` and ``demod``, faults aimed at short benches.
     - CI time written in the README at each landing (27 minutes 40 seconds).
   * - DR10
     - A constant-gm bias moves the window over temperature, so a band read at a fixed tune voltage
       overstates the band.
     - Makes band rows optimistic
     - The band bench takes the window from the PD and summer characteristic at each temperature.
     - ``band_low`` (missed at ss_cold, pending) and ``band_high`` (met).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - SR1
     - The band search reads the VCO with the tune forced and a counter on the tank, which a tester
       cannot do through the macro's pins.
     - Blocks production trim
     - Not fixed yet. A search through the pins (carrier at ``rf_in``, lock judged from a steady
       ``data`` pin) is the planned replacement.
     - Listed in the pending list.
   * - SR2
     - Band ends taken as the lowest low end and the highest high end over temperature pass a band
       that no single temperature covers.
     - Makes band rows optimistic
     - ``f_low_mhz`` is the highest low end and ``f_high_mhz`` the lowest high end over temperature.
     - Fixed. Unit test with unequal windows in both orders.
   * - SR3
     - The handover hold freezes a tune that has already moved, and no fixed dead zone suits both
       window edges.
     - Blocks lock at the window edges
     - A lag-lead of 300 ohm and 5.9 pF on the tune node, so that the tune relaxes to its average
       during the hold, and a threshold that scales with the locked |U - L| instead of a fixed dead
       zone.
     - Whole-loop runs at tt near both window edges kick 21 to 23 and 7.7 degrees with no bit
       error. The ss_cold window edges are not run yet, so the case stays in the pending list
       (``flip_kick``).
   * - SR4
     - A VCO left 10 MHz off passes an acquisition judged only up to 200 ns, and bits sampled once
       per bit agree with the 10 MHz beat.
     - Makes lock rows pass without lock
     - Phase judged to 500 ns with 10 ns after each data edge left out. Each bit is sampled at five
       points and any wrong sample counts.
     - Fixed. Unit tests with a drifting VCO and with a glitch inside a bit.

Review of the first whole circuit
---------------------------------

The first whole circuit was read as at a design review after it ran at all three corners: its
netlists, the lock, band, trim, start-up and S11 runs, and their waveforms.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - CR1
     - The tank swings 0.19 V a side at ss_cold and -20 C and 0.50 V at ff_hot and 85 C, so A
       falls to 0.29 V at ss_cold and -20 C and the window narrows to 0.107 to 0.221 V of tune.
     - Blocks band_low
     - The VCO tail and the PD and summer tails copy a reference of one NMOS gate-source voltage
       across rppd instead of the constant-gm current, and the cross-coupled pair is wider.
     - ``vco_start`` prints ``swing_v``: 0.258 to 0.348 V over the locked corners and both
       temperatures with the drawn core as the tank's load, after the varactor gate feed was made
       stiff and the tail set to 66 short units. In the levels deck the tank swings 0.3945 V at ss
       with best-case passives and 0.3517 V at tt and 1.32 V (``crossed:spec:tank_swing_high``,
       pending), and 0.260 V at ff with worst-case passives, now met.
   * - CR2
     - The window moves by about 0.1 V of tune from -20 to 85 C because Vdc follows the
       constant-gm current into rppd, and at 85 C it reaches the varactor's flat top.
     - Blocks band_low
     - Vdc from the same gate-source reference; the varactor gate bias from a diode on that
       reference with an rsil share that rises about 0.25 mV/K, on the steep part of the C-V step.
     - ``band_low`` and ``band_high`` on the extracted core, with the VCO's reads settled and the
       band trim aiming the window's middle 26 MHz under the carrier: met at every locked corner
       (ss_cold 2387.5 to 2505.4 MHz, tt 2365.8 to 2521.6 MHz, ff_hot 2347.3 to 2525.6 MHz). The
       margin of one band step is not met at ss_cold, where A falls to 0.317 V at 85 C
       (``band_margin``, pending).
   * - CR3
     - Untrimmed offset sigma of 39 mV and 7 of 40 samples beyond the balance range, mostly from
       the summers' 0.13 um output mirrors.
     - Blocks the trim rows
     - Summer mirrors and tails as separate instances so that their draws average, and a cascoded
       balance DAC of larger cells with a 1.31 mV step. The output mirrors stay 0.13 um long,
       because a 0.5 um mirror drops the summer's pole from 380 to 143 MHz.
     - Trim rows over 40 samples on the extracted core, met after the Gilbert loads were split
       into larger halves and the data comparator's first stage was given long matched devices:
       every sample trimmed, -1.29 to 1.04 mV (mean +- 3 sigma), largest step 1.70 mV, untrimmed
       sigma 18.3 mV. The untrimmed mean of -6.2 mV is outside the budget's 5 mV
       (``offset_sigma``), and the summers' mirrors stay under the 0.5 um rule
       (``summer_mirror``), both pending.
   * - CR4
     - The trimmed offset was half the local step by construction and measured nothing.
     - Makes offset_trimmed meaningless
     - The trip is found at the data comparator's first stage, interpolated between the two codes
       that bracket it, and the code whose residual is nearer zero is chosen.
     - ``offset_trimmed``; unit test with a residual of 0.2 mV, not half a step.
   * - CR5
     - The balance search held the tank at 0.6 V DC, so the LO's self-mixing was not trimmed.
     - Makes the trim rows optimistic
     - The LO comes from sources at the tank's DC level and swing, read from the loaded VCO of the
       same sample at band code 16.
     - Trim rows over 40 samples.
   * - CR6
     - The band search forced the tune and counted the tank, which no pin allows.
     - Blocks production trim
     - ``make trim-search`` runs the production procedure through ``en``, ``band``, ``bal``,
       ``rf_in`` and ``data``: balance, band with that balance, balance again. A band read dwells
       100 ns, beats or turns at a commanded flip, and lock-range edges are found by halving a
       bracket of carriers.
     - With the window offset refitted (-50.6 MHz), ``make trim-search`` on the schematic of commit
       c7da221 chose the reference search's code at tt, ss_cold and ff_hot. The runs stopped at
       their time limit before the window reads, both mismatch samples failed, and the search is
       not yet run on the drawn core (``band_trim_pins``).
   * - CR7
     - The phase error rang after each flip with a second extremum of 32 to 40 % of the first, a
       damping near 0.3.
     - Blocks loop_stability
     - The switches drive the tune through 2 kohm with a 0.8 pF lead, into a lag-lead of 500 ohm
       and 14 pF, which brings the crossover to about 80 MHz, clear of the path's 0.5 ns delay.
     - Project row ``ring_ratio`` (at most 0.16): 0.093 to 0.103 in the six lock runs on the extracted
       core, every one locked. ``make lock-edges`` ran the window edges on the schematic at ss_cold
       and ff_hot (ring ratio 0.055 to 0.092 where the loop locked); at the ss_cold low-|c| edge
       the loop does not lock (``lock_low_edge``), and the kick at the ss_cold high-|c| edge is
       22.8 deg; on the extracted core the kick is 19.0 to 46.6 deg (``flip_kick``).
   * - CR8
     - The leaf schematics are devices on a grid tied by net labels only.
     - Review and reuse
     - Not done yet. The wired redraw comes with the datasheet.
     - Open.
   * - CR9
     - CI used about 193 CPU-minutes before the extracted core, the crossings, the model and the
       faults were added.
     - Breaks landing on a smaller machine
     - The production band search runs outside CI. The lock bench stays at 4 ps, because an 8 ps
       step moved the acquisition time at tt by 28 % (14.24 against 10.26 ns).
     - CPU time of each bench in the README. The PD-path reads moved to an 8 ps step (within
       0.1 mV of 4 ps), and the drawn core is simulated from a netlist with its dummies dropped and
       its units gathered (924 MOS devices down to 230). The whole of CI took about 445 CPU-minutes in
       the CI run of commit 34f9dc1, over twice the budget (``ci_cpu``, pending).
   * - CR10
     - At the crossings the window misses the band: ff at 1.08 V, ss with best-case passives, ff
       with worst-case passives.
     - Blocks the band over the supply range and the passives
     - The references of CR1 and CR2 hold A and Vdc against temperature, but not yet against the
       supply and the passives' spread.
     - s11, bias_start, vco_start and the levels deck hold at every crossing except the tank swing at ss with best-case passives (0.3945 V) and at tt and 1.32 V (0.3517 V) with the 66-unit tail, pending. With the wider VCO window the band is covered at five crossings on the schematic; it misses 2.40 GHz at ss, 1.08 V and 85 C (2407.5 MHz) and at ss with best-case passives (2431.0 MHz) (``crossed_band``).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR11
     - The CPU table summed past 200 CPU-minutes, and a production band search needs about 1.5 us
       of whole-macro transient a corner.
     - Breaks CI time
     - The production search runs as ``make trim-search`` with recorded results. CI takes the band
       code from the reference search.
     - README CPU table and the recorded search results.
   * - DR12
     - A band code picked at balance code 0 is moved by the later balance trim by the whole
       untrimmed offset.
     - Makes band rows optimistic on real parts
     - Balance first at band code 16, then band with that balance code, then balance again.
     - ``make trim-search``; unit test of the procedure on a known macro.
   * - DR13
     - A read that calls the loop locked when ``data`` is still for 20 ns is fooled near the
       lock-range edge, and an absent carrier also reads as locked.
     - Centring error that does not repeat
     - The read dwells 100 ns and needs a data edge at a commanded carrier flip; the scan goes on
       until a read locks; the offset between the lock range's middle and the window's centre is
       fitted from a transistor run.
     - Unit tests of the read on a 50 ns slow beat, a beat with one edge in the dwell, an absent
       carrier and a locked loop.
   * - DR14
     - The crossings that threaten the window and the PD headroom ran only the start-up and S11
       benches.
     - Crossed corners pass while the window fails
     - The band bench's window and a levels deck run at the crossings too.
     - ``sweeps/crossed.toml`` (``make crossed``, outside CI), s11, bias_start, vco_start and the levels deck hold at every crossing except the tank swing at ss with best-case passives (0.3945 V) and at tt and 1.32 V (0.3517 V) with the 66-unit tail, pending. With the wider VCO window the band is covered at five crossings on the schematic; it misses 2.40 GHz at ss, 1.08 V and 85 C (2407.5 MHz) and at ss with best-case passives (2431.0 MHz) (``crossed_band``).

Review of the drawn core
------------------------

The first drawn core was read as at a design review: a clean-clone CI run, its netlists, its
pending list and a power-up run with the tune, the branches and the switch gates saved.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - CR11
     - From power-up at tt the loop never acquires: the tune settles at the beat's average (0.168 V
       against a lock tune of about 0.21 V), because the lag-lead passes only 0.17 of the branch's
       swing at the beat, and the VCO beats 43 MHz below the carrier for the whole 2.2 us
       (17 bit errors). The lock bench presets the tune and the lag-lead together, so it never met
       this.
     - Blocks demod_tt, pattern, first_bit
     - An acquisition aid in the comparator: a charge pump counts full handover cycles, and while
       they come faster than data can make them it shorts Rser and opens the lag-lead, so that the
       tune network's gain at the beat rises from 0.17 to about 0.8. Once the switches stop
       cycling the damped network returns with Cll near the lock tune.
     - ``demod_tt``: met in the CI run of commit 61181ea (0 bit errors, 12.99 mW). ``make
       powerup`` at 2.45 GHz locks at every corner and both temperature ends, but at ff_hot and
       85 C only at 923 ns with 1 bit error; its other carriers ran at tt only
       (``powerup_table``, pending).
   * - CR12
     - The phase kick at a carrier flip is 19 to 47 degrees on the extracted core against the
       15 degree budget. The extraction's wiring capacitance explains the whole slow-down of the
       handover: the first stage's outputs and the hold's delay chain carry most of it.
     - Erodes the margin to a slip
     - Open after three recorded attempts on the extracted netlist (the hold's delay restored,
       more first-stage current with less hysteresis, the wiring cut as a redraw would), the best
       28.6 degrees at ss_cold. The acquisition aid's tracks added 13 to 20 fF to each handover
       net. A redrawn comparator with a faster first stage is what is left.
     - ``lock`` prints ``kick_deg``: 20.3 to 58.1 degrees in the CI run of commit 61181ea;
       ``flip_kick`` pending. ``make lock-edges``: 10.5 and 27.0 degrees at the ff_hot edges, and
       no lock at either ss_cold edge (``lock_edges``, pending).
   * - CR13
     - The balance code is chosen from the comparator's first stage, an internal node.
     - The trim rows describe a part that no tester can trim
     - Not yet built: reads of ``data`` alone, with a data path that moves the trip by at most half
       a step.
     - ``data_pin_trip`` pending.
   * - CR14
     - CI took about 445 CPU-minutes against the 200 budget.
     - Breaks landing on a smaller machine
     - One 8 ps step for every read and bench, KLU in every transient, tank noise drawn every 20 ps,
       and a reference trim predicted from two reads. Lumping small couplings to ground and a
       capacitance threshold gave no gain above the spread of the runs and were not kept.
     - The README's CPU table from the CI run of commit 61181ea: 240 CPU-minutes on a shared
       machine; ``ci_cpu`` pending.
   * - CR15
     - The band bank is off-centre: tt trims to code 5 and ss_cold to code 2 of 0 to 31.
     - Blocks the band at the crossings
     - Fixed tank capacitors cut from 17.7 to 14.1 um square, and the band trim's lift refitted to
       35 MHz. tt trims to code 16, ss_cold to 12 and ff_hot to 21.
     - ``band`` in the CI run of commit 61181ea: band_low 2393.6 MHz and band_high 2505.3 MHz at
       the worst corners; ``band_margin`` pending for the margin of one step.
   * - CR16
     - The levels deck of the crossings reads its levels from an 80 ns run with nothing to show that
       they had settled.
     - Makes the crossing levels unreliable
     - Not yet built: each level read over the last stretch with its drift printed.
     - Open.
   * - CR17
     - A balance code trimmed at 25 C misses by up to 14.7 mV at ff_hot, because the DAC step followed
       the constant-gm current.
     - Breaks offset_held
     - DAC line from the vgs/R line, less constant-gm and supply sinks.
     - ``offset_held``: met, -7.07 to 5.62 mV at ss_cold and -5.98 to 7.91 mV at ff_hot.
   * - CR18
     - Read where ``data`` turns, the balance range missed the untrimmed 3-sigma offset at ff_hot.
     - Breaks trim_reach_pin_high
     - Replica-biased decision stage, larger load copies and mirror.
     - ``trim_reach_pin_high`` met; ``trim_reach_pin_low`` misses at ff_hot by 1.1 mV, pending.

Review of the third revision
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR15
     - Until the LO is up the tune stands near Vdc, and once it is up the tune falls to the beat's
       average, so pull-in must be budgeted from that state, not from the lock bench's preset.
     - Blocks first_bit, pattern and demod_tt
     - Pull-in designed from power-up with the acquisition aid (CR11). No rest state is used.
     - ``demod_tt``; ``make powerup`` prints the tune and the VCO frequency when the amplitude is up
       and the beat's tune.
   * - DR16
     - A hold started by the detected crossing freezes the tune after the old branch has passed Vdc,
       and a hold retriggered by every crossing traps acquisition.
     - Blocks lock_bits and the kick
     - Partly built. The hold starts when the lead network's output crosses, ahead of U and L,
       and lasts the RC delay of ``sel``; its lead was not set from the 1 ns flip nor checked at
       |c| = 0.3 on the extracted core, and a crossing during the hold was not checked. The
       acquisition aid counts full handover cycles, not holds, because counting every hold kept
       the wide mode on through the loop's own ringing after lock.
     - ``lock_bits`` and ``ring_ratio`` at every corner; the kick stays open (CR12).
   * - DR17
     - demod_tt counts every bit from 0.5 us, so the loop must lock at tt by 0.4 us.
     - Blocks demod_tt
     - The acquisition aid locks at tt by about 190 ns from power-up.
     - ``demod_tt``, met in the CI run of commit 61181ea; ``make powerup`` prints the lock time
       (the phase within 20 degrees of its final value at 314 ns at tt, with the first correct bit
       from 200 ns).
   * - DR18
     - A rest pull faster than 30 ns drains the tune during the hold.
     - Breaks the kick
     - No rest pull is used. In the wide mode Cll follows the tune through 2 kohm (28 ns), and the
       wide mode does not fire at a single data flip.
     - ``kick_deg`` in the lock bench.
   * - DR19
     - At the measured unit costs the budget cannot be met by shortening runs alone.
     - Breaks the 200 CPU-minute budget
     - The levers of CR14. No row, sample or corner was dropped.
     - The README's CPU table; ``ci_cpu`` pending with the measured sum, 240 CPU-minutes.
