v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Gilbert phase detector} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {RF coupling, about 4x the RF-pair gate} 40 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=rfp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=grp}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {RF coupling, matches C1} 440 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 1 {name=l3 lab=rfn}
C {lab_pin.sym} 400 30 0 1 {name=l4 lab=grn}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k gate bias, corner 80 MHz} 840 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 1 {name=l5 lab=vrf}
C {lab_pin.sym} 800 30 0 1 {name=l6 lab=grp}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R2 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k gate bias, matches R1} 1240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l7 lab=vrf}
C {lab_pin.sym} 1200 30 0 1 {name=l8 lab=grn}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C3 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {LO coupling, about 4x two quad gates} 40 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l9 lab=lop}
C {lab_pin.sym} 0 330 0 1 {name=l10 lab=glp}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
T {LO coupling, matches C3} 440 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 270 0 1 {name=l11 lab=lon}
C {lab_pin.sym} 400 330 0 1 {name=l12 lab=gln}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k quad gate bias} 840 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 270 0 1 {name=l13 lab=vlo}
C {lab_pin.sym} 800 330 0 1 {name=l14 lab=glp}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=R4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 k quad gate bias} 1240 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l15 lab=vlo}
C {lab_pin.sym} 1200 330 0 1 {name=l16 lab=gln}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M1 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RF pair, L 0.3u for a lower Vth so the tail stays saturated} 40 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l17 lab=xa}
C {lab_pin.sym} -20 600 0 0 {name=l18 lab=grp}
C {lab_pin.sym} 20 630 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 20 600 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M2 l=0.3u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
T {RF pair, matches M1} 440 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 1 {name=l21 lab=xb}
C {lab_pin.sym} 380 600 0 0 {name=l22 lab=grn}
C {lab_pin.sym} 420 630 0 1 {name=l23 lab=sb}
C {lab_pin.sym} 420 600 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R5 w=2.7u l=0.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {degeneration keeps the RF port short of limiting; 74 ohm at the kit's 0.5 um minimum length} 840 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 570 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 800 630 0 1 {name=l26 lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=M3 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad, switches fully on 0.5 V peak LO} 1240 520 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l27 lab=ifn}
C {lab_pin.sym} 1180 600 0 0 {name=l28 lab=glp}
C {lab_pin.sym} 1220 630 0 1 {name=l29 lab=xa}
C {lab_pin.sym} 1220 600 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M4 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad, matches M3} 40 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l31 lab=ifp}
C {lab_pin.sym} -20 900 0 0 {name=l32 lab=gln}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=xa}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=M5 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad, matches M3} 440 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 870 0 1 {name=l35 lab=ifp}
C {lab_pin.sym} 380 900 0 0 {name=l36 lab=glp}
C {lab_pin.sym} 420 930 0 1 {name=l37 lab=xb}
C {lab_pin.sym} 420 900 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M6 l=0.2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {quad, matches M3} 840 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 870 0 1 {name=l39 lab=ifn}
C {lab_pin.sym} 780 900 0 0 {name=l40 lab=gln}
C {lab_pin.sym} 820 930 0 1 {name=l41 lab=xb}
C {lab_pin.sym} 820 900 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M7 l=0.5u w=2u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
T {half tail, 18 bias units, 0.36 mA} 1240 820 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l43 lab=sa}
C {lab_pin.sym} 1180 900 0 0 {name=l44 lab=npd}
C {lab_pin.sym} 1220 930 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M8 l=0.5u w=2u ng=1 m=18 model=sg13_lv_nmos spiceprefix=X}
T {half tail, matches M7} 40 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l47 lab=sb}
C {lab_pin.sym} -20 1200 0 0 {name=l48 lab=npd}
C {lab_pin.sym} 20 1230 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1200 0 0 {name=R6 w=2u l=15.73u model=rppd body=vss spiceprefix=X b=0 m=1}
T {half load; with R8 1.03 k, A near 0.55 V with ifp above 0.7 V at 1.08 V; 2 um by 15.7 um, since the load mismatch set most of U - L} 440 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 400 1230 0 1 {name=l52 lab=ifp}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=R7 w=2u l=15.73u model=rppd body=vss spiceprefix=X b=0 m=1}
T {half load, matches R6} 840 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 800 1230 0 1 {name=l54 lab=ifn}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=R8 w=2u l=15.73u model=rppd body=vss spiceprefix=X b=0 m=1}
T {half load beside R6, a separate instance so that the two halves draw apart in common centroid} 440 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1470 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 400 1530 0 1 {name=l69 lab=ifp}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=R9 w=2u l=15.73u model=rppd body=vss spiceprefix=X b=0 m=1}
T {half load, matches R8} 840 1420 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1470 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 800 1530 0 1 {name=l71 lab=ifn}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=C5 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
T {40 fF, IF pole near 2 GHz cuts the 4.9 GHz product} 1240 1120 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=l55 lab=ifp}
C {lab_pin.sym} 1200 1230 0 1 {name=l56 lab=ifn}
C {ipin.sym} -400 0 0 0 {name=p57 lab=rfp}
C {ipin.sym} -400 40 0 0 {name=p58 lab=rfn}
C {ipin.sym} -400 80 0 0 {name=p59 lab=lop}
C {ipin.sym} -400 120 0 0 {name=p60 lab=lon}
C {opin.sym} -400 160 0 0 {name=p61 lab=ifp}
C {opin.sym} -400 200 0 0 {name=p62 lab=ifn}
C {ipin.sym} -400 240 0 0 {name=p63 lab=vrf}
C {ipin.sym} -400 280 0 0 {name=p64 lab=vlo}
C {ipin.sym} -400 320 0 0 {name=p65 lab=npd}
C {iopin.sym} -400 360 0 0 {name=p66 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p67 lab=vss}
