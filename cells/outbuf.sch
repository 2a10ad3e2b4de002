v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=fullp}
C {ipin.sym} -400 -570 0 0 {name=p2 lab=fulln}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=halfp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=halfn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=half}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -420 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=ibias}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {mirror unit, 50 uA, long for the tails' headroom} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=fullp}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=fullp_ac}
T {38 fF passes 57 % of the tank swing, the tank sees 16 fF} 50 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 300 0 0 {name=R1 w=0.5e-6 l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 270 0 0 {name=l7 lab=fullp_ac}
C {lab_pin.sym} 150 330 0 0 {name=l8 lab=ibias}
T {20 kohm to the mirror gate, corner near 0.13 GHz} 200 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l9 lab=full_casn}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=fullp_ac}
C {lab_pin.sym} 320 330 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l12 lab=vss}
T {12 units, 0.46 mA} 350 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M4 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=full_outn}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=full_casn}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {cascode keeps the driver's mode off the tank} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 100 0 0 {name=R3 w=2e-6 l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 70 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 300 130 0 0 {name=l18 lab=full_outn}
T {330 ohm, 0.15 V drop keeps the driver gates near 1 V} 350 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=C2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 0 {name=l19 lab=fulln}
C {lab_pin.sym} 700 330 0 0 {name=l20 lab=fulln_ac}
C {sg13g2_pr/rppd.sym} 850 300 0 0 {name=R2 w=0.5e-6 l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 850 270 0 0 {name=l21 lab=fulln_ac}
C {lab_pin.sym} 850 330 0 0 {name=l22 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M3 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l23 lab=full_casp}
C {lab_pin.sym} 980 300 0 0 {name=l24 lab=fulln_ac}
C {lab_pin.sym} 1020 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 1020 300 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M5 l=0.13u w=1u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l27 lab=full_outp}
C {lab_pin.sym} 980 200 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 1020 230 0 0 {name=l29 lab=full_casp}
C {lab_pin.sym} 1020 200 0 0 {name=l30 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 100 0 0 {name=R4 w=2e-6 l=2.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 70 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 130 0 0 {name=l32 lab=full_outp}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=C3 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l33 lab=halfp}
C {lab_pin.sym} 1400 330 0 0 {name=l34 lab=halfp_ac}
T {38 fF, the gate takes most of the divider swing} 1450 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1550 300 0 0 {name=R5 w=0.5e-6 l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1550 270 0 0 {name=l35 lab=halfp_ac}
C {lab_pin.sym} 1550 330 0 0 {name=l36 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l37 lab=half_outn}
C {lab_pin.sym} 1680 300 0 0 {name=l38 lab=halfp_ac}
C {lab_pin.sym} 1720 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l40 lab=vss}
T {7 units, 0.33 mA, 3.2 GHz only} 1750 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 100 0 0 {name=R7 w=2e-6 l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 70 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1700 130 0 0 {name=l42 lab=half_outn}
T {700 ohm, gain for the slower divider edges} 1750 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=C4 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 0 0 {name=l43 lab=halfn}
C {lab_pin.sym} 2100 330 0 0 {name=l44 lab=halfn_ac}
C {sg13g2_pr/rppd.sym} 2250 300 0 0 {name=R6 w=0.5e-6 l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2250 270 0 0 {name=l45 lab=halfn_ac}
C {lab_pin.sym} 2250 330 0 0 {name=l46 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=7 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l47 lab=half_outp}
C {lab_pin.sym} 2380 300 0 0 {name=l48 lab=halfn_ac}
C {lab_pin.sym} 2420 330 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 2420 300 0 0 {name=l50 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 100 0 0 {name=R8 w=2e-6 l=5.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 70 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 2400 130 0 0 {name=l52 lab=half_outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l54 lab=half}
C {lab_pin.sym} 20 730 0 0 {name=l55 lab=full_sel}
C {lab_pin.sym} 20 700 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l57 lab=full_sel}
C {lab_pin.sym} -20 900 0 0 {name=l58 lab=half}
C {lab_pin.sym} 20 930 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 20 900 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=M10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l61 lab=full_outp}
C {lab_pin.sym} 280 700 0 0 {name=l62 lab=full_sel}
C {lab_pin.sym} 320 730 0 0 {name=l63 lab=full_outn}
C {lab_pin.sym} 320 700 0 0 {name=l64 lab=vdd}
T {shorts the idle stage, its swing would leak through the off pair} 350 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 700 0 0 {name=M11 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l65 lab=half_outp}
C {lab_pin.sym} 580 700 0 0 {name=l66 lab=half}
C {lab_pin.sym} 620 730 0 0 {name=l67 lab=half_outn}
C {lab_pin.sym} 620 700 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 700 0 0 {name=M12 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 980 700 0 0 {name=l70 lab=full_outn}
C {lab_pin.sym} 1020 730 0 0 {name=l71 lab=common_full}
C {lab_pin.sym} 1020 700 0 0 {name=l72 lab=vss}
T {40 um steers 4.1 mA on 0.34 V peak} 1050 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=M13 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1280 700 0 0 {name=l74 lab=full_outp}
C {lab_pin.sym} 1320 730 0 0 {name=l75 lab=common_full}
C {lab_pin.sym} 1320 700 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 850 0 0 {name=M14 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 820 0 0 {name=l77 lab=common_full}
C {lab_pin.sym} 1130 850 0 0 {name=l78 lab=full_sel}
C {lab_pin.sym} 1170 880 0 0 {name=l79 lab=tail_full}
C {lab_pin.sym} 1170 850 0 0 {name=l80 lab=vss}
T {switch above the tail, so the mirror gates never move} 1200 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 1000 0 0 {name=M15 l=0.5u w=1u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 970 0 0 {name=l81 lab=tail_full}
C {lab_pin.sym} 1130 1000 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1170 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1170 1000 0 0 {name=l84 lab=vss}
T {100 units, 4.1 mA} 1200 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=M16 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 1580 700 0 0 {name=l86 lab=half_outn}
C {lab_pin.sym} 1620 730 0 0 {name=l87 lab=common_half}
C {lab_pin.sym} 1620 700 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 700 0 0 {name=M17 l=0.13u w=40u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 1880 700 0 0 {name=l90 lab=half_outp}
C {lab_pin.sym} 1920 730 0 0 {name=l91 lab=common_half}
C {lab_pin.sym} 1920 700 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 850 0 0 {name=M18 l=0.13u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 820 0 0 {name=l93 lab=common_half}
C {lab_pin.sym} 1730 850 0 0 {name=l94 lab=half}
C {lab_pin.sym} 1770 880 0 0 {name=l95 lab=tail_half}
C {lab_pin.sym} 1770 850 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1000 0 0 {name=M19 l=0.5u w=1u ng=1 m=100 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 970 0 0 {name=l97 lab=tail_half}
C {lab_pin.sym} 1730 1000 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 1770 1030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1770 1000 0 0 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 700 0 0 {name=R9 w=10e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 670 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 2200 730 0 0 {name=l102 lab=outp}
T {150 ohm, 0.87 V pp differential at 6.4 GHz} 2250 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=R10 w=10e-6 l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2400 730 0 0 {name=l104 lab=outn}
T {outbuf: an input stage for each rate, both always on, then a CML driver with one pair per rate} 0 -300 0 0 0.3 0.3 {}
T {full-rate input} 0 200 0 0 0.3 0.3 {}
T {half-rate input} 1400 200 0 0 0.3 0.3 {}
T {mode select} 0 600 0 0 0.3 0.3 {}
T {driver} 1000 600 0 0 0.3 0.3 {}
