v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CG-CS active balun} -400 -200 0 0 0.4 0.4 {}
T {10 kOhm, keeps RF off the nbal line} 40 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=nbal}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nbf}
T {1 pF} 440 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=nbf}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=vss}
T {80 uA from four nbal units} 840 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l5 lab=pm}
C {lab_pin.sym} 780 0 0 0 {name=l6 lab=nbf}
C {lab_pin.sym} 820 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l8 lab=vss}
T {local PMOS diode, 40 uA a unit} 1240 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 lab=pm}
C {lab_pin.sym} 1180 0 0 0 {name=l10 lab=pm}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
T {40 uA into the CG replica} 1640 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l13 lab=gcg}
C {lab_pin.sym} 1580 0 0 0 {name=l14 lab=pm}
C {lab_pin.sym} 1620 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l16 lab=vdd}
T {CG replica, 20 uA/um} 2040 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=gcg}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=gcg}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=rep}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {6.8 kOhm, holds the CG source near 0.27 V above the sink} 40 210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=1u l=26u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l21 lab=rep}
C {lab_pin.sym} 0 330 0 0 {name=l22 lab=vss}
T {3 pF, AC ground of the CG gate} 440 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l23 lab=gcg}
C {lab_pin.sym} 400 330 0 0 {name=l24 lab=vss}
T {80 uA into the local sink diode} 840 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M5 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l25 lab=nloc}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=pm}
C {lab_pin.sym} 820 270 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vdd}
T {short-L sink diode, 40 uA/um} 1240 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M6 l=0.2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l29 lab=nloc}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=nloc}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
T {1 pF, holds the sink gates} 1640 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=C3 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l33 lab=nloc}
C {lab_pin.sym} 1600 330 0 0 {name=l34 lab=vss}
T {9.6 pF, 7 Ohm at 2.45 GHz} 2040 210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=C4 model=cap_cmim w=80u l=80u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l35 lab=rf_in}
C {lab_pin.sym} 2000 330 0 0 {name=l36 lab=src}
T {100 Ohm gate resistor makes the CG input partly inductive, against the pad capacitance} 40 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=2u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 0 {name=l37 lab=gcg}
C {lab_pin.sym} 0 630 0 0 {name=l38 lab=gcgr}
T {CG at 17 uA/um, gm + gmb near 20 mS for the match} 440 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M7 l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l39 lab=d1}
C {lab_pin.sym} 380 600 0 0 {name=l40 lab=gcgr}
C {lab_pin.sym} 420 630 0 1 {name=l41 lab=src}
C {lab_pin.sym} 420 600 0 1 {name=l42 lab=vss}
T {CG sink 1.7 mA, short L keeps the input capacitance low} 840 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M8 l=0.2u w=50u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l43 lab=src}
C {lab_pin.sym} 780 600 0 0 {name=l44 lab=nloc}
C {lab_pin.sym} 820 630 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l46 lab=vss}
T {200 Ohm CG load, the drop sets the follower level} 1240 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=6u l=4.35u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1200 630 0 0 {name=l48 lab=d1}
T {40 uA into the CS replica} 1640 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M9 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l49 lab=gcs}
C {lab_pin.sym} 1580 600 0 0 {name=l50 lab=pm}
C {lab_pin.sym} 1620 570 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 600 0 1 {name=l52 lab=vdd}
T {CS replica, 10 uA/um} 2040 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M10 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l53 lab=gcs}
C {lab_pin.sym} 1980 600 0 0 {name=l54 lab=gcs}
C {lab_pin.sym} 2020 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l56 lab=vss}
T {20 kOhm gate bias} 40 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R4 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l57 lab=gcs}
C {lab_pin.sym} 0 930 0 0 {name=l58 lab=gate}
T {1 pF, large against the CS gate} 440 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 900 0 0 {name=C5 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 400 870 0 0 {name=l59 lab=rf_in}
C {lab_pin.sym} 400 930 0 0 {name=l60 lab=gate}
T {CS at 0.5 mA, low density for gm/I} 840 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M11 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l61 lab=d2}
C {lab_pin.sym} 780 900 0 0 {name=l62 lab=gate}
C {lab_pin.sym} 820 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l64 lab=vss}
T {700 Ohm, CS gain equal to the CG side} 1240 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R5 w=6u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1200 930 0 0 {name=l66 lab=d2}
T {wide follower, low Vgs for headroom} 1640 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M12 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1580 900 0 0 {name=l68 lab=d1}
C {lab_pin.sym} 1620 930 0 1 {name=l69 lab=op}
C {lab_pin.sym} 1620 900 0 1 {name=l70 lab=vss}
T {push-pull sink, 0.55 mA, gate driven from d2} 2040 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M13 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l71 lab=op}
C {lab_pin.sym} 1980 900 0 0 {name=l72 lab=gsp}
C {lab_pin.sym} 2020 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l74 lab=vss}
T {wide follower, low Vgs for headroom} 40 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M14 l=0.13u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=d2}
C {lab_pin.sym} 20 1230 0 1 {name=l77 lab=on}
C {lab_pin.sym} 20 1200 0 1 {name=l78 lab=vss}
T {push-pull sink, 0.55 mA, gate driven from d1} 440 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M15 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l79 lab=on}
C {lab_pin.sym} 380 1200 0 0 {name=l80 lab=gsn}
C {lab_pin.sym} 420 1230 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l82 lab=vss}
T {weak pull-up, about 1 uA} 840 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l83 lab=idle}
C {lab_pin.sym} 780 1200 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 820 1170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l86 lab=vdd}
T {senses nbal} 1240 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M17 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l87 lab=idle}
C {lab_pin.sym} 1180 1200 0 0 {name=l88 lab=nbf}
C {lab_pin.sym} 1220 1230 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l90 lab=vss}
T {with nbal low, stops the mirror leakage into the sinks} 1640 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l91 lab=nloc}
C {lab_pin.sym} 1580 1200 0 0 {name=l92 lab=idle}
C {lab_pin.sym} 1620 1230 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1620 1200 0 1 {name=l94 lab=vss}
T {CG off with nbal low} 2040 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l95 lab=gcg}
C {lab_pin.sym} 1980 1200 0 0 {name=l96 lab=idle}
C {lab_pin.sym} 2020 1230 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l98 lab=vss}
T {CS off with nbal low} 40 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l99 lab=gcs}
C {lab_pin.sym} -20 1500 0 0 {name=l100 lab=idle}
C {lab_pin.sym} 20 1530 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l102 lab=vss}
T {0.5 pF, large against the sink gate} 440 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=C6 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l103 lab=d2}
C {lab_pin.sym} 400 1530 0 0 {name=l104 lab=gsp}
T {0.5 pF, large against the sink gate} 840 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=C7 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l105 lab=d1}
C {lab_pin.sym} 800 1530 0 0 {name=l106 lab=gsn}
T {20 kOhm, sink bias from nloc, 16 MHz corner} 1240 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=R7 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l107 lab=nloc}
C {lab_pin.sym} 1200 1530 0 0 {name=l108 lab=gsp}
T {20 kOhm, sink bias from nloc, 16 MHz corner} 1640 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1500 0 0 {name=R8 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l109 lab=nloc}
C {lab_pin.sym} 1600 1530 0 0 {name=l110 lab=gsn}
C {ipin.sym} -400 0 0 0 {name=p1 lab=rf_in}
C {opin.sym} -400 30 0 0 {name=p2 lab=op}
C {opin.sym} -400 60 0 0 {name=p3 lab=on}
C {ipin.sym} -400 90 0 0 {name=p4 lab=nbal}
C {iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 150 0 0 {name=p6 lab=vss}
