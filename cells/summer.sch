v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Offset summer} -400 -200 0 0 0.3 0.3 {}
T {out = Vdc + G (inp - inn), Vdc from the tail through the x10 mirror into R2} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, wide for gm, sets G with the x8 mirror} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=bal}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, matches M1} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=dn}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=20u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {source tie, about 10 ohm, keeps the full pair gm for a wide lock window} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {half tail, 8 bias units} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=nsum}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=0.5u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {half tail, matches M3} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=s2}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=nsum}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M5 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input, bal sums the DAC current here} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=bal}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=bal}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy load, equal drain voltage on M2} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=dn}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M7 l=0.13u w=24u ng=4 m=10 model=sg13_lv_pmos spiceprefix=X}
T {mirror x10, Vdc from the tail alone} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=out}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=bal}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R2 w=4u l=3.77u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ground-referenced load, sets the 300 ohm output} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l31 lab=out}
C {lab_pin.sym} 0 630 0 1 {name=l32 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p33 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p34 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p35 lab=bal}
C {opin.sym} -400 120 0 0 {name=p36 lab=out}
C {ipin.sym} -400 160 0 0 {name=p37 lab=nsum}
C {iopin.sym} -400 200 0 0 {name=p38 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p39 lab=vss}
