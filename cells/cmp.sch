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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mnb w=2u l=0.5u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=pb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ncmp}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {5 units, 100 uA into the PMOS diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=Mpb w=8u l=0.5u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pb}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {PMOS diode, 20 uA a unit, short Vdsat} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mpt w=8u l=0.5u ng=1 m=20 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=s}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {tail 400 uA, wide for headroom at 1.08 V} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=Mp1 w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=a}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=u}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=s}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
T {input pair, wide for gm and low Vsg} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mp2 w=24u l=0.13u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=l}
C {lab_pin.sym} 1220 -30 0 0 {name=l19 lab=s}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vdd}
T {input pair, wide for gm and low Vsg} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mn1 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=a}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=a}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {load diode, sets the copies} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=Mn2 w=2u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=b}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {load diode, sets the copies} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=Mna w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=a}
C {lab_pin.sym} 320 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l32 lab=vss}
T {half copy of Ia} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mqa w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 0 {name=l33 lab=qa}
C {lab_pin.sym} 580 300 0 0 {name=l34 lab=qa}
C {lab_pin.sym} 620 270 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 620 300 0 0 {name=l36 lab=vdd}
T {PMOS diode for Ia} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=Mnb2 w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 880 300 0 0 {name=l38 lab=b}
C {lab_pin.sym} 920 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l40 lab=vss}
T {half copy of Ib} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=Mqb w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 1180 300 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1220 270 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l44 lab=vdd}
T {PMOS diode for Ib} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=Mdpa w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 0 {name=l45 lab=d}
C {lab_pin.sym} 1480 300 0 0 {name=l46 lab=qa}
C {lab_pin.sym} 1520 270 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
T {data, Ia against Ib} 1540 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mdnb w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=d}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=b}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=vss}
T {data, Ia against Ib} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=Mdp w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l53 lab=data}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=d}
C {lab_pin.sym} 320 570 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l56 lab=vdd}
T {data driver} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=Mdn w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 lab=data}
C {lab_pin.sym} 580 600 0 0 {name=l58 lab=d}
C {lab_pin.sym} 620 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l60 lab=vss}
T {data driver} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=Mlpa w=2u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l61 lab=yl}
C {lab_pin.sym} 880 600 0 0 {name=l62 lab=qa}
C {lab_pin.sym} 920 570 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 920 600 0 0 {name=l64 lab=vdd}
T {2 x Ia against Ib sets the dead zone} 940 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mlnb w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=yl}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=b}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=vss}
T {2 x Ia against Ib sets the dead zone} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=Mupb w=2u l=0.13u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l69 lab=yu}
C {lab_pin.sym} 1480 600 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 1520 570 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=vdd}
T {2 x Ib against Ia sets the dead zone} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=Muna w=1.0u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=yu}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=a}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=vss}
T {2 x Ib against Ia sets the dead zone} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=Mhcu w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 930 0 0 {name=l77 lab=hsu}
C {lab_pin.sym} 280 900 0 0 {name=l78 lab=pb}
C {lab_pin.sym} 320 870 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 320 900 0 0 {name=l80 lab=vdd}
T {hold charge current, one unit} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=Mhpu w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l81 lab=hu}
C {lab_pin.sym} 580 900 0 0 {name=l82 lab=yu}
C {lab_pin.sym} 620 870 0 0 {name=l83 lab=hsu}
C {lab_pin.sym} 620 900 0 0 {name=l84 lab=vdd}
T {hold start} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=Mhnu w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l85 lab=hu}
C {lab_pin.sym} 880 900 0 0 {name=l86 lab=yu}
C {lab_pin.sym} 920 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 920 900 0 0 {name=l88 lab=vss}
T {fast opening} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=Chcapu model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l89 lab=hu}
C {lab_pin.sym} 1200 930 0 0 {name=l90 lab=vss}
T {32 fF, about 1.5 ns hold} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=Mi1pu w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 0 {name=l91 lab=hbu}
C {lab_pin.sym} 1480 900 0 0 {name=l92 lab=hu}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1520 900 0 0 {name=l94 lab=vdd}
T {inverter} 1540 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=Mi1nu w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l95 lab=hbu}
C {lab_pin.sym} -20 1200 0 0 {name=l96 lab=hu}
C {lab_pin.sym} 20 1230 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 20 1200 0 0 {name=l98 lab=vss}
T {inverter} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=Mi2pu w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 0 {name=l99 lab=gu}
C {lab_pin.sym} 280 1200 0 0 {name=l100 lab=hbu}
C {lab_pin.sym} 320 1170 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 320 1200 0 0 {name=l102 lab=vdd}
T {inverter} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=Mi2nu w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l103 lab=gu}
C {lab_pin.sym} 580 1200 0 0 {name=l104 lab=hbu}
C {lab_pin.sym} 620 1230 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 620 1200 0 0 {name=l106 lab=vss}
T {inverter} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=Mhcl w=8u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1230 0 0 {name=l107 lab=hsl}
C {lab_pin.sym} 880 1200 0 0 {name=l108 lab=pb}
C {lab_pin.sym} 920 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 920 1200 0 0 {name=l110 lab=vdd}
T {hold charge current, one unit} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=Mhpl w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 0 {name=l111 lab=hl}
C {lab_pin.sym} 1180 1200 0 0 {name=l112 lab=yl}
C {lab_pin.sym} 1220 1170 0 0 {name=l113 lab=hsl}
C {lab_pin.sym} 1220 1200 0 0 {name=l114 lab=vdd}
T {hold start} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=Mhnl w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 0 {name=l115 lab=hl}
C {lab_pin.sym} 1480 1200 0 0 {name=l116 lab=yl}
C {lab_pin.sym} 1520 1230 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 1520 1200 0 0 {name=l118 lab=vss}
T {fast opening} 1540 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=Chcapl model=cap_cmim w=4.6u l=4.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l119 lab=hl}
C {lab_pin.sym} 0 1530 0 0 {name=l120 lab=vss}
T {32 fF, about 1.5 ns hold} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=Mi1pl w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 0 {name=l121 lab=hbl}
C {lab_pin.sym} 280 1500 0 0 {name=l122 lab=hl}
C {lab_pin.sym} 320 1470 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 320 1500 0 0 {name=l124 lab=vdd}
T {inverter} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=Mi1nl w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l125 lab=hbl}
C {lab_pin.sym} 580 1500 0 0 {name=l126 lab=hl}
C {lab_pin.sym} 620 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 620 1500 0 0 {name=l128 lab=vss}
T {inverter} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=Mi2pl w=4u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 0 {name=l129 lab=gl}
C {lab_pin.sym} 880 1500 0 0 {name=l130 lab=hbl}
C {lab_pin.sym} 920 1470 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 920 1500 0 0 {name=l132 lab=vdd}
T {inverter} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=Mi2nl w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l133 lab=gl}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=hbl}
C {lab_pin.sym} 1220 1530 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l136 lab=vss}
T {inverter} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=Msu w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l137 lab=u}
C {lab_pin.sym} 1480 1500 0 0 {name=l138 lab=gu}
C {lab_pin.sym} 1520 1530 0 0 {name=l139 lab=tune}
C {lab_pin.sym} 1520 1500 0 0 {name=l140 lab=vss}
T {loop switch, 250 ohm at ss} 1540 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Msl w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l141 lab=l}
C {lab_pin.sym} -20 1800 0 0 {name=l142 lab=gl}
C {lab_pin.sym} 20 1830 0 0 {name=l143 lab=tune}
C {lab_pin.sym} 20 1800 0 0 {name=l144 lab=vss}
T {loop switch, 250 ohm at ss} 40 1840 0 0 0.2 0.2 {}
