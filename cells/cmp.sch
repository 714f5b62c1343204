v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=u}
C {ipin.sym} -600 30 0 0 {name=p2 lab=l}
C {iopin.sym} -600 60 0 0 {name=p3 lab=tune}
C {opin.sym} -600 90 0 0 {name=p4 lab=data}
C {ipin.sym} -600 120 0 0 {name=p5 lab=ncmp}
C {iopin.sym} -600 150 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 180 0 0 {name=p7 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1u w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=u}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=p}
T {lead network, 100 kohm, tau about 5 ns} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1u model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=u}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=p}
T {198 fF, six times the gate and resistor load on p} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1l w=0.5u l=192u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=l}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=q}
T {lead network, 100 kohm, tau about 5 ns} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1l model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=l}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=q}
T {198 fF, six times the gate and resistor load on q} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R3p w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l9 lab=p}
C {lab_pin.sym} 1600 30 0 0 {name=l10 lab=vdd}
T {50 kohm to vdd lifts p to about 0.85 V for the NMOS pair} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R3q w=0.5u l=96u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l11 lab=q}
C {lab_pin.sym} 2000 30 0 0 {name=l12 lab=vdd}
T {50 kohm to vdd lifts q to about 0.85 V for the NMOS pair} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=0.5u l=384u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=p}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=q}
T {200 kohm, with R1 and R3 gives k = 0.75} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=Mt w=2u l=0.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l15 lab=t}
C {lab_pin.sym} 380 300 0 0 {name=l16 lab=ncmp}
C {lab_pin.sym} 420 330 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l18 lab=vss}
T {tail, 10 units, 200 uA at tt} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M1 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l19 lab=a}
C {lab_pin.sym} 780 300 0 0 {name=l20 lab=p}
C {lab_pin.sym} 820 330 0 0 {name=l21 lab=t}
C {lab_pin.sym} 820 300 0 0 {name=l22 lab=vss}
T {input pair, wide for gm at 100 uA each} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M2 w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l23 lab=b}
C {lab_pin.sym} 1180 300 0 0 {name=l24 lab=q}
C {lab_pin.sym} 1220 330 0 0 {name=l25 lab=t}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vss}
T {input pair, wide for gm at 100 uA each} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=Ma w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 0 {name=l27 lab=a}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=a}
C {lab_pin.sym} 1620 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l30 lab=vdd}
T {diode load} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=Mb w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 0 {name=l31 lab=b}
C {lab_pin.sym} 1980 300 0 0 {name=l32 lab=b}
C {lab_pin.sym} 2020 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 2020 300 0 0 {name=l34 lab=vdd}
T {diode load} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=Mac w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l36 lab=b}
C {lab_pin.sym} 20 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l38 lab=vdd}
T {cross-coupled, 0.75 of the diode, gain without a latch} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mbc w=3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=b}
C {lab_pin.sym} 380 600 0 0 {name=l40 lab=a}
C {lab_pin.sym} 420 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l42 lab=vdd}
T {cross-coupled, 0.75 of the diode, gain without a latch} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mi1p w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=selb}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=a}
C {lab_pin.sym} 820 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l46 lab=vdd}
T {strong PMOS, trip above the balanced load level} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mi1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l47 lab=selb}
C {lab_pin.sym} 1180 600 0 0 {name=l48 lab=a}
C {lab_pin.sym} 1220 630 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l50 lab=vss}
T {weak NMOS, trip above the balanced load level} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=Mi2p w=8u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l51 lab=sel}
C {lab_pin.sym} 1580 600 0 0 {name=l52 lab=b}
C {lab_pin.sym} 1620 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1620 600 0 0 {name=l54 lab=vdd}
T {strong PMOS, trip above the balanced load level} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=Mi2n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l55 lab=sel}
C {lab_pin.sym} 1980 600 0 0 {name=l56 lab=b}
C {lab_pin.sym} 2020 630 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2020 600 0 0 {name=l58 lab=vss}
T {weak NMOS, trip above the balanced load level} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rdel w=0.5u l=28u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l59 lab=sel}
C {lab_pin.sym} 0 930 0 0 {name=l60 lab=dly}
T {hold delay, 14.6 kohm} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=Cdel model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l61 lab=dly}
C {lab_pin.sym} 400 930 0 0 {name=l62 lab=vss}
T {hold delay, 96 fF, about 1.7 ns at tt} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=Mi3p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 0 {name=l63 lab=dlyb}
C {lab_pin.sym} 780 900 0 0 {name=l64 lab=dly}
C {lab_pin.sym} 820 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 820 900 0 0 {name=l66 lab=vdd}
T {delay buffer, minimum} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=Mi3n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l67 lab=dlyb}
C {lab_pin.sym} 1180 900 0 0 {name=l68 lab=dly}
C {lab_pin.sym} 1220 930 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l70 lab=vss}
T {delay buffer, minimum} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=Mi4p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 0 {name=l71 lab=seld}
C {lab_pin.sym} 1580 900 0 0 {name=l72 lab=dlyb}
C {lab_pin.sym} 1620 870 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l74 lab=vdd}
T {delay buffer, minimum} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=Mi4n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l75 lab=seld}
C {lab_pin.sym} 1980 900 0 0 {name=l76 lab=dlyb}
C {lab_pin.sym} 2020 930 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2020 900 0 0 {name=l78 lab=vss}
T {delay buffer, minimum} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mgu1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l79 lab=gu1}
C {lab_pin.sym} -20 1200 0 0 {name=l80 lab=selb}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 20 1200 0 0 {name=l82 lab=vdd}
T {NOR into the switch gate, opens in one stage} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=Mgu2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 0 {name=l83 lab=gu}
C {lab_pin.sym} 380 1200 0 0 {name=l84 lab=dlyb}
C {lab_pin.sym} 420 1170 0 0 {name=l85 lab=gu1}
C {lab_pin.sym} 420 1200 0 0 {name=l86 lab=vdd}
T {NOR into the switch gate, opens in one stage} 440 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mgu3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l87 lab=gu}
C {lab_pin.sym} 780 1200 0 0 {name=l88 lab=selb}
C {lab_pin.sym} 820 1230 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 820 1200 0 0 {name=l90 lab=vss}
T {NOR into the switch gate, opens in one stage} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=Mgu4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l91 lab=gu}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 lab=dlyb}
C {lab_pin.sym} 1220 1230 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l94 lab=vss}
T {NOR into the switch gate, opens in one stage} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=Mgl1 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l95 lab=gl1}
C {lab_pin.sym} 1580 1200 0 0 {name=l96 lab=sel}
C {lab_pin.sym} 1620 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 1200 0 0 {name=l98 lab=vdd}
T {NOR into the switch gate, opens in one stage} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=Mgl2 w=6u l=0.13u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 0 {name=l99 lab=gl}
C {lab_pin.sym} 1980 1200 0 0 {name=l100 lab=seld}
C {lab_pin.sym} 2020 1170 0 0 {name=l101 lab=gl1}
C {lab_pin.sym} 2020 1200 0 0 {name=l102 lab=vdd}
T {NOR into the switch gate, opens in one stage} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=Mgl3 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l103 lab=gl}
C {lab_pin.sym} -20 1500 0 0 {name=l104 lab=sel}
C {lab_pin.sym} 20 1530 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 20 1500 0 0 {name=l106 lab=vss}
T {NOR into the switch gate, opens in one stage} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=Mgl4 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l107 lab=gl}
C {lab_pin.sym} 380 1500 0 0 {name=l108 lab=seld}
C {lab_pin.sym} 420 1530 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 420 1500 0 0 {name=l110 lab=vss}
T {NOR into the switch gate, opens in one stage} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=Msu w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l111 lab=u}
C {lab_pin.sym} 780 1500 0 0 {name=l112 lab=gu}
C {lab_pin.sym} 820 1530 0 0 {name=l113 lab=sw}
C {lab_pin.sym} 820 1500 0 0 {name=l114 lab=vss}
T {loop switch, 212 ohm at 0.3 V at ss, small against the 2 kohm behind it} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Msl w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l115 lab=l}
C {lab_pin.sym} 1180 1500 0 0 {name=l116 lab=gl}
C {lab_pin.sym} 1220 1530 0 0 {name=l117 lab=sw}
C {lab_pin.sym} 1220 1500 0 0 {name=l118 lab=vss}
T {loop switch, 212 ohm at 0.3 V at ss, small against the 2 kohm behind it} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=Rser w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l183 lab=sw}
C {lab_pin.sym} 1600 1530 0 0 {name=l184 lab=tune}
T {series 2 kohm, so the lag-lead draws little from U and L and a static read settles} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1500 0 0 {name=Cff model=cap_cmim w=23.1u l=23.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1470 0 0 {name=l185 lab=sw}
C {lab_pin.sym} 2000 1530 0 0 {name=l186 lab=tune}
T {0.8 pF across Rser, twice Rll times the varactor load over Rser, a lead that keeps the tune pole fast} 2040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=Rd1u w=0.5u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 0 {name=l123 lab=u}
C {lab_pin.sym} 0 1830 0 0 {name=l124 lab=pd}
T {data divider, 15 kohm, low enough for a gate pole near 0.4 GHz on the long pair} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=Rd1l w=0.5u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l125 lab=l}
C {lab_pin.sym} 400 1830 0 0 {name=l126 lab=qd}
T {data divider, 15 kohm, low enough for a gate pole near 0.4 GHz on the long pair} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 1800 0 0 {name=Rd2p w=0.5u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1770 0 0 {name=l127 lab=pd}
C {lab_pin.sym} 800 1830 0 0 {name=l128 lab=vdd}
T {data divider, 15 kohm to vdd, gain 0.5 with the pair still saturated at 1.08 V} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=Rd2q w=0.5u l=28.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l129 lab=qd}
C {lab_pin.sym} 1200 1830 0 0 {name=l130 lab=vdd}
T {data divider, 15 kohm to vdd, gain 0.5 with the pair still saturated at 1.08 V} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=Mdt w=2u l=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 0 {name=l131 lab=dt}
C {lab_pin.sym} 1580 1800 0 0 {name=l132 lab=ncmp}
C {lab_pin.sym} 1620 1830 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 1620 1800 0 0 {name=l134 lab=vss}
T {data tail, 2 units, 40 uA} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=Md1 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 0 {name=l135 lab=da}
C {lab_pin.sym} 1980 1800 0 0 {name=l136 lab=qd}
C {lab_pin.sym} 2020 1830 0 0 {name=l137 lab=dt}
C {lab_pin.sym} 2020 1800 0 0 {name=l138 lab=vss}
T {data pair, 8 um2 so its threshold spread is 1.4 mV a side} 2040 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=Md2 w=8u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l139 lab=db}
C {lab_pin.sym} -20 2100 0 0 {name=l140 lab=pd}
C {lab_pin.sym} 20 2130 0 0 {name=l141 lab=dt}
C {lab_pin.sym} 20 2100 0 0 {name=l142 lab=vss}
T {data pair, 8 um2 so its threshold spread is 1.4 mV a side} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=Mda w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 0 {name=l143 lab=da}
C {lab_pin.sym} 380 2100 0 0 {name=l144 lab=da}
C {lab_pin.sym} 420 2070 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 420 2100 0 0 {name=l146 lab=vdd}
T {diode load, W/L 16 for headroom at 1.08 V, PMOS spread counts at 0.6} 440 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=Mdb w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2130 0 0 {name=l147 lab=db}
C {lab_pin.sym} 780 2100 0 0 {name=l148 lab=db}
C {lab_pin.sym} 820 2070 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 820 2100 0 0 {name=l150 lab=vdd}
T {diode load, W/L 16 for headroom at 1.08 V, PMOS spread counts at 0.6} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=Mdax w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 0 {name=l151 lab=dx}
C {lab_pin.sym} 1180 2100 0 0 {name=l152 lab=da}
C {lab_pin.sym} 1220 2070 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1220 2100 0 0 {name=l154 lab=vdd}
T {copy of the load into the NMOS mirror, 16 um2 so its copy error is about 1 mV} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=Mdx w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 0 {name=l155 lab=dx}
C {lab_pin.sym} 1580 2100 0 0 {name=l156 lab=dx}
C {lab_pin.sym} 1620 2130 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 1620 2100 0 0 {name=l158 lab=vss}
T {NMOS mirror, 4 um2 like Mdo and Md5n, W/L 4 keeps dx near 0.5 V; one row unit, so the core keeps its width} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=Mdo w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 0 {name=l159 lab=od}
C {lab_pin.sym} 1980 2100 0 0 {name=l160 lab=dx}
C {lab_pin.sym} 2020 2130 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 2020 2100 0 0 {name=l162 lab=vss}
T {NMOS mirror output, 4 um2 so the mirror adds about 2 mV} 2040 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mdbo w=16u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l163 lab=od}
C {lab_pin.sym} -20 2400 0 0 {name=l164 lab=db}
C {lab_pin.sym} 20 2370 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l166 lab=vdd}
T {copy of the load onto od, 16 um2 like Mdax} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=Md5a w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 0 {name=l167 lab=odb}
C {lab_pin.sym} 380 2400 0 0 {name=l168 lab=da}
C {lab_pin.sym} 420 2370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 420 2400 0 0 {name=l170 lab=vdd}
T {half of the replica's load, a copy of the da load; with Md5b it sources the mean of both branches} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=Md5n w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l171 lab=odb}
C {lab_pin.sym} 780 2400 0 0 {name=l172 lab=od}
C {lab_pin.sym} 820 2430 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 820 2400 0 0 {name=l174 lab=vss}
T {replica of Mdx: it sinks the load's current where od equals dx, so odb turns where da and db balance} 840 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=Md6p w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2430 0 0 {name=l175 lab=data}
C {lab_pin.sym} 1180 2400 0 0 {name=l176 lab=odb}
C {lab_pin.sym} 1220 2370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 1220 2400 0 0 {name=l178 lab=vdd}
T {data driver} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=Md6n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l179 lab=data}
C {lab_pin.sym} 1580 2400 0 0 {name=l180 lab=odb}
C {lab_pin.sym} 1620 2430 0 0 {name=l181 lab=vss}
C {lab_pin.sym} 1620 2400 0 0 {name=l182 lab=vss}
T {data driver} 1640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=Md5b w=8u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 0 {name=l249 lab=odb}
C {lab_pin.sym} 1980 2400 0 0 {name=l250 lab=db}
C {lab_pin.sym} 2020 2370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 2020 2400 0 0 {name=l252 lab=vdd}
T {other half of the replica's load, a copy of the db load, so da and db carry equal gates} 2040 2440 0 0 0.2 0.2 {}
T {acquisition aid: fast handover cycles short Rser and open the lag-lead until lock} 0 2560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=Rll w=2u l=3.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 0 {name=l187 lab=tune}
C {lab_pin.sym} 0 2730 0 0 {name=l188 lab=mid}
T {lag-lead resistor, 443 ohm, with Mcl the 500 ohm of the damped loop} 40 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=Mcl w=16u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l189 lab=mid}
C {lab_pin.sym} 380 2700 0 0 {name=l190 lab=wb}
C {lab_pin.sym} 420 2730 0 0 {name=l191 lab=cl}
C {lab_pin.sym} 420 2700 0 0 {name=l192 lab=vss}
T {opens the lag-lead in the wide mode, 57 ohm at tt and 89 ohm at ss_cold when closed} 440 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2700 0 0 {name=Rslow w=1u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2670 0 0 {name=l193 lab=mid}
C {lab_pin.sym} 800 2730 0 0 {name=l194 lab=cl}
T {2 kohm, Cll follows the tune within 28 ns while the lag-lead is open} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=Cll model=cap_cmim w=96.6u l=96.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 0 {name=l195 lab=cl}
C {lab_pin.sym} 1200 2730 0 0 {name=l196 lab=vss}
T {lag-lead capacitor, 14 pF, zero near 23 MHz} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2700 0 0 {name=Mbyp w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l197 lab=sw}
C {lab_pin.sym} 1580 2700 0 0 {name=l198 lab=w}
C {lab_pin.sym} 1620 2730 0 0 {name=l199 lab=tune}
C {lab_pin.sym} 1620 2700 0 0 {name=l200 lab=vss}
T {shorts Rser in the wide mode, 114 ohm at tt, so the gain at the beat rises from 0.17 to about 0.8} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2700 0 0 {name=Mg1p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1980 2700 0 0 {name=l202 lab=gu}
C {lab_pin.sym} 2020 2730 0 0 {name=l203 lab=gub}
C {lab_pin.sym} 2020 2700 0 0 {name=l204 lab=vdd}
T {minimum load on the switch gate} 2040 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mg1n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2970 0 0 {name=l205 lab=gub}
C {lab_pin.sym} -20 3000 0 0 {name=l206 lab=gu}
C {lab_pin.sym} 20 3030 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 20 3000 0 0 {name=l208 lab=vss}
T {minimum load on the switch gate} 40 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=Mg2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2970 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l210 lab=gl}
C {lab_pin.sym} 420 3030 0 0 {name=l211 lab=glb}
C {lab_pin.sym} 420 3000 0 0 {name=l212 lab=vdd}
T {minimum load on the switch gate} 440 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3000 0 0 {name=Mg2n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2970 0 0 {name=l213 lab=glb}
C {lab_pin.sym} 780 3000 0 0 {name=l214 lab=gl}
C {lab_pin.sym} 820 3030 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 820 3000 0 0 {name=l216 lab=vss}
T {minimum load on the switch gate} 840 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=Mp1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2970 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l218 lab=gub}
C {lab_pin.sym} 1220 3030 0 0 {name=l219 lab=x}
C {lab_pin.sym} 1220 3000 0 0 {name=l220 lab=vdd}
T {charges Cs while the upper switch is closed} 1240 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3000 0 0 {name=Mp2 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2970 0 0 {name=l221 lab=x}
C {lab_pin.sym} 1580 3000 0 0 {name=l222 lab=glb}
C {lab_pin.sym} 1620 3030 0 0 {name=l223 lab=det}
C {lab_pin.sym} 1620 3000 0 0 {name=l224 lab=vdd}
T {dumps Cs into Cdet while the lower switch is closed, once per handover cycle} 1640 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 3000 0 0 {name=Cs model=cap_cmim w=3.7u l=3.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 0 {name=l225 lab=x}
C {lab_pin.sym} 2000 3030 0 0 {name=l226 lab=vss}
T {21 fF, about a quarter of vdd on det per handover cycle, whatever the hold's length} 2040 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3300 0 0 {name=Cdet model=cap_cmim w=6.3u l=6.3u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3270 0 0 {name=l227 lab=det}
C {lab_pin.sym} 0 3330 0 0 {name=l228 lab=vss}
T {60 fF, so that one cycle of data flips stays below the trip} 40 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3300 0 0 {name=Mlk w=0.5u l=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3270 0 0 {name=l229 lab=det}
C {lab_pin.sym} 380 3300 0 0 {name=l230 lab=ncmp}
C {lab_pin.sym} 420 3330 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 420 3300 0 0 {name=l232 lab=vss}
T {leak of about half a microampere, so that one cycle of data flips has decayed before the next} 440 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=Mw1p w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3270 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 780 3300 0 0 {name=l234 lab=det}
C {lab_pin.sym} 820 3330 0 0 {name=l235 lab=wb}
C {lab_pin.sym} 820 3300 0 0 {name=l236 lab=vdd}
T {trip below half of vdd, for the smaller swing of det at ss_cold} 840 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3300 0 0 {name=Mw1n w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3270 0 0 {name=l237 lab=wb}
C {lab_pin.sym} 1180 3300 0 0 {name=l238 lab=det}
C {lab_pin.sym} 1220 3330 0 0 {name=l239 lab=vss}
C {lab_pin.sym} 1220 3300 0 0 {name=l240 lab=vss}
T {trip below half of vdd, for the smaller swing of det at ss_cold} 1240 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3300 0 0 {name=Mw2p w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3270 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 1580 3300 0 0 {name=l242 lab=wb}
C {lab_pin.sym} 1620 3330 0 0 {name=l243 lab=w}
C {lab_pin.sym} 1620 3300 0 0 {name=l244 lab=vdd}
T {drives Mbyp} 1640 3340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=Mw2n w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3270 0 0 {name=l245 lab=w}
C {lab_pin.sym} 1980 3300 0 0 {name=l246 lab=wb}
C {lab_pin.sym} 2020 3330 0 0 {name=l247 lab=vss}
C {lab_pin.sym} 2020 3300 0 0 {name=l248 lab=vss}
T {drives Mbyp, while wb drives Mcl} 2040 3340 0 0 0.2 0.2 {}
