v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias} -400 -200 0 0 0.4 0.4 {}
T {core diode, long L against CLM} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ng}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ng}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {K = 4 sets gm = 1/R} 440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=1u w=4u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=pb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ng}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=ns}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {5 kOhm sets 20 uA at tt} 840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l9 lab=ns}
C {lab_pin.sym} 800 30 0 0 {name=l10 lab=vss}
T {core PMOS, 20 uA} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l11 lab=ng}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=pb}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
T {core PMOS diode} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=pb}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=pb}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vdd}
T {weak pull-up, about 1 uA} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M5 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=kick}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=vdd}
T {senses the running core} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l23 lab=kick}
C {lab_pin.sym} -20 300 0 0 {name=l24 lab=ng}
C {lab_pin.sym} 20 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l26 lab=vss}
T {start-up kick on pb} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=pb}
C {lab_pin.sym} 380 300 0 0 {name=l28 lab=kick}
C {lab_pin.sym} 420 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l30 lab=vss}
T {start-up off when disabled} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=kick}
C {lab_pin.sym} 780 300 0 0 {name=l32 lab=enb}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l34 lab=vss}
T {enable inverter} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=enb}
C {lab_pin.sym} 1180 300 0 0 {name=l36 lab=en}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1220 300 0 1 {name=l38 lab=vdd}
T {enable inverter} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=enb}
C {lab_pin.sym} 1580 300 0 0 {name=l40 lab=en}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l42 lab=vss}
T {mirror off when disabled} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=pb}
C {lab_pin.sym} 1980 300 0 0 {name=l44 lab=en}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 2020 300 0 1 {name=l46 lab=vdd}
T {core off when disabled} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l47 lab=ng}
C {lab_pin.sym} -20 600 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l50 lab=vss}
T {20 uA copy of the core} 440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M13 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=nbal}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=pb}
C {lab_pin.sym} 420 570 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 420 600 0 1 {name=l54 lab=vdd}
T {NMOS unit diode} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=nbal}
C {lab_pin.sym} 780 600 0 0 {name=l56 lab=nbal}
C {lab_pin.sym} 820 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l58 lab=vss}
T {pulls the line to vss when disabled} 1240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=nbal}
C {lab_pin.sym} 1180 600 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1220 630 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l62 lab=vss}
T {20 uA copy of the vgs/R line, A holds over temperature} 1640 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M16 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l63 lab=npd}
C {lab_pin.sym} 1580 600 0 0 {name=l64 lab=pvco}
C {lab_pin.sym} 1620 570 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l66 lab=vdd}
T {NMOS unit diode} 2040 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l67 lab=npd}
C {lab_pin.sym} 1980 600 0 0 {name=l68 lab=npd}
C {lab_pin.sym} 2020 630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l70 lab=vss}
T {pulls the line to vss when disabled} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l71 lab=npd}
C {lab_pin.sym} -20 900 0 0 {name=l72 lab=enb}
C {lab_pin.sym} 20 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l74 lab=vss}
T {20 uA copy of the vgs/R line, Vdc holds over temperature} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l75 lab=nsum}
C {lab_pin.sym} 380 900 0 0 {name=l76 lab=pvco}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l78 lab=vdd}
T {NMOS unit diode} 840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M20 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l79 lab=nsum}
C {lab_pin.sym} 780 900 0 0 {name=l80 lab=nsum}
C {lab_pin.sym} 820 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l82 lab=vss}
T {pulls the line to vss when disabled} 1240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l83 lab=nsum}
C {lab_pin.sym} 1180 900 0 0 {name=l84 lab=enb}
C {lab_pin.sym} 1220 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l86 lab=vss}
T {20 uA copy of the core} 1640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=M22 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l87 lab=ncmp}
C {lab_pin.sym} 1580 900 0 0 {name=l88 lab=pb}
C {lab_pin.sym} 1620 870 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l90 lab=vdd}
T {NMOS unit diode} 2040 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M23 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l91 lab=ncmp}
C {lab_pin.sym} 1980 900 0 0 {name=l92 lab=ncmp}
C {lab_pin.sym} 2020 930 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l94 lab=vss}
T {pulls the line to vss when disabled} 40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l95 lab=ncmp}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=enb}
C {lab_pin.sym} 20 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l98 lab=vss}
T {2.25 copies of the vgs/R line, less the two sinks below} 440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=M25 l=1u w=18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l99 lab=ndac}
C {lab_pin.sym} 380 1200 0 0 {name=l100 lab=pvco}
C {lab_pin.sym} 420 1170 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l102 lab=vdd}
T {NMOS unit diode} 840 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l103 lab=ndac}
C {lab_pin.sym} 780 1200 0 0 {name=l104 lab=ndac}
C {lab_pin.sym} 820 1230 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l106 lab=vss}
T {pulls the line to vss when disabled} 1240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l107 lab=ndac}
C {lab_pin.sym} 1180 1200 0 0 {name=l108 lab=enb}
C {lab_pin.sym} 1220 1230 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l110 lab=vss}
T {follower, weak inversion leaves headroom at 1.08 V} 1640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M28 l=0.13u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l111 lab=pvco}
C {lab_pin.sym} 1580 1200 0 0 {name=l112 lab=vy}
C {lab_pin.sym} 1620 1230 0 1 {name=l113 lab=xs}
C {lab_pin.sym} 1620 1200 0 1 {name=l114 lab=vss}
T {PMOS unit diode of the vgs/R line} 2040 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=M29 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l115 lab=pvco}
C {lab_pin.sym} 1980 1200 0 0 {name=l116 lab=pvco}
C {lab_pin.sym} 2020 1170 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 2020 1200 0 1 {name=l118 lab=vdd}
T {pulls pvco to vdd when disabled} 40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l119 lab=pvco}
C {lab_pin.sym} -20 1500 0 0 {name=l120 lab=en}
C {lab_pin.sym} 20 1470 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l122 lab=vdd}
T {20 uA copy of the core} 440 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M31 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l123 lab=vrf}
C {lab_pin.sym} 380 1500 0 0 {name=l124 lab=pb}
C {lab_pin.sym} 420 1470 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l126 lab=vdd}
T {RF-pair replica at 10 uA/um} 840 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M32 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l127 lab=vrf}
C {lab_pin.sym} 780 1500 0 0 {name=l128 lab=vrf}
C {lab_pin.sym} 820 1530 0 1 {name=l129 lab=rfs}
C {lab_pin.sym} 820 1500 0 1 {name=l130 lab=vss}
T {10 kOhm, vrf near 0.75 V, drop tracks the overdrive} 1240 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R2 w=1u l=39u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l131 lab=rfs}
C {lab_pin.sym} 1200 1530 0 0 {name=l132 lab=vss}
T {pulls vrf to vss when disabled} 1640 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l133 lab=vrf}
C {lab_pin.sym} 1580 1500 0 0 {name=l134 lab=enb}
C {lab_pin.sym} 1620 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l136 lab=vss}
T {20 uA copy of the core} 2040 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M34 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l137 lab=vlo}
C {lab_pin.sym} 1980 1500 0 0 {name=l138 lab=pb}
C {lab_pin.sym} 2020 1470 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 2020 1500 0 1 {name=l140 lab=vdd}
T {LO-quad replica} 40 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M35 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l141 lab=vlo}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=vlo}
C {lab_pin.sym} 20 1830 0 1 {name=l143 lab=los}
C {lab_pin.sym} 20 1800 0 1 {name=l144 lab=vss}
T {17 kOhm, vlo near 0.9 V} 440 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=R3 w=1u l=66u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1770 0 0 {name=l145 lab=los}
C {lab_pin.sym} 400 1830 0 0 {name=l146 lab=vss}
T {pulls vlo to vss when disabled} 840 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=M36 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l147 lab=vlo}
C {lab_pin.sym} 780 1800 0 0 {name=l148 lab=enb}
C {lab_pin.sym} 820 1830 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 820 1800 0 1 {name=l150 lab=vss}
T {vgs/R reference} -400 1900 0 0 0.4 0.4 {}
T {20 uA copy of the core into M38} 1240 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M37 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l152 lab=pb}
C {lab_pin.sym} 1220 1830 0 1 {name=l153 lab=vy}
C {lab_pin.sym} 1220 1800 0 1 {name=l154 lab=vdd}
T {sets xs to one vgs, W/L of 2.7 for a slight rise with temperature} 1640 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=M38 l=1.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l155 lab=vy}
C {lab_pin.sym} 1580 1800 0 0 {name=l156 lab=xs}
C {lab_pin.sym} 1620 1830 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1620 1800 0 1 {name=l158 lab=vss}
T {22 kohm, 20 uA at tt} 2040 1710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1800 0 0 {name=R4 w=1u l=84u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 0 {name=l159 lab=xs}
C {lab_pin.sym} 2000 1830 0 0 {name=l160 lab=vss}
T {dominant pole of the follower loop} 40 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l161 lab=vy}
C {lab_pin.sym} 0 2130 0 0 {name=l162 lab=vss}
T {holds the follower off when disabled} 440 2010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l163 lab=vy}
C {lab_pin.sym} 380 2100 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 420 2130 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l166 lab=vss}
T {DAC line, temperature and supply sinks} -400 2200 0 0 0.4 0.4 {}
T {0.55 of the cmp line, cancels the vgs/R line's rise with temperature} 40 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M40 l=0.5u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l200 lab=ndac}
C {lab_pin.sym} -20 2400 0 0 {name=l201 lab=ncmp}
C {lab_pin.sym} 20 2430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l203 lab=vss}
T {switches the supply sense off when disabled} 440 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l210 lab=nsr}
C {lab_pin.sym} 380 2400 0 0 {name=l211 lab=enb}
C {lab_pin.sym} 420 2370 0 1 {name=l212 lab=vdd}
C {lab_pin.sym} 420 2400 0 1 {name=l213 lab=vdd}
T {62 kohm from vdd, about 12 uA that rises with the supply} 840 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=R5 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l220 lab=nsr}
C {lab_pin.sym} 800 2430 0 0 {name=l221 lab=nsup}
T {supply sense diode} 1240 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l230 lab=nsup}
C {lab_pin.sym} 1180 2400 0 0 {name=l231 lab=nsup}
C {lab_pin.sym} 1220 2430 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l233 lab=vss}
T {1:1 sink, cancels the DAC mirror's rise with the supply} 1640 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M43 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l240 lab=ndac}
C {lab_pin.sym} 1580 2400 0 0 {name=l241 lab=nsup}
C {lab_pin.sym} 1620 2430 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l243 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {opin.sym} -400 30 0 0 {name=p2 lab=nbal}
C {opin.sym} -400 60 0 0 {name=p3 lab=npd}
C {opin.sym} -400 90 0 0 {name=p4 lab=nsum}
C {opin.sym} -400 120 0 0 {name=p5 lab=ncmp}
C {opin.sym} -400 150 0 0 {name=p6 lab=ndac}
C {opin.sym} -400 180 0 0 {name=p7 lab=pvco}
C {opin.sym} -400 210 0 0 {name=p8 lab=vrf}
C {opin.sym} -400 240 0 0 {name=p9 lab=vlo}
C {iopin.sym} -400 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 300 0 0 {name=p11 lab=vss}
