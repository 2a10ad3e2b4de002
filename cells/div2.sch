v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div2: CML master-slave divide-by-2, clock pairs mirrored from ibias} -560 -520 0 0 0.4 0.4 {}
C {ipin.sym} -520 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -390 0 0 {name=p2 lab=inn}
C {opin.sym} -520 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -520 -330 0 0 {name=p4 lab=outn}
C {ipin.sym} -520 -300 0 0 {name=p5 lab=ibias}
C {iopin.sym} -520 -270 0 0 {name=p6 lab=vdd}
C {iopin.sym} -520 -240 0 0 {name=p7 lab=vss}
T {input coupling and clock bias} -560 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -500 -40 0 0 {name=C1 model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -70 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -500 -10 0 1 {name=l2 lab=clkp}
T {22 fF against 17 fF of gate gives 0.28 V clock peak and 10 fF on the tank} -350 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 160 0 0 {name=C2 model=cap_cmim w=3.8e-6 l=3.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 130 0 1 {name=l3 lab=inn}
C {lab_pin.sym} -500 190 0 1 {name=l4 lab=clkn}
C {sg13g2_pr/rppd.sym} -500 360 0 0 {name=R1 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 330 0 1 {name=l5 lab=clkp}
C {lab_pin.sym} -500 390 0 1 {name=l6 lab=ibias}
T {10 k, corner with C1 near 0.4 GHz} -350 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 560 0 0 {name=R2 w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 530 0 1 {name=l7 lab=clkn}
C {lab_pin.sym} -500 590 0 1 {name=l8 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 760 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 730 0 1 {name=l9 lab=ibias}
C {lab_pin.sym} -540 760 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} -500 790 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -500 760 0 1 {name=l12 lab=vss}
T {50 uA at 100 uA/um puts the clock gates at 0.83 V} -350 750 0 0 0.2 0.2 {}
T {master latch} 140 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 160 -40 0 0 {name=R3 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -70 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 160 -10 0 1 {name=l14 lab=masterp}
T {550 ohm, 0.37 V swing per side at 6.4 GHz} 310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 160 160 0 0 {name=R4 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 160 190 0 1 {name=l16 lab=mastern}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 360 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 330 0 1 {name=l17 lab=master_track}
C {lab_pin.sym} 120 360 0 0 {name=l18 lab=clkn}
C {lab_pin.sym} 160 390 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 160 360 0 1 {name=l20 lab=vss}
T {8x M1: 0.4 mA each at the clock crossing} 310 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 560 0 0 {name=M3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 530 0 1 {name=l21 lab=master_hold}
C {lab_pin.sym} 120 560 0 0 {name=l22 lab=clkp}
C {lab_pin.sym} 160 590 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 160 560 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 760 0 0 {name=M4 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l25 lab=mastern}
C {lab_pin.sym} 120 760 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 160 790 0 1 {name=l27 lab=master_track}
C {lab_pin.sym} 160 760 0 1 {name=l28 lab=vss}
T {10u steers the latch current on 0.37 V} 310 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 960 0 0 {name=M5 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 930 0 1 {name=l29 lab=masterp}
C {lab_pin.sym} 120 960 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 160 990 0 1 {name=l31 lab=master_track}
C {lab_pin.sym} 160 960 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1160 0 0 {name=M6 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1130 0 1 {name=l33 lab=mastern}
C {lab_pin.sym} 120 1160 0 0 {name=l34 lab=masterp}
C {lab_pin.sym} 160 1190 0 1 {name=l35 lab=master_hold}
C {lab_pin.sym} 160 1160 0 1 {name=l36 lab=vss}
T {10u keeps the hold loop gain above 1} 310 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1360 0 0 {name=M7 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1330 0 1 {name=l37 lab=masterp}
C {lab_pin.sym} 120 1360 0 0 {name=l38 lab=mastern}
C {lab_pin.sym} 160 1390 0 1 {name=l39 lab=master_hold}
C {lab_pin.sym} 160 1360 0 1 {name=l40 lab=vss}
T {slave latch} 760 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 780 -40 0 0 {name=R5 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -70 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -10 0 1 {name=l42 lab=outp}
C {sg13g2_pr/rppd.sym} 780 160 0 0 {name=R6 w=2e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 780 190 0 1 {name=l44 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=M8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 1 {name=l45 lab=slave_track}
C {lab_pin.sym} 740 360 0 0 {name=l46 lab=clkp}
C {lab_pin.sym} 780 390 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 780 360 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 560 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 530 0 1 {name=l49 lab=slave_hold}
C {lab_pin.sym} 740 560 0 0 {name=l50 lab=clkn}
C {lab_pin.sym} 780 590 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 780 560 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=M10 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 730 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 740 760 0 0 {name=l54 lab=masterp}
C {lab_pin.sym} 780 790 0 1 {name=l55 lab=slave_track}
C {lab_pin.sym} 780 760 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 960 0 0 {name=M11 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 740 960 0 0 {name=l58 lab=mastern}
C {lab_pin.sym} 780 990 0 1 {name=l59 lab=slave_track}
C {lab_pin.sym} 780 960 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1160 0 0 {name=M12 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1130 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 740 1160 0 0 {name=l62 lab=outp}
C {lab_pin.sym} 780 1190 0 1 {name=l63 lab=slave_hold}
C {lab_pin.sym} 780 1160 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1360 0 0 {name=M13 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1330 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 740 1360 0 0 {name=l66 lab=outn}
C {lab_pin.sym} 780 1390 0 1 {name=l67 lab=slave_hold}
C {lab_pin.sym} 780 1360 0 1 {name=l68 lab=vss}
