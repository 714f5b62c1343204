v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Loop low-pass} -400 -200 0 0 0.3 0.3 {}
T {56 ohm and 0.2 pF, a pole near 2.5 GHz with the summer output and a 50 fF load} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {small series R, it adds to the tune-node source} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
T {shunt, sets the 4.9 GHz rejection} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p5 lab=in}
C {opin.sym} -400 40 0 0 {name=p6 lab=out}
C {iopin.sym} -400 80 0 0 {name=p7 lab=vss}
