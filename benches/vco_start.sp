VCO start-up from noise and device stress

* Ramp the supply
Vdd vdd 0 pwl(0 0 100n {vdd})

* Bias the tail from the bias cell, en tied to vdd
Xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias

* Hold tune through the summer and switch resistance
Vtune tsrc 0 0.18
Xrtune tsrc tune 0 rppd w=1u l=1.7u b=0 m=1

* Coil model, outside the leaf cells
.include cells/coil.spice

* Place the oscillator at band code 16
Xvco tp tn ct tune 0 0 0 0 vdd pvco vdd 0 vco
Xcoil tp tn ct coil

* Load the tank with the core, the lower loop with the LO swapped; where the core is drawn, signoff
* replaces this schematic with its extraction
.include cells/core.spice
Xcore rfq rfq tp tn tn tp coretune data 0 0 0 0 0 0 0 vrf vlo npd nsum ncmp ndac vdd 0 core
Vrfq rfq 0 0
Xctune coretune 0 cap_cmim w=16u l=16u m=1
Xwtp tp 0 cparasitic C=25f
Xwtn tn 0 cparasitic C=25f

* Tank noise from .noise at tt is 7.3 pA/sqrt(Hz) across tp-tn near 2.45 GHz, so a 20 ps Gaussian sequence needs sigma = 7.3p/sqrt(2*20p) = 1.15 uA.
* Each draw is a breakpoint, so draws at 10 ps held an 8 ps step limit to about 2 ps
Inoise tp tn dc 0 trrandom(2 20p 0 1.15u 0)

.option method=gear reltol=1e-4 klu
.save v(tp) v(tn) v(ct) v(tune) v(pvco) v(vdd) v(xvco.gbias) v(xvco.gs) v(xvco.gr) v(xvco.gn) v(xvco.gp) v(xvco.xn0) v(xvco.xn1) v(xvco.xn2) v(xvco.xn3) v(xvco.xn4) v(xvco.xp0) v(xvco.xp1) v(xvco.xp2) v(xvco.xp3) v(xvco.xp4)
.tran 8p 300n

.control
run

* Write the tank and every VCO net for the start-up and stress measurement
set wr_singlescale
set wr_vecnames
wrdata vco_start.txt v(tp) v(tn) v(ct) v(tune) v(pvco) v(vdd) v(xvco.gbias) v(xvco.gs) v(xvco.gr) v(xvco.gn) v(xvco.gp) v(xvco.xn0) v(xvco.xn1) v(xvco.xn2) v(xvco.xn3) v(xvco.xn4) v(xvco.xp0) v(xvco.xp1) v(xvco.xp2) v(xvco.xp3) v(xvco.xp4)
.endc
.end
