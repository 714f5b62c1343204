v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Offset summer} -400 -200 0 0 0.3 0.3 {}
T {out = Vdc + G (inp - inn), Vdc from the tail through the x10 mirror into R2} -400 -240 0 0 0.3 0.3 {}
T {Every mirror and tail unit is its own instance, so that its mismatch draw averages with the others} -400 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.3u w=72u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input, wide for gm, sets G with the x10 mirror} 40 -80 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 1 of 8} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=s1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=nsum}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M32 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 2 of 8} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l15 lab=s1}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=nsum}
C {lab_pin.sym} 20 330 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 3 of 8} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=nsum}
C {lab_pin.sym} 420 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M34 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 4 of 8} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 1 {name=l23 lab=s1}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=nsum}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M35 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 5 of 8} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l27 lab=s1}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=nsum}
C {lab_pin.sym} 1220 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M36 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 6 of 8} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l31 lab=s1}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=nsum}
C {lab_pin.sym} 20 630 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 7 of 8} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l35 lab=s1}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=nsum}
C {lab_pin.sym} 420 630 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M38 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 8 of 8} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 780 600 0 0 {name=l40 lab=nsum}
C {lab_pin.sym} 820 630 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M41 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 1 of 8} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l43 lab=s2}
C {lab_pin.sym} 1180 600 0 0 {name=l44 lab=nsum}
C {lab_pin.sym} 1220 630 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M42 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 2 of 8} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l47 lab=s2}
C {lab_pin.sym} -20 900 0 0 {name=l48 lab=nsum}
C {lab_pin.sym} 20 930 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M43 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 3 of 8} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 380 900 0 0 {name=l52 lab=nsum}
C {lab_pin.sym} 420 930 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M44 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 4 of 8} 840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 1 {name=l55 lab=s2}
C {lab_pin.sym} 780 900 0 0 {name=l56 lab=nsum}
C {lab_pin.sym} 820 930 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M45 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 5 of 8} 1240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l59 lab=s2}
C {lab_pin.sym} 1180 900 0 0 {name=l60 lab=nsum}
C {lab_pin.sym} 1220 930 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M46 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 6 of 8} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l63 lab=s2}
C {lab_pin.sym} -20 1200 0 0 {name=l64 lab=nsum}
C {lab_pin.sym} 20 1230 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M47 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 7 of 8} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 1 {name=l67 lab=s2}
C {lab_pin.sym} 380 1200 0 0 {name=l68 lab=nsum}
C {lab_pin.sym} 420 1230 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M48 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {half tail unit 8 of 8} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1170 0 1 {name=l71 lab=s2}
C {lab_pin.sym} 780 1200 0 0 {name=l72 lab=nsum}
C {lab_pin.sym} 820 1230 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M51 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input unit 1 of 4, bal sums the DAC current here} 1240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l76 lab=bal}
C {lab_pin.sym} 1220 1230 0 1 {name=l77 lab=bal}
C {lab_pin.sym} 1220 1200 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M52 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input unit 2 of 4, bal sums the DAC current here} 40 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l80 lab=bal}
C {lab_pin.sym} 20 1530 0 1 {name=l81 lab=bal}
C {lab_pin.sym} 20 1500 0 1 {name=l82 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=M53 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input unit 3 of 4, bal sums the DAC current here} 440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1470 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 380 1500 0 0 {name=l84 lab=bal}
C {lab_pin.sym} 420 1530 0 1 {name=l85 lab=bal}
C {lab_pin.sym} 420 1500 0 1 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=M54 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror input unit 4 of 4, bal sums the DAC current here} 840 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1470 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 780 1500 0 0 {name=l88 lab=bal}
C {lab_pin.sym} 820 1530 0 1 {name=l89 lab=bal}
C {lab_pin.sym} 820 1500 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M6 l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy load, equal drain voltage on M2} 1240 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 1500 0 0 {name=l92 lab=dn}
C {lab_pin.sym} 1220 1530 0 1 {name=l93 lab=dn}
C {lab_pin.sym} 1220 1500 0 1 {name=l94 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M701 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 1 of 40, short for the bal pole} 40 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l96 lab=bal}
C {lab_pin.sym} 20 1830 0 1 {name=l97 lab=out}
C {lab_pin.sym} 20 1800 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=M702 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 2 of 40, short for the bal pole} 440 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1770 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l100 lab=bal}
C {lab_pin.sym} 420 1830 0 1 {name=l101 lab=out}
C {lab_pin.sym} 420 1800 0 1 {name=l102 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=M703 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 3 of 40, short for the bal pole} 840 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1770 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 780 1800 0 0 {name=l104 lab=bal}
C {lab_pin.sym} 820 1830 0 1 {name=l105 lab=out}
C {lab_pin.sym} 820 1800 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=M704 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 4 of 40, short for the bal pole} 1240 1720 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1180 1800 0 0 {name=l108 lab=bal}
C {lab_pin.sym} 1220 1830 0 1 {name=l109 lab=out}
C {lab_pin.sym} 1220 1800 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M705 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 5 of 40, short for the bal pole} 40 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} -20 2100 0 0 {name=l112 lab=bal}
C {lab_pin.sym} 20 2130 0 1 {name=l113 lab=out}
C {lab_pin.sym} 20 2100 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=M706 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 6 of 40, short for the bal pole} 440 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2070 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 380 2100 0 0 {name=l116 lab=bal}
C {lab_pin.sym} 420 2130 0 1 {name=l117 lab=out}
C {lab_pin.sym} 420 2100 0 1 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M707 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 7 of 40, short for the bal pole} 840 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2070 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 780 2100 0 0 {name=l120 lab=bal}
C {lab_pin.sym} 820 2130 0 1 {name=l121 lab=out}
C {lab_pin.sym} 820 2100 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=M708 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 8 of 40, short for the bal pole} 1240 2020 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1180 2100 0 0 {name=l124 lab=bal}
C {lab_pin.sym} 1220 2130 0 1 {name=l125 lab=out}
C {lab_pin.sym} 1220 2100 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M709 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 9 of 40, short for the bal pole} 40 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l128 lab=bal}
C {lab_pin.sym} 20 2430 0 1 {name=l129 lab=out}
C {lab_pin.sym} 20 2400 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M710 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 10 of 40, short for the bal pole} 440 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2370 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 380 2400 0 0 {name=l132 lab=bal}
C {lab_pin.sym} 420 2430 0 1 {name=l133 lab=out}
C {lab_pin.sym} 420 2400 0 1 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=M711 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 11 of 40, short for the bal pole} 840 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 780 2400 0 0 {name=l136 lab=bal}
C {lab_pin.sym} 820 2430 0 1 {name=l137 lab=out}
C {lab_pin.sym} 820 2400 0 1 {name=l138 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M712 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 12 of 40, short for the bal pole} 1240 2320 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1180 2400 0 0 {name=l140 lab=bal}
C {lab_pin.sym} 1220 2430 0 1 {name=l141 lab=out}
C {lab_pin.sym} 1220 2400 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=M713 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 13 of 40, short for the bal pole} 40 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2670 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=l144 lab=bal}
C {lab_pin.sym} 20 2730 0 1 {name=l145 lab=out}
C {lab_pin.sym} 20 2700 0 1 {name=l146 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2700 0 0 {name=M714 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 14 of 40, short for the bal pole} 440 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2670 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 380 2700 0 0 {name=l148 lab=bal}
C {lab_pin.sym} 420 2730 0 1 {name=l149 lab=out}
C {lab_pin.sym} 420 2700 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2700 0 0 {name=M715 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 15 of 40, short for the bal pole} 840 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2670 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 780 2700 0 0 {name=l152 lab=bal}
C {lab_pin.sym} 820 2730 0 1 {name=l153 lab=out}
C {lab_pin.sym} 820 2700 0 1 {name=l154 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2700 0 0 {name=M716 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 16 of 40, short for the bal pole} 1240 2620 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2670 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 1180 2700 0 0 {name=l156 lab=bal}
C {lab_pin.sym} 1220 2730 0 1 {name=l157 lab=out}
C {lab_pin.sym} 1220 2700 0 1 {name=l158 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=M717 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 17 of 40, short for the bal pole} 40 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2970 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} -20 3000 0 0 {name=l160 lab=bal}
C {lab_pin.sym} 20 3030 0 1 {name=l161 lab=out}
C {lab_pin.sym} 20 3000 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3000 0 0 {name=M718 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 18 of 40, short for the bal pole} 440 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 2970 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 380 3000 0 0 {name=l164 lab=bal}
C {lab_pin.sym} 420 3030 0 1 {name=l165 lab=out}
C {lab_pin.sym} 420 3000 0 1 {name=l166 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3000 0 0 {name=M719 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 19 of 40, short for the bal pole} 840 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2970 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 780 3000 0 0 {name=l168 lab=bal}
C {lab_pin.sym} 820 3030 0 1 {name=l169 lab=out}
C {lab_pin.sym} 820 3000 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3000 0 0 {name=M720 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 20 of 40, short for the bal pole} 1240 2920 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2970 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1180 3000 0 0 {name=l172 lab=bal}
C {lab_pin.sym} 1220 3030 0 1 {name=l173 lab=out}
C {lab_pin.sym} 1220 3000 0 1 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3300 0 0 {name=M721 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 21 of 40, short for the bal pole} 40 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3270 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l176 lab=bal}
C {lab_pin.sym} 20 3330 0 1 {name=l177 lab=out}
C {lab_pin.sym} 20 3300 0 1 {name=l178 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3300 0 0 {name=M722 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 22 of 40, short for the bal pole} 440 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3270 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 380 3300 0 0 {name=l180 lab=bal}
C {lab_pin.sym} 420 3330 0 1 {name=l181 lab=out}
C {lab_pin.sym} 420 3300 0 1 {name=l182 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3300 0 0 {name=M723 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 23 of 40, short for the bal pole} 840 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3270 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 780 3300 0 0 {name=l184 lab=bal}
C {lab_pin.sym} 820 3330 0 1 {name=l185 lab=out}
C {lab_pin.sym} 820 3300 0 1 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3300 0 0 {name=M724 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 24 of 40, short for the bal pole} 1240 3220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3270 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1180 3300 0 0 {name=l188 lab=bal}
C {lab_pin.sym} 1220 3330 0 1 {name=l189 lab=out}
C {lab_pin.sym} 1220 3300 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=M725 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 25 of 40, short for the bal pole} 40 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3570 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} -20 3600 0 0 {name=l192 lab=bal}
C {lab_pin.sym} 20 3630 0 1 {name=l193 lab=out}
C {lab_pin.sym} 20 3600 0 1 {name=l194 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=M726 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 26 of 40, short for the bal pole} 440 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3570 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 380 3600 0 0 {name=l196 lab=bal}
C {lab_pin.sym} 420 3630 0 1 {name=l197 lab=out}
C {lab_pin.sym} 420 3600 0 1 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3600 0 0 {name=M727 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 27 of 40, short for the bal pole} 840 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3570 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 780 3600 0 0 {name=l200 lab=bal}
C {lab_pin.sym} 820 3630 0 1 {name=l201 lab=out}
C {lab_pin.sym} 820 3600 0 1 {name=l202 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3600 0 0 {name=M728 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 28 of 40, short for the bal pole} 1240 3520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3570 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 1180 3600 0 0 {name=l204 lab=bal}
C {lab_pin.sym} 1220 3630 0 1 {name=l205 lab=out}
C {lab_pin.sym} 1220 3600 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=M729 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 29 of 40, short for the bal pole} 40 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3870 0 1 {name=l207 lab=vdd}
C {lab_pin.sym} -20 3900 0 0 {name=l208 lab=bal}
C {lab_pin.sym} 20 3930 0 1 {name=l209 lab=out}
C {lab_pin.sym} 20 3900 0 1 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=M730 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 30 of 40, short for the bal pole} 440 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 3870 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 380 3900 0 0 {name=l212 lab=bal}
C {lab_pin.sym} 420 3930 0 1 {name=l213 lab=out}
C {lab_pin.sym} 420 3900 0 1 {name=l214 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3900 0 0 {name=M731 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 31 of 40, short for the bal pole} 840 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 3870 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 780 3900 0 0 {name=l216 lab=bal}
C {lab_pin.sym} 820 3930 0 1 {name=l217 lab=out}
C {lab_pin.sym} 820 3900 0 1 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3900 0 0 {name=M732 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 32 of 40, short for the bal pole} 1240 3820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3870 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 1180 3900 0 0 {name=l220 lab=bal}
C {lab_pin.sym} 1220 3930 0 1 {name=l221 lab=out}
C {lab_pin.sym} 1220 3900 0 1 {name=l222 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=M733 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 33 of 40, short for the bal pole} 40 4120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4170 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} -20 4200 0 0 {name=l224 lab=bal}
C {lab_pin.sym} 20 4230 0 1 {name=l225 lab=out}
C {lab_pin.sym} 20 4200 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=M734 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 34 of 40, short for the bal pole} 440 4120 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4170 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 380 4200 0 0 {name=l228 lab=bal}
C {lab_pin.sym} 420 4230 0 1 {name=l229 lab=out}
C {lab_pin.sym} 420 4200 0 1 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4200 0 0 {name=M735 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 35 of 40, short for the bal pole} 840 4120 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4170 0 1 {name=l231 lab=vdd}
C {lab_pin.sym} 780 4200 0 0 {name=l232 lab=bal}
C {lab_pin.sym} 820 4230 0 1 {name=l233 lab=out}
C {lab_pin.sym} 820 4200 0 1 {name=l234 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4200 0 0 {name=M736 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 36 of 40, short for the bal pole} 1240 4120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4170 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 1180 4200 0 0 {name=l236 lab=bal}
C {lab_pin.sym} 1220 4230 0 1 {name=l237 lab=out}
C {lab_pin.sym} 1220 4200 0 1 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4500 0 0 {name=M737 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 37 of 40, short for the bal pole} 40 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4470 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} -20 4500 0 0 {name=l240 lab=bal}
C {lab_pin.sym} 20 4530 0 1 {name=l241 lab=out}
C {lab_pin.sym} 20 4500 0 1 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4500 0 0 {name=M738 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 38 of 40, short for the bal pole} 440 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4470 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 380 4500 0 0 {name=l244 lab=bal}
C {lab_pin.sym} 420 4530 0 1 {name=l245 lab=out}
C {lab_pin.sym} 420 4500 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4500 0 0 {name=M739 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 39 of 40, short for the bal pole} 840 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4470 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 780 4500 0 0 {name=l248 lab=bal}
C {lab_pin.sym} 820 4530 0 1 {name=l249 lab=out}
C {lab_pin.sym} 820 4500 0 1 {name=l250 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4500 0 0 {name=M740 l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {mirror output unit 40 of 40, short for the bal pole} 1240 4420 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 4470 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 1180 4500 0 0 {name=l252 lab=bal}
C {lab_pin.sym} 1220 4530 0 1 {name=l253 lab=out}
C {lab_pin.sym} 1220 4500 0 1 {name=l254 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 4800 0 0 {name=R2 w=4u l=3.77u model=rppd body=vss spiceprefix=X b=0 m=1}
T {ground-referenced load, sets the 300 ohm output} 40 4720 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 4770 0 1 {name=l255 lab=out}
C {lab_pin.sym} 0 4830 0 1 {name=l256 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p257 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p258 lab=inn}
C {iopin.sym} -400 80 0 0 {name=p259 lab=bal}
C {opin.sym} -400 120 0 0 {name=p260 lab=out}
C {ipin.sym} -400 160 0 0 {name=p261 lab=nsum}
C {iopin.sym} -400 200 0 0 {name=p262 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p263 lab=vss}
