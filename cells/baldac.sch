v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Balance DAC} -400 -200 0 0 0.3 0.3 {}
T {Code 0 dumps every cell to vdd, so neither bal node gets current} -400 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one bias unit, 20 uA reference} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pr}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ndac}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reference mirror input} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=pr}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pr}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 into the cell diode} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=nr}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=pr}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=12u w=2u ng=1 m=31 model=sg13_lv_nmos spiceprefix=X}
T {31 cells, LSB = 20 uA / 31 for a 1.3 mV step} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=nr}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=nr}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M10 l=12u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0, own instance, 12 um long and 2 um wide for matching} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=d0}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l21 lab=sum}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=bal0}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=c0}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=bal0_b}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=c0}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M11 l=12u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1, own instance, 12 um long and 2 um wide for matching} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=d1}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=nr}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l33 lab=sum}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=bal1}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=c1}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=bal1_b}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=c1}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M12 l=12u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2, own instance, 12 um long and 2 um wide for matching} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l41 lab=d2}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=nr}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l45 lab=sum}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=bal2}
C {lab_pin.sym} 1220 630 0 1 {name=l47 lab=c2}
C {lab_pin.sym} 1220 600 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=bal2_b}
C {lab_pin.sym} 20 930 0 1 {name=l51 lab=c2}
C {lab_pin.sym} 20 900 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M13 l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3, own instance, 12 um long and 2 um wide for matching} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l53 lab=d3}
C {lab_pin.sym} 380 900 0 0 {name=l54 lab=nr}
C {lab_pin.sym} 420 930 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 1 {name=l57 lab=sum}
C {lab_pin.sym} 780 900 0 0 {name=l58 lab=bal3}
C {lab_pin.sym} 820 930 0 1 {name=l59 lab=c3}
C {lab_pin.sym} 820 900 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 1240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1180 900 0 0 {name=l62 lab=bal3_b}
C {lab_pin.sym} 1220 930 0 1 {name=l63 lab=c3}
C {lab_pin.sym} 1220 900 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M14 l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, first half, own instance so its width error is drawn apart} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l65 lab=d4}
C {lab_pin.sym} -20 1200 0 0 {name=l66 lab=nr}
C {lab_pin.sym} 20 1230 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M24 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l69 lab=sum}
C {lab_pin.sym} 380 1200 0 0 {name=l70 lab=bal4}
C {lab_pin.sym} 420 1230 0 1 {name=l71 lab=c4}
C {lab_pin.sym} 420 1200 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M34 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 1200 0 0 {name=l74 lab=bal4_b}
C {lab_pin.sym} 820 1230 0 1 {name=l75 lab=c4}
C {lab_pin.sym} 820 1200 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M15 l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, quarter 1, own instance so its width error is drawn apart} 1240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l77 lab=d5}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 lab=nr}
C {lab_pin.sym} 1220 1230 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M25 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer, width with the bit so the cell stays saturated} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l81 lab=sum}
C {lab_pin.sym} -20 1500 0 0 {name=l82 lab=bal5}
C {lab_pin.sym} 20 1530 0 1 {name=l83 lab=c5}
C {lab_pin.sym} 20 1500 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M35 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd, matches the steer switch} 440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l86 lab=bal5_b}
C {lab_pin.sym} 420 1530 0 1 {name=l87 lab=c5}
C {lab_pin.sym} 420 1500 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 840 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1530 0 1 {name=l89 lab=bal0_b}
C {lab_pin.sym} 780 1500 0 0 {name=l90 lab=bal0}
C {lab_pin.sym} 820 1470 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 1500 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 1240 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l93 lab=bal0_b}
C {lab_pin.sym} 1180 1500 0 0 {name=l94 lab=bal0}
C {lab_pin.sym} 1220 1530 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 40 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1830 0 1 {name=l97 lab=bal1_b}
C {lab_pin.sym} -20 1800 0 0 {name=l98 lab=bal1}
C {lab_pin.sym} 20 1770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1770 0 1 {name=l101 lab=bal1_b}
C {lab_pin.sym} 380 1800 0 0 {name=l102 lab=bal1}
C {lab_pin.sym} 420 1830 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1830 0 1 {name=l105 lab=bal2_b}
C {lab_pin.sym} 780 1800 0 0 {name=l106 lab=bal2}
C {lab_pin.sym} 820 1770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 1240 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l109 lab=bal2_b}
C {lab_pin.sym} 1180 1800 0 0 {name=l110 lab=bal2}
C {lab_pin.sym} 1220 1830 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 40 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2130 0 1 {name=l113 lab=bal3_b}
C {lab_pin.sym} -20 2100 0 0 {name=l114 lab=bal3}
C {lab_pin.sym} 20 2070 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 440 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 1 {name=l117 lab=bal3_b}
C {lab_pin.sym} 380 2100 0 0 {name=l118 lab=bal3}
C {lab_pin.sym} 420 2130 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 2100 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 840 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2130 0 1 {name=l121 lab=bal4_b}
C {lab_pin.sym} 780 2100 0 0 {name=l122 lab=bal4}
C {lab_pin.sym} 820 2070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 820 2100 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 1240 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l125 lab=bal4_b}
C {lab_pin.sym} 1180 2100 0 0 {name=l126 lab=bal4}
C {lab_pin.sym} 1220 2130 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M45 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 40 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2430 0 1 {name=l129 lab=bal5_b}
C {lab_pin.sym} -20 2400 0 0 {name=l130 lab=bal5}
C {lab_pin.sym} 20 2370 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 440 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l133 lab=bal5_b}
C {lab_pin.sym} 380 2400 0 0 {name=l134 lab=bal5}
C {lab_pin.sym} 420 2430 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 420 2400 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter, minimum} 840 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2430 0 1 {name=l137 lab=bal6_b}
C {lab_pin.sym} 780 2400 0 0 {name=l138 lab=bal6}
C {lab_pin.sym} 820 2370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 820 2400 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M56 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter, minimum} 1240 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l141 lab=bal6_b}
C {lab_pin.sym} 1180 2400 0 0 {name=l142 lab=bal6}
C {lab_pin.sym} 1220 2430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2700 0 0 {name=M60 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sign 0 raises U} 40 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2670 0 1 {name=l145 lab=outu}
C {lab_pin.sym} -20 2700 0 0 {name=l146 lab=bal6_b}
C {lab_pin.sym} 20 2730 0 1 {name=l147 lab=sum}
C {lab_pin.sym} 20 2700 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=M61 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sign 1 raises L} 440 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2670 0 1 {name=l149 lab=outl}
C {lab_pin.sym} 380 2700 0 0 {name=l150 lab=bal6}
C {lab_pin.sym} 420 2730 0 1 {name=l151 lab=sum}
C {lab_pin.sym} 420 2700 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3000 0 0 {name=M70 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bit 0 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 1640 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2970 0 1 {name=l201 lab=c0}
C {lab_pin.sym} 1580 3000 0 0 {name=l202 lab=cas}
C {lab_pin.sym} 1620 3030 0 1 {name=l203 lab=d0}
C {lab_pin.sym} 1620 3000 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3000 0 0 {name=M71 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {bit 1 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 2040 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2970 0 1 {name=l205 lab=c1}
C {lab_pin.sym} 1980 3000 0 0 {name=l206 lab=cas}
C {lab_pin.sym} 2020 3030 0 1 {name=l207 lab=d1}
C {lab_pin.sym} 2020 3000 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3000 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {bit 2 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 2440 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 2970 0 1 {name=l209 lab=c2}
C {lab_pin.sym} 2380 3000 0 0 {name=l210 lab=cas}
C {lab_pin.sym} 2420 3030 0 1 {name=l211 lab=d2}
C {lab_pin.sym} 2420 3000 0 1 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3000 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 3 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 2840 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 2970 0 1 {name=l213 lab=c3}
C {lab_pin.sym} 2780 3000 0 0 {name=l214 lab=cas}
C {lab_pin.sym} 2820 3030 0 1 {name=l215 lab=d3}
C {lab_pin.sym} 2820 3000 0 1 {name=l216 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3300 0 0 {name=M74 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
T {bit 4 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 1640 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 3270 0 1 {name=l217 lab=c4}
C {lab_pin.sym} 1580 3300 0 0 {name=l218 lab=cas}
C {lab_pin.sym} 1620 3330 0 1 {name=l219 lab=d4}
C {lab_pin.sym} 1620 3300 0 1 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3300 0 0 {name=M75 l=0.13u w=0.5u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
T {bit 5 cascode, one 0.5 um unit per cell so every cell sees the same drain voltage} 2040 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 3270 0 1 {name=l221 lab=c5}
C {lab_pin.sym} 1980 3300 0 0 {name=l222 lab=cas}
C {lab_pin.sym} 2020 3330 0 1 {name=l223 lab=d5}
C {lab_pin.sym} 2020 3300 0 1 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=M80 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:1 reference copy into the cascode bias} 840 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3630 0 1 {name=l225 lab=cas}
C {lab_pin.sym} 780 3600 0 0 {name=l226 lab=pr}
C {lab_pin.sym} 820 3570 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 820 3600 0 1 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=M81 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode bias diode, about 0.8 V at 20 uA} 1240 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3570 0 1 {name=l229 lab=cas}
C {lab_pin.sym} 1180 3600 0 0 {name=l230 lab=cas}
C {lab_pin.sym} 1220 3630 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 1220 3600 0 1 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M14b l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 4, second half, own instance so its width error is drawn apart} 2040 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 1 {name=l401 lab=d4}
C {lab_pin.sym} 1980 1200 0 0 {name=l402 lab=nr}
C {lab_pin.sym} 2020 1230 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 1500 0 0 {name=M15b l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, quarter 2, own instance so its width error is drawn apart} 3240 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3220 1470 0 1 {name=l405 lab=d5}
C {lab_pin.sym} 3180 1500 0 0 {name=l406 lab=nr}
C {lab_pin.sym} 3220 1530 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 3220 1500 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1500 0 0 {name=M15c l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, quarter 3, own instance so its width error is drawn apart} 3640 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 1470 0 1 {name=l409 lab=d5}
C {lab_pin.sym} 3580 1500 0 0 {name=l410 lab=nr}
C {lab_pin.sym} 3620 1530 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 3620 1500 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 1500 0 0 {name=M15d l=12u w=2u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
T {bit 5, quarter 4, own instance so its width error is drawn apart} 4040 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 4020 1470 0 1 {name=l413 lab=d5}
C {lab_pin.sym} 3980 1500 0 0 {name=l414 lab=nr}
C {lab_pin.sym} 4020 1530 0 1 {name=l415 lab=vss}
C {lab_pin.sym} 4020 1500 0 1 {name=l416 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 3600 0 0 {name=C1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
T {0.94 pF, holds the cascode gates still when the switches toggle} 1640 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 3570 0 1 {name=l500 lab=cas}
C {lab_pin.sym} 1600 3630 0 1 {name=l501 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p153 lab=bal0}
C {ipin.sym} -400 40 0 0 {name=p154 lab=bal1}
C {ipin.sym} -400 80 0 0 {name=p155 lab=bal2}
C {ipin.sym} -400 120 0 0 {name=p156 lab=bal3}
C {ipin.sym} -400 160 0 0 {name=p157 lab=bal4}
C {ipin.sym} -400 200 0 0 {name=p158 lab=bal5}
C {ipin.sym} -400 240 0 0 {name=p159 lab=bal6}
C {iopin.sym} -400 280 0 0 {name=p160 lab=outu}
C {iopin.sym} -400 320 0 0 {name=p161 lab=outl}
C {ipin.sym} -400 360 0 0 {name=p162 lab=ndac}
C {iopin.sym} -400 400 0 0 {name=p163 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p164 lab=vss}
