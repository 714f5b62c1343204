input match of the pad and balun

* bias the balun from the bias cell
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd nbal npd nsum ncmp ndac pvco vrf vlo vdd vss bias

* pad model, outside the leaf cells
.include cells/pad.spice

* drive the pad and balun from a 50 Ohm port
vport port 0 dc 0 ac 1
rport port rf_in 50
xpad rf_in pad vss pad
xbalun pad op on nbal vdd vss balun

* load each output with two Gilbert RF inputs and wire
xload_p op vss cparasitic c=80f
xload_n on vss cparasitic c=80f

.ac lin 21 2.40e9 2.50e9

.control
run

* take the reflection from the port voltage, the source being 1 V open-circuit
let s11_db = db(2 * v(rf_in) - 1)
let worst = vecmax(s11_db)
echo "s11_max_db = $&worst"
.endc
.end
