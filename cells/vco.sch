v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -600 30 0 0 {name=p2 lab=tn}
C {iopin.sym} -600 60 0 0 {name=p3 lab=ct}
C {ipin.sym} -600 90 0 0 {name=p4 lab=tune}
C {ipin.sym} -600 120 0 0 {name=p5 lab=band0}
C {ipin.sym} -600 150 0 0 {name=p6 lab=band1}
C {ipin.sym} -600 180 0 0 {name=p7 lab=band2}
C {ipin.sym} -600 210 0 0 {name=p8 lab=band3}
C {ipin.sym} -600 240 0 0 {name=p9 lab=band4}
C {ipin.sym} -600 270 0 0 {name=p10 lab=pvco}
C {iopin.sym} -600 300 0 0 {name=p11 lab=vdd}
C {iopin.sym} -600 330 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 w=4u l=0.5u ng=1 m=66 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pvco}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ct}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tail, 66 units of the vgs/R line: 0.29 to 0.37 V a side at band 16, and fewer lose band_low at ss_cold; half length keeps pvco's load light for the start} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 w=28u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=tn}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {pair, wide so it switches fully at ss and 85 C} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 w=28u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=tn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=tp}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {pair, matches M2} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=tp}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=gp}
T {coupling, about twice the varactor} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C2 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=tn}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=gn}
T {coupling, about twice the varactor} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M4 w=200u l=0.5u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l17 lab=tune}
C {lab_pin.sym} 580 300 0 0 {name=l18 lab=gp}
C {lab_pin.sym} 620 330 0 0 {name=l19 lab=tune}
C {lab_pin.sym} 620 300 0 0 {name=l20 lab=vss}
T {varactor, Ko near 1 GHz/V so the window spans 150 MHz at ss} 640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M5 w=200u l=0.5u ng=100 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l21 lab=tune}
C {lab_pin.sym} 880 300 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 920 330 0 0 {name=l23 lab=tune}
C {lab_pin.sym} 920 300 0 0 {name=l24 lab=vss}
T {varactor, Ko near 1 GHz/V so the window spans 150 MHz at ss} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R1 model=rppd w=1u l=6u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l25 lab=gp}
C {lab_pin.sym} 0 630 0 0 {name=l26 lab=gbias}
T {gate feed, 1.6 kohm: the gates' mean settles in a few ns} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R2 model=rppd w=1u l=6u m=1 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l27 lab=gn}
C {lab_pin.sym} 300 630 0 0 {name=l28 lab=gbias}
T {gate feed, 1.6 kohm: the gates' mean settles in a few ns} 340 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C3 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l33 lab=tp}
C {lab_pin.sym} 0 930 0 0 {name=l34 lab=vss}
T {fixed, 300 fF: tt trims to band 16, ss_cold to 12 and ff_hot to 20, so every locked corner stays at least four codes inside the bank} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C4 model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l35 lab=tn}
C {lab_pin.sym} 300 930 0 0 {name=l36 lab=vss}
T {fixed, 300 fF: tt trims to band 16, ss_cold to 12 and ff_hot to 20, so every locked corner stays at least four codes inside the bank} 340 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l37 lab=tp}
C {lab_pin.sym} 600 930 0 0 {name=l38 lab=vss}
T {tank wire estimate} 640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=C6 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l39 lab=tn}
C {lab_pin.sym} 900 930 0 0 {name=l40 lab=vss}
T {tank wire estimate} 940 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C10 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l41 lab=tp}
C {lab_pin.sym} 0 1230 0 0 {name=l42 lab=xp0}
T {bit 0, 1 x 18 fF} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C11 model=cap_cmim w=3.5u l=3.5u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l43 lab=tn}
C {lab_pin.sym} 300 1230 0 0 {name=l44 lab=xn0}
T {bit 0, 1 x 18 fF} 340 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M10 w=3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l45 lab=xp0}
C {lab_pin.sym} 580 1200 0 0 {name=l46 lab=band0}
C {lab_pin.sym} 620 1230 0 0 {name=l47 lab=xn0}
C {lab_pin.sym} 620 1200 0 0 {name=l48 lab=vss}
T {switch, branch Q near 30} 640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M11 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 0 {name=l49 lab=xp0}
C {lab_pin.sym} 880 1200 0 0 {name=l50 lab=band0}
C {lab_pin.sym} 920 1230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 920 1200 0 0 {name=l52 lab=vss}
T {DC path only} 940 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M12 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l53 lab=xn0}
C {lab_pin.sym} 1180 1200 0 0 {name=l54 lab=band0}
C {lab_pin.sym} 1220 1230 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 1200 0 0 {name=l56 lab=vss}
T {DC path only} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C12 model=cap_cmim w=4.95u l=4.95u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l57 lab=tp}
C {lab_pin.sym} 0 1530 0 0 {name=l58 lab=xp1}
T {bit 1, 2 x 18 fF} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1500 0 0 {name=C13 model=cap_cmim w=4.95u l=4.95u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1470 0 0 {name=l59 lab=tn}
C {lab_pin.sym} 300 1530 0 0 {name=l60 lab=xn1}
T {bit 1, 2 x 18 fF} 340 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=M13 w=6u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l61 lab=xp1}
C {lab_pin.sym} 580 1500 0 0 {name=l62 lab=band1}
C {lab_pin.sym} 620 1530 0 0 {name=l63 lab=xn1}
C {lab_pin.sym} 620 1500 0 0 {name=l64 lab=vss}
T {switch, branch Q near 30} 640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l65 lab=xp1}
C {lab_pin.sym} 880 1500 0 0 {name=l66 lab=band1}
C {lab_pin.sym} 920 1530 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 920 1500 0 0 {name=l68 lab=vss}
T {DC path only} 940 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M15 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 0 {name=l69 lab=xn1}
C {lab_pin.sym} 1180 1500 0 0 {name=l70 lab=band1}
C {lab_pin.sym} 1220 1530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 1500 0 0 {name=l72 lab=vss}
T {DC path only} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=C14 model=cap_cmim w=7.0u l=7.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l73 lab=tp}
C {lab_pin.sym} 0 1830 0 0 {name=l74 lab=xp2}
T {bit 2, 4 x 18 fF} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1800 0 0 {name=C15 model=cap_cmim w=7.0u l=7.0u m=1 spiceprefix=X}
C {lab_pin.sym} 300 1770 0 0 {name=l75 lab=tn}
C {lab_pin.sym} 300 1830 0 0 {name=l76 lab=xn2}
T {bit 2, 4 x 18 fF} 340 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=M16 w=12u l=0.13u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l77 lab=xp2}
C {lab_pin.sym} 580 1800 0 0 {name=l78 lab=band2}
C {lab_pin.sym} 620 1830 0 0 {name=l79 lab=xn2}
C {lab_pin.sym} 620 1800 0 0 {name=l80 lab=vss}
T {switch, branch Q near 30} 640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1800 0 0 {name=M17 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1770 0 0 {name=l81 lab=xp2}
C {lab_pin.sym} 880 1800 0 0 {name=l82 lab=band2}
C {lab_pin.sym} 920 1830 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 1800 0 0 {name=l84 lab=vss}
T {DC path only} 940 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M18 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l85 lab=xn2}
C {lab_pin.sym} 1180 1800 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 1220 1830 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1220 1800 0 0 {name=l88 lab=vss}
T {DC path only} 1240 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2100 0 0 {name=C16 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l89 lab=tp}
C {lab_pin.sym} 0 2130 0 0 {name=l90 lab=xp3}
T {bit 3, 8 x 18 fF} 40 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2100 0 0 {name=C17 model=cap_cmim w=9.9u l=9.9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2070 0 0 {name=l91 lab=tn}
C {lab_pin.sym} 300 2130 0 0 {name=l92 lab=xn3}
T {bit 3, 8 x 18 fF} 340 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=M19 w=24u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2070 0 0 {name=l93 lab=xp3}
C {lab_pin.sym} 580 2100 0 0 {name=l94 lab=band3}
C {lab_pin.sym} 620 2130 0 0 {name=l95 lab=xn3}
C {lab_pin.sym} 620 2100 0 0 {name=l96 lab=vss}
T {switch, branch Q near 30} 640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l97 lab=xp3}
C {lab_pin.sym} 880 2100 0 0 {name=l98 lab=band3}
C {lab_pin.sym} 920 2130 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 920 2100 0 0 {name=l100 lab=vss}
T {DC path only} 940 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=M21 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 0 {name=l101 lab=xn3}
C {lab_pin.sym} 1180 2100 0 0 {name=l102 lab=band3}
C {lab_pin.sym} 1220 2130 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1220 2100 0 0 {name=l104 lab=vss}
T {DC path only} 1240 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C18 model=cap_cmim w=14.0u l=14.0u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l105 lab=tp}
C {lab_pin.sym} 0 2430 0 0 {name=l106 lab=xp4}
T {bit 4, 16 x 18 fF} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 2400 0 0 {name=C19 model=cap_cmim w=14.0u l=14.0u m=1 spiceprefix=X}
C {lab_pin.sym} 300 2370 0 0 {name=l107 lab=tn}
C {lab_pin.sym} 300 2430 0 0 {name=l108 lab=xn4}
T {bit 4, 16 x 18 fF} 340 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=M22 w=48u l=0.13u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 0 {name=l109 lab=xp4}
C {lab_pin.sym} 580 2400 0 0 {name=l110 lab=band4}
C {lab_pin.sym} 620 2430 0 0 {name=l111 lab=xn4}
C {lab_pin.sym} 620 2400 0 0 {name=l112 lab=vss}
T {switch, branch Q near 30} 640 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2400 0 0 {name=M23 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2370 0 0 {name=l113 lab=xp4}
C {lab_pin.sym} 880 2400 0 0 {name=l114 lab=band4}
C {lab_pin.sym} 920 2430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 920 2400 0 0 {name=l116 lab=vss}
T {DC path only} 940 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=M24 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l117 lab=xn4}
C {lab_pin.sym} 1180 2400 0 0 {name=l118 lab=band4}
C {lab_pin.sym} 1220 2430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1220 2400 0 0 {name=l120 lab=vss}
T {DC path only} 1240 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M25 w=4u l=0.5u ng=1 m=10 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l344 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l345 lab=pvco}
C {lab_pin.sym} 1220 630 0 0 {name=l346 lab=gbias}
C {lab_pin.sym} 1220 600 0 0 {name=l347 lab=vdd}
T {200 uA copy of the vgs/R line into M26, so gbias holds when the gates' mean steps} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M26 w=4u l=1.5u ng=1 m=10 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l368 lab=gbias}
C {lab_pin.sym} 1480 600 0 0 {name=l369 lab=gbias}
C {lab_pin.sym} 1520 630 0 0 {name=l370 lab=gs}
C {lab_pin.sym} 1520 600 0 0 {name=l371 lab=vss}
T {varactor gate bias: one vgs tracks the varactor's vth, 10 units for 200 uA} 1540 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 600 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 570 0 0 {name=l392 lab=gbias}
C {lab_pin.sym} 1800 630 0 0 {name=l393 lab=vss}
T {holds gbias against the 2f ripple} 1840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 600 0 0 {name=R5 model=rsil w=0.5u l=196u m=10 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l300 lab=gs}
C {lab_pin.sym} 2100 630 0 0 {name=l301 lab=gr}
T {rsil like R7, 10 in parallel, so the two lift gbias by 110 mV and by 0.34 mV/K against the window's drift} 2140 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2400 600 0 0 {name=R7 model=rsil w=0.5u l=190u m=10 b=0 body=vss spiceprefix=X}
C {lab_pin.sym} 2400 570 0 0 {name=l302 lab=gr}
C {lab_pin.sym} 2400 630 0 0 {name=l303 lab=vss}
T {rsil, +3100 ppm/K raises gbias at 85 C with the window's tune} 2440 640 0 0 0.2 0.2 {}
