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
       The kick is 17.7 degrees at tt, 26.8 at ss_cold and 11.4 at ff_hot, so the budget of 15
       degrees is still open (``flip_kick`` in the pending list). No bit error at any corner. The sweep of kick
       against flip time waits for the loop model.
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
       fc +- 10 MHz, found by bisection on the loaded VCO at the corner.
     - ``lock`` prints ``start_offset_mhz`` over the first cycles. It reads -14 to +7 MHz, less
       than 10 MHz because the loop starts pulling within the first nanoseconds.
   * - DR4
     - Varactor capacitance of 0.4 to 1.2 pF behind 1.4 to 3.3 kohm puts the tune pole at 45 to
       170 MHz and the phase margin at 20 to 39 degrees.
     - Blocks loop_stability
     - 6 nH coil, summer output below 300 ohm, filter resistor of 56 ohm, switch below 250 ohm.
     - ``loop_stability`` waits for the loop model and is pending. The tt lock transient settles after
       each flip without sustained ringing; the other corners are judged by their figures only.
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
