bias start-up after a 100 ns supply ramp

* ramp the supply with en tied to vdd
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0
xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd vss bias

* load the bias lines with the block tails
xbalun_load vdd nbal vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=5
xpd_load vdd npd vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=35
xsum_load vdd nsum vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=120
xcmp_load vdd ncmp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=40
xdac_load vdd ndac vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=5
xvco_load vss pvco vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=60

* load the replica outputs with gate-bias resistors
xrf_load vrf rfg vss rppd w=1u l=40u m=1 b=0
xrf_gate rfg vss cap_cmim w=10u l=10u m=1
xlo_load vlo log vss rppd w=1u l=40u m=1 b=0
xlo_gate log vss cap_cmim w=10u l=10u m=1

.option method=gear reltol=1e-4 klu
.save v(xbias.ns) v(nbal) v(npd) v(nsum) v(ncmp) v(ndac) v(pvco) v(vrf) v(vlo) i(vsupply)
.tran 0.2n 1.2u

.control
run

* write the reference current as the drop on the core resistor
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(xbias.ns)
.endc
.end
