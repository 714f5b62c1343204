Core amplitude from two static phases

* supply and the bias cell's references
vsupply vdd 0 {vdd}
xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd 0 bias
.include build/netlist/bias.spice

* RF at the balun's output swing and LO at the tank's; both reach the core through its MIM capacitors
brfp rfp 0 v = 0.55 + 0.12 * sin(2*pi*2.45g*time)
brfn rfn 0 v = 0.55 - 0.12 * sin(2*pi*2.45g*time)
vphase phase 0 pwl(0 0 40n 0 40.1n 1.5707963 80n 1.5707963)
blop lop 0 v = 0.45 + 0.30 * sin(2*pi*2.45g*time + v(phase))
blon lon 0 v = 0.45 - 0.30 * sin(2*pi*2.45g*time + v(phase))

* the lower loop sees the LO swapped, as in the macro; tune loaded as by the varactors
xcore rfp rfn lop lon lon lop tune data 0 0 0 0 0 0 0 vrf vlo npd nsum ncmp ndac vdd 0 core
xctune tune 0 cap_cmim w=16u l=16u m=1

.option method=gear reltol=1e-4 klu
.save v(xcore.u) v(xcore.l)
.tran 2p 80n 0 8p

* U - L = 2 A c(phase) with c close to a cosine, so A follows from the reads at 0 and 90 degrees
.control
run
meas tran u0 avg v(xcore.u) from=30n to=40n
meas tran l0 avg v(xcore.l) from=30n to=40n
meas tran u90 avg v(xcore.u) from=70n to=80n
meas tran l90 avg v(xcore.l) from=70n to=80n
let m0 = u0 - l0
let m90 = u90 - l90
let amplitude = sqrt(m0 * m0 + m90 * m90) / 2
let centre = (u0 + l0) / 2
echo "core_a_v = $&amplitude"
echo "core_vdc_v = $&centre"
.endc
.end
