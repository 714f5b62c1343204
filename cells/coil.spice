* Centre-tapped tank coil

* Each half is 3 nH with its series loss, so the coil is 6 nH differential with a
* Q of 10 at 2.45 GHz (R = 2 pi f L / Q, 924 ohm in parallel). The halves are left
* uncoupled, so the common-mode inductance at ct is 1.5 nH.
.subckt coil tp tn ct

* half coils
Lp tp midp 3n
Rp midp ct 4.618
Ln tn midn 3n
Rn midn ct 4.618

* winding capacitance
Cw tp tn 10f
.ends coil
