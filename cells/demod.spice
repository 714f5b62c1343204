* Twin-loop BPSK demodulator macro

.subckt demod rf_in data en band0 band1 band2 band3 band4 bal0 bal1 bal2 bal3 bal4 bal5 bal6 vdd vss

* pad and input balun
xpad rf_in pad vss pad
xbalun pad op on nbal vdd vss balun

* references
xbias en nbal npd nsum ncmp ndac pvco vrf vlo vdd vss bias

* core: the lower loop sees the LO with its two wires swapped
xcore op on tp tn tn tp tune data bal0 bal1 bal2 bal3 bal4 bal5 bal6 vrf vlo npd nsum ncmp ndac vdd vss core

* oscillator and its coil
xvco tp tn ct tune band0 band1 band2 band3 band4 pvco vdd vss vco
xcoil tp tn ct coil

* estimated routing from the balun and the tank to the core
xwop op vss cparasitic C=30f
xwon on vss cparasitic C=30f
xwtp tp vss cparasitic C=25f
xwtn tn vss cparasitic C=25f
.ends demod
