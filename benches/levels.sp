Levels at the block boundaries

* supply and enable held, band code 16, balance code 0
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xdemod rf_in data en 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 demod

* hierarchy above the leaf cells
.include cells/coil.spice
.include cells/pad.spice
.include cells/core.spice
.include cells/demod.spice

* unmodulated carrier at -15 dBm from 50 ohm
vcarrier source 0 sin(0 112.5m 2.45g)
rsource source rf_in 50

* kick the tank so that the VCO starts at once
ikick xdemod.tp xdemod.tn pulse(0 2m 0 20p 20p 200p 1)

.option method=gear reltol=1e-4 klu
.save v(rf_in) v(xdemod.op) v(xdemod.on) v(xdemod.xcore.xpdu.grp) v(xdemod.xcore.xpdu.grn)
+ v(xdemod.tp) v(xdemod.tn) v(xdemod.ct) v(xdemod.xcore.xpdu.glp) v(xdemod.xcore.xpdu.gln)
+ v(xdemod.xcore.ifup) v(xdemod.xcore.ifun) v(xdemod.xcore.ifdp) v(xdemod.xcore.ifdn)
+ v(xdemod.xcore.u) v(xdemod.xcore.l) v(xdemod.tune)
.tran 2p 80n 0 8p

.control
run

* write every boundary node
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata levels.txt v(rf_in) v(xdemod.op) v(xdemod.on) v(xdemod.xcore.xpdu.grp) v(xdemod.xcore.xpdu.grn) v(xdemod.tp) v(xdemod.tn) v(xdemod.ct) v(xdemod.xcore.xpdu.glp) v(xdemod.xcore.xpdu.gln) v(xdemod.xcore.ifup) v(xdemod.xcore.ifun) v(xdemod.xcore.ifdp) v(xdemod.xcore.ifdn) v(xdemod.xcore.u) v(xdemod.xcore.l) v(xdemod.tune)
.endc
.end
