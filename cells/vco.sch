v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=outp}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=outn}
C {iopin.sym} -400 -440 0 0 {name=p3 lab=ct}
C {ipin.sym} -400 -410 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=band3}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=band2}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=band0}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=vbias_tail}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=vb_var}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=en}
C {iopin.sym} -400 -170 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p13 lab=vss}
T {vb_var is not used: the varactor taps come from the cell's own ladder, fed from the tail mirror} -380 -240 0 0 0.2 0.2 {}
T {vco: NMOS cross-coupled LC core with a PMOS tail at the coil's centre tap, 4-bit MIM bank and MOS varactor} -400 -620 0 0 0.3 0.3 {}
T {tail and enable} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l1 lab=vbias_tail}
C {lab_pin.sym} -20 -150 0 0 {name=l2 lab=vbias_tail}
C {lab_pin.sym} 20 -120 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=vss}
T {input diode for 50 uA from the bias cell} 60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -150 0 0 {name=M7 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} 380 -150 0 0 {name=l6 lab=vbias_tail}
C {lab_pin.sym} 420 -120 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 -150 0 0 {name=l8 lab=vss}
T {2x, 95 uA into the PMOS diode} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -150 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -180 0 0 {name=l9 lab=tail_gate}
C {lab_pin.sym} 780 -150 0 0 {name=l10 lab=en}
C {lab_pin.sym} 820 -120 0 0 {name=l11 lab=mirror}
C {lab_pin.sym} 820 -150 0 0 {name=l12 lab=vss}
T {opens the mirror leg while en is low} 860 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -330 0 0 {name=M4 l=0.5u w=6.67u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -360 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 -330 0 0 {name=l14 lab=tail_gate}
C {lab_pin.sym} 20 -300 0 0 {name=l15 lab=tail_gate}
C {lab_pin.sym} 20 -330 0 0 {name=l16 lab=vdd}
T {PMOS diode, one tail unit} 60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -330 0 0 {name=M3 l=0.5u w=6.67u ng=1 m=38 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -360 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -330 0 0 {name=l18 lab=tail_gate}
C {lab_pin.sym} 420 -300 0 0 {name=l19 lab=ct}
C {lab_pin.sym} 420 -330 0 0 {name=l20 lab=vdd}
T {38 units, 3.6 mA into the centre tap} 460 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -330 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -360 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 780 -330 0 0 {name=l22 lab=en}
C {lab_pin.sym} 820 -300 0 0 {name=l23 lab=tail_gate}
C {lab_pin.sym} 820 -330 0 0 {name=l24 lab=vdd}
T {pulls the tail gate to vdd while en is low} 860 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -330 0 0 {name=C1 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -360 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1200 -300 0 0 {name=l26 lab=tail_gate}
T {0.9 pF keeps the centre-tap ripple off the tail gate} 1240 -350 0 0 0.2 0.2 {}
T {core} 0 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=M1 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l27 lab=outp}
C {lab_pin.sym} -20 50 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 20 80 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l30 lab=vss}
T {160 um: gm 22 mS at 1.8 mA, 3x the tank loss at 6.4 GHz} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 50 0 0 {name=M2 l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 20 0 0 {name=l31 lab=outn}
C {lab_pin.sym} 380 50 0 0 {name=l32 lab=outp}
C {lab_pin.sym} 420 80 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 420 50 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 50 0 0 {name=C2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 20 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 800 80 0 0 {name=l36 lab=outn}
T {fixed 74 fF puts code 0 at 6.9 GHz with the larger varactor} 840 30 0 0 0.2 0.2 {}
T {band bank (code 15 is the lowest band)} 1300 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1300 50 0 0 {name=C10 model=cap_cmim w=5.33e-6 l=5.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 20 0 0 {name=l37 lab=outp}
C {lab_pin.sym} 1300 80 0 0 {name=l38 lab=bank_p0}
T {bit 0: 43 fF a side, 13 fF differential step} 1340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 50 0 0 {name=C11 model=cap_cmim w=5.33e-6 l=5.33e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1700 20 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1700 80 0 0 {name=l40 lab=bank_n0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=M20 l=0.13u w=29.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l41 lab=bank_p0}
C {lab_pin.sym} 1280 200 0 0 {name=l42 lab=band0}
C {lab_pin.sym} 1320 230 0 0 {name=l43 lab=bank_n0}
C {lab_pin.sym} 1320 200 0 0 {name=l44 lab=vss}
T {branch Q 55 when on} 1360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 350 0 0 {name=R10 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1300 320 0 0 {name=l45 lab=bank_p0}
C {lab_pin.sym} 1300 380 0 0 {name=l46 lab=band0_off}
T {55 kohm per unit: off nodes sit at 0.86 V, branch Q 65 when off} 1340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 350 0 0 {name=R11 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=1}
C {lab_pin.sym} 1700 320 0 0 {name=l47 lab=bank_n0}
C {lab_pin.sym} 1700 380 0 0 {name=l48 lab=band0_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 500 0 0 {name=x1 VDD=var_tap_m VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1460 500 0 0 {name=l49 lab=band0}
C {lab_pin.sym} 1540 500 0 0 {name=l50 lab=band0_off}
T {runs from the 0.92 V tap, so off nodes peak near vdd, not 0.3 V above it} 1460 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 650 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 620 0 0 {name=l51 lab=bank_p0}
C {lab_pin.sym} 1280 650 0 0 {name=l52 lab=band0}
C {lab_pin.sym} 1320 680 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 1320 650 0 0 {name=l54 lab=vss}
T {holds the on nodes at vss, so they settle in a few ns} 1360 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 650 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 620 0 0 {name=l55 lab=bank_n0}
C {lab_pin.sym} 1680 650 0 0 {name=l56 lab=band0}
C {lab_pin.sym} 1720 680 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1720 650 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2200 50 0 0 {name=C12 model=cap_cmim w=5.33e-6 l=5.33e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2200 20 0 0 {name=l59 lab=outp}
C {lab_pin.sym} 2200 80 0 0 {name=l60 lab=bank_p1}
T {bit 1: 2 x 43 fF} 2240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 50 0 0 {name=C13 model=cap_cmim w=5.33e-6 l=5.33e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 2600 20 0 0 {name=l61 lab=outn}
C {lab_pin.sym} 2600 80 0 0 {name=l62 lab=bank_n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M21 l=0.13u w=29.5u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l63 lab=bank_p1}
C {lab_pin.sym} 2180 200 0 0 {name=l64 lab=band1}
C {lab_pin.sym} 2220 230 0 0 {name=l65 lab=bank_n1}
C {lab_pin.sym} 2220 200 0 0 {name=l66 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 350 0 0 {name=R12 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=2}
C {lab_pin.sym} 2200 320 0 0 {name=l67 lab=bank_p1}
C {lab_pin.sym} 2200 380 0 0 {name=l68 lab=band1_off}
C {sg13g2_pr/rppd.sym} 2600 350 0 0 {name=R13 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=2}
C {lab_pin.sym} 2600 320 0 0 {name=l69 lab=bank_n1}
C {lab_pin.sym} 2600 380 0 0 {name=l70 lab=band1_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 500 0 0 {name=x2 VDD=var_tap_m VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2360 500 0 0 {name=l71 lab=band1}
C {lab_pin.sym} 2440 500 0 0 {name=l72 lab=band1_off}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 650 0 0 {name=M26 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 620 0 0 {name=l73 lab=bank_p1}
C {lab_pin.sym} 2180 650 0 0 {name=l74 lab=band1}
C {lab_pin.sym} 2220 680 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2220 650 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 650 0 0 {name=M27 l=0.13u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 620 0 0 {name=l77 lab=bank_n1}
C {lab_pin.sym} 2580 650 0 0 {name=l78 lab=band1}
C {lab_pin.sym} 2620 680 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2620 650 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 50 0 0 {name=C14 model=cap_cmim w=5.33e-6 l=5.33e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3100 20 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 3100 80 0 0 {name=l82 lab=bank_p2}
T {bit 2: 4 x 43 fF} 3140 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 50 0 0 {name=C15 model=cap_cmim w=5.33e-6 l=5.33e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 3500 20 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 3500 80 0 0 {name=l84 lab=bank_n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 200 0 0 {name=M22 l=0.13u w=29.5u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 170 0 0 {name=l85 lab=bank_p2}
C {lab_pin.sym} 3080 200 0 0 {name=l86 lab=band2}
C {lab_pin.sym} 3120 230 0 0 {name=l87 lab=bank_n2}
C {lab_pin.sym} 3120 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/rppd.sym} 3100 350 0 0 {name=R14 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=4}
C {lab_pin.sym} 3100 320 0 0 {name=l89 lab=bank_p2}
C {lab_pin.sym} 3100 380 0 0 {name=l90 lab=band2_off}
C {sg13g2_pr/rppd.sym} 3500 350 0 0 {name=R15 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=4}
C {lab_pin.sym} 3500 320 0 0 {name=l91 lab=bank_n2}
C {lab_pin.sym} 3500 380 0 0 {name=l92 lab=band2_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 500 0 0 {name=x3 VDD=var_tap_m VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 3260 500 0 0 {name=l93 lab=band2}
C {lab_pin.sym} 3340 500 0 0 {name=l94 lab=band2_off}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 650 0 0 {name=M28 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 620 0 0 {name=l95 lab=bank_p2}
C {lab_pin.sym} 3080 650 0 0 {name=l96 lab=band2}
C {lab_pin.sym} 3120 680 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 3120 650 0 0 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 650 0 0 {name=M29 l=0.13u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 620 0 0 {name=l99 lab=bank_n2}
C {lab_pin.sym} 3480 650 0 0 {name=l100 lab=band2}
C {lab_pin.sym} 3520 680 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 3520 650 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4000 50 0 0 {name=C16 model=cap_cmim w=5.33e-6 l=5.33e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 4000 20 0 0 {name=l103 lab=outp}
C {lab_pin.sym} 4000 80 0 0 {name=l104 lab=bank_p3}
T {bit 3: 8 x 43 fF} 4040 30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 50 0 0 {name=C17 model=cap_cmim w=5.33e-6 l=5.33e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 4400 20 0 0 {name=l105 lab=outn}
C {lab_pin.sym} 4400 80 0 0 {name=l106 lab=bank_n3}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 200 0 0 {name=M23 l=0.13u w=29.5u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 170 0 0 {name=l107 lab=bank_p3}
C {lab_pin.sym} 3980 200 0 0 {name=l108 lab=band3}
C {lab_pin.sym} 4020 230 0 0 {name=l109 lab=bank_n3}
C {lab_pin.sym} 4020 200 0 0 {name=l110 lab=vss}
C {sg13g2_pr/rppd.sym} 4000 350 0 0 {name=R16 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=8}
C {lab_pin.sym} 4000 320 0 0 {name=l111 lab=bank_p3}
C {lab_pin.sym} 4000 380 0 0 {name=l112 lab=band3_off}
C {sg13g2_pr/rppd.sym} 4400 350 0 0 {name=R17 w=0.5e-6 l=26.2e-6 model=rppd body=vss spiceprefix=X b=3 m=8}
C {lab_pin.sym} 4400 320 0 0 {name=l113 lab=bank_n3}
C {lab_pin.sym} 4400 380 0 0 {name=l114 lab=band3_off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 4200 500 0 0 {name=x4 VDD=var_tap_m VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 4160 500 0 0 {name=l115 lab=band3}
C {lab_pin.sym} 4240 500 0 0 {name=l116 lab=band3_off}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 650 0 0 {name=M30 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 620 0 0 {name=l117 lab=bank_p3}
C {lab_pin.sym} 3980 650 0 0 {name=l118 lab=band3}
C {lab_pin.sym} 4020 680 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 4020 650 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 650 0 0 {name=M31 l=0.13u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 620 0 0 {name=l121 lab=bank_n3}
C {lab_pin.sym} 4380 650 0 0 {name=l122 lab=band3}
C {lab_pin.sym} 4420 680 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 4420 650 0 0 {name=l124 lab=vss}
T {varactor: three units spread across the window} 0 830 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C30 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l201 lab=outp}
C {lab_pin.sym} 0 930 0 0 {name=l202 lab=var_pb}
T {bottom unit: 128 fF, 3x its largest} 40 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 1000 0 0 {name=M40 l=0.3u w=11u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 970 0 0 {name=l203 lab=vctrl}
C {lab_pin.sym} 230 1000 0 0 {name=l204 lab=var_pb}
C {lab_pin.sym} 270 1030 0 0 {name=l205 lab=vctrl}
C {lab_pin.sym} 270 1000 0 0 {name=l206 lab=vss}
T {only its upper tail reaches the window, from its 0.64 V tap, and holds K_VCO at 0.35 V} 310 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 1000 0 0 {name=R30 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 970 0 0 {name=l207 lab=var_tap_b}
C {lab_pin.sym} 650 1030 0 0 {name=l208 lab=var_pb}
T {27 kohm rhigh: loads the tank by under 0.05 mS a unit, and the gates recover in 4 to 11 ns} 690 980 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 900 0 0 {name=C31 model=cap_cmim w=9.2e-6 l=9.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 870 0 0 {name=l209 lab=outn}
C {lab_pin.sym} 1100 930 0 0 {name=l210 lab=var_nb}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1350 1000 0 0 {name=M41 l=0.3u w=11u ng=3 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 970 0 0 {name=l211 lab=vctrl}
C {lab_pin.sym} 1330 1000 0 0 {name=l212 lab=var_nb}
C {lab_pin.sym} 1370 1030 0 0 {name=l213 lab=vctrl}
C {lab_pin.sym} 1370 1000 0 0 {name=l214 lab=vss}
C {sg13g2_pr/rhigh.sym} 1750 1000 0 0 {name=R31 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 970 0 0 {name=l215 lab=var_tap_b}
C {lab_pin.sym} 1750 1030 0 0 {name=l216 lab=var_nb}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=C32 model=cap_cmim w=11.8e-6 l=11.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l217 lab=outp}
C {lab_pin.sym} 0 1230 0 0 {name=l218 lab=var_pm}
T {middle unit: 212 fF} 40 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 1300 0 0 {name=M42 l=0.3u w=18u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1270 0 0 {name=l219 lab=vctrl}
C {lab_pin.sym} 230 1300 0 0 {name=l220 lab=var_pm}
C {lab_pin.sym} 270 1330 0 0 {name=l221 lab=vctrl}
C {lab_pin.sym} 270 1300 0 0 {name=l222 lab=vss}
T {peaks near 0.6 V from its 0.92 V tap} 310 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 1300 0 0 {name=R32 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 1270 0 0 {name=l223 lab=var_tap_m}
C {lab_pin.sym} 650 1330 0 0 {name=l224 lab=var_pm}
C {sg13g2_pr/cap_cmim.sym} 1100 1200 0 0 {name=C33 model=cap_cmim w=11.8e-6 l=11.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l225 lab=outn}
C {lab_pin.sym} 1100 1230 0 0 {name=l226 lab=var_nm}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1350 1300 0 0 {name=M43 l=0.3u w=18u ng=6 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1270 0 0 {name=l227 lab=vctrl}
C {lab_pin.sym} 1330 1300 0 0 {name=l228 lab=var_nm}
C {lab_pin.sym} 1370 1330 0 0 {name=l229 lab=vctrl}
C {lab_pin.sym} 1370 1300 0 0 {name=l230 lab=vss}
C {sg13g2_pr/rhigh.sym} 1750 1300 0 0 {name=R33 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 1270 0 0 {name=l231 lab=var_tap_m}
C {lab_pin.sym} 1750 1330 0 0 {name=l232 lab=var_nm}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=C34 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l233 lab=outp}
C {lab_pin.sym} 0 1530 0 0 {name=l234 lab=var_pt}
T {top unit: 310 fF} 40 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 250 1600 0 0 {name=M44 l=0.3u w=26u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 1570 0 0 {name=l235 lab=vctrl}
C {lab_pin.sym} 230 1600 0 0 {name=l236 lab=var_pt}
C {lab_pin.sym} 270 1630 0 0 {name=l237 lab=vctrl}
C {lab_pin.sym} 270 1600 0 0 {name=l238 lab=vss}
T {gate at vdd: its tail holds K_VCO at 0.85 V when vdd is 1.14 V} 310 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 650 1600 0 0 {name=R34 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 650 1570 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 650 1630 0 0 {name=l240 lab=var_pt}
C {sg13g2_pr/cap_cmim.sym} 1100 1500 0 0 {name=C35 model=cap_cmim w=14.3e-6 l=14.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1470 0 0 {name=l241 lab=outn}
C {lab_pin.sym} 1100 1530 0 0 {name=l242 lab=var_nt}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1350 1600 0 0 {name=M45 l=0.3u w=26u ng=8 m=1 rfmode=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 1570 0 0 {name=l243 lab=vctrl}
C {lab_pin.sym} 1330 1600 0 0 {name=l244 lab=var_nt}
C {lab_pin.sym} 1370 1630 0 0 {name=l245 lab=vctrl}
C {lab_pin.sym} 1370 1600 0 0 {name=l246 lab=vss}
C {sg13g2_pr/rhigh.sym} 1750 1600 0 0 {name=R35 w=0.5e-6 l=9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 1570 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 1750 1630 0 0 {name=l248 lab=var_nt}
T {tap ladder} 2400 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M50 l=0.5u w=6.67u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 2380 900 0 0 {name=l250 lab=tail_gate}
C {lab_pin.sym} 2420 930 0 0 {name=l251 lab=var_tap_m}
C {lab_pin.sym} 2420 900 0 0 {name=l252 lab=vdd}
T {4 tail units, about 320 uA from the constant-gm current. At 0.28 V across it the copy is near triode, so the taps still follow 0.8 of a supply step} 2460 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1100 0 0 {name=R40 w=2e-6 l=6.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1070 0 0 {name=l253 lab=var_tap_m}
C {lab_pin.sym} 2400 1130 0 0 {name=l254 lab=var_tap_b}
T {taps at 0.92 and 0.64 V at tt, within 10 mV over the corners} 2440 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 1250 0 0 {name=R41 w=2e-6 l=14.99e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1220 0 0 {name=l255 lab=var_tap_b}
C {lab_pin.sym} 2400 1280 0 0 {name=l256 lab=vss}
