VCO start-up from noise and device stress

* Ramp the supply
Vdd vdd 0 pwl(0 0 100n {vdd})

* Make pvco, a stand-in for the bias cell (20 uA into one PMOS unit diode)
Ipvco pvco 0 pwl(0 0 100n 20u)
Xpvco pvco pvco vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1

* Hold tune through the summer and switch resistance
Vtune tsrc 0 0.18
Xrtune tsrc tune 0 rppd w=1u l=1.7u b=0 m=1

* Place the oscillator at band code 16
Xvco tp tn ct tune 0 0 0 0 vdd pvco vdd 0 vco
Xcoil tp tn ct coil

* Load the tank with two LO quads through MIM
Xlop tp 0 cap_cmim w=7.3u l=7.3u m=1
Xlon tn 0 cap_cmim w=7.3u l=7.3u m=1

* Tank noise from .noise at tt is 7.3 pA/sqrt(Hz) across tp-tn near 2.45 GHz, so a 10 ps Gaussian sequence needs sigma = 7.3p/sqrt(2*10p) = 1.63 uA.
Inoise tp tn dc 0 trrandom(2 10p 0 1.63u 0)

.option method=gear reltol=1e-4
.save v(tp) v(tn) v(ct) v(tune) v(pvco) v(vdd) v(xvco.gbias) v(xvco.gn) v(xvco.gp) v(xvco.xn0) v(xvco.xn1) v(xvco.xn2) v(xvco.xn3) v(xvco.xn4) v(xvco.xp0) v(xvco.xp1) v(xvco.xp2) v(xvco.xp3) v(xvco.xp4)
.tran 4p 300n

.control
run
define larger(a, b) (a + b + abs(a - b)) / 2

* Measure the final differential amplitude
let vd = v(tp) - v(tn)
meas tran hi max vd from=280n to=300n
meas tran lo min vd from=280n to=300n
let afin = (hi - lo) / 2

* Find the last 0.5 ns window whose peak lies outside 10 % of final
let tstart = 0
let k = 0
while k < 560
  let ta = k * 0.5n
  let tb = ta + 0.5n
  meas tran wpk max vd from=$&ta to=$&tb
  if abs(wpk - afin) > 0.1 * afin
    let tstart = tb
  end
  let k = k + 1
end
let start_ns = tstart * 1e9

* Find the largest voltage across any pair of VCO device terminals
let vmax = 0
let vmax = larger(vmax, vecmax(abs(v(ct) - v(pvco))))
let vmax = larger(vmax, vecmax(abs(v(ct) - v(vdd))))
let vmax = larger(vmax, vecmax(abs(v(pvco) - v(vdd))))
let vmax = larger(vmax, vecmax(abs(0 - v(tn))))
let vmax = larger(vmax, vecmax(abs(0 - v(tp))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(tp))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.gp))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.gn))))
let vmax = larger(vmax, vecmax(abs(0 - v(tune))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.gp))))
let vmax = larger(vmax, vecmax(abs(v(tune) - v(xvco.gp))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.gn))))
let vmax = larger(vmax, vecmax(abs(v(tune) - v(xvco.gn))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.gbias))))
let vmax = larger(vmax, vecmax(abs(v(xvco.gbias) - v(xvco.gp))))
let vmax = larger(vmax, vecmax(abs(v(xvco.gbias) - v(xvco.gn))))
let vmax = larger(vmax, vecmax(abs(0 - v(ct))))
let vmax = larger(vmax, vecmax(abs(v(ct) - v(xvco.gbias))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.xp0))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.xn0))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xn0))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xp0))))
let vmax = larger(vmax, vecmax(abs(v(xvco.xn0) - v(xvco.xp0))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.xp1))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.xn1))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xn1))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xp1))))
let vmax = larger(vmax, vecmax(abs(v(xvco.xn1) - v(xvco.xp1))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.xp2))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.xn2))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xn2))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xp2))))
let vmax = larger(vmax, vecmax(abs(v(xvco.xn2) - v(xvco.xp2))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.xp3))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.xn3))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xn3))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xp3))))
let vmax = larger(vmax, vecmax(abs(v(xvco.xn3) - v(xvco.xp3))))
let vmax = larger(vmax, vecmax(abs(v(tp) - v(xvco.xp4))))
let vmax = larger(vmax, vecmax(abs(v(tn) - v(xvco.xn4))))
let vmax = larger(vmax, vecmax(abs(0 - v(vdd))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xn4))))
let vmax = larger(vmax, vecmax(abs(0 - v(xvco.xp4))))
let vmax = larger(vmax, vecmax(abs(v(vdd) - v(xvco.xn4))))
let vmax = larger(vmax, vecmax(abs(v(vdd) - v(xvco.xp4))))
let vmax = larger(vmax, vecmax(abs(v(xvco.xn4) - v(xvco.xp4))))

echo start_ns = $&start_ns
echo vmax_v = $&vmax
.endc
.end
