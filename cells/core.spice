* Drawn core of the twin-loop demodulator

.subckt core rfp rfn loup loun lolp loln tune data bal0 bal1 bal2 bal3 bal4 bal5 bal6
+ vrf vlo npd nsum ncmp ndac vdd vss

* phase detectors, upper and lower loop
xpdu rfp rfn loup loun ifup ifun vrf vlo npd vdd vss gilbert
xpdl rfp rfn lolp loln ifdp ifdn vrf vlo npd vdd vss gilbert

* offset summers and balance DAC
xsumu ifup ifun balu su nsum vdd vss summer
xsuml ifdp ifdn ball sl nsum vdd vss summer
xdac bal0 bal1 bal2 bal3 bal4 bal5 bal6 balu ball ndac vdd vss baldac

* loop filters
xlpfu su u vss lpf
xlpfl sl l vss lpf

* comparator, hold and loop switches
xcmp u l tune data ncmp vdd vss cmp
.ends core
