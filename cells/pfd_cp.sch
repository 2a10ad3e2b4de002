v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 0 0 0 {name=p1 lab=ref}
C {ipin.sym} -500 30 0 0 {name=p2 lab=div}
C {ipin.sym} -500 60 0 0 {name=p3 lab=fll_en}
C {ipin.sym} -500 90 0 0 {name=p4 lab=dz_lock}
C {ipin.sym} -500 120 0 0 {name=p5 lab=clamp}
C {ipin.sym} -500 150 0 0 {name=p6 lab=vmid}
C {iopin.sym} -500 180 0 0 {name=p7 lab=vctrl}
C {opin.sym} -350 210 0 0 {name=p8 lab=up_seen}
C {opin.sym} -350 240 0 0 {name=p9 lab=dn_seen}
C {opin.sym} -350 270 0 0 {name=p10 lab=slow_seen}
C {opin.sym} -350 300 0 0 {name=p11 lab=fast_seen}
C {ipin.sym} -500 330 0 0 {name=p12 lab=clr}
C {iopin.sym} -500 360 0 0 {name=p13 lab=ibias}
C {iopin.sym} -500 390 0 0 {name=p14 lab=vdd}
C {iopin.sym} -500 420 0 0 {name=p15 lab=vss}
T {UP flip-flop (clocked by ref, cleared by reset)} 0 -110 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_stack}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {precharge while clock low} -40 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=reset}
C {lab_pin.sym} 280 -30 0 1 {name=l6 lab=up_stack}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=up_pre}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {minimum size} 220 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 540 -30 0 1 {name=l10 lab=up_pre}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vss}
T {clears the flop} 480 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 0 0 0 {name=l13 lab=up_pre}
C {lab_pin.sym} 800 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=up_eval}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=vdd}
T {minimum size} 740 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l17 lab=up_pre}
C {lab_pin.sym} 1060 -30 0 1 {name=l18 lab=up_eval}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=up_foot}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=vss}
T {stack of two, doubled} 1000 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l21 lab=ref}
C {lab_pin.sym} 1320 -30 0 1 {name=l22 lab=up_foot}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
T {stack of two, doubled} 1260 -80 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 230 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 230 0 0 {name=l25 lab=up_eval}
C {lab_pin.sym} 20 200 0 1 {name=l26 lab=up}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l28 lab=vss}
T {drives gating and reset} -40 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 230 0 0 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 230 0 0 {name=l29 lab=up_eval}
C {lab_pin.sym} 280 200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 280 260 0 1 {name=l31 lab=up}
C {lab_pin.sym} 280 230 0 1 {name=l32 lab=vdd}
T {twice the NMOS} 220 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 230 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 230 0 0 {name=l33 lab=up}
C {lab_pin.sym} 540 200 0 1 {name=l34 lab=up_b}
C {lab_pin.sym} 540 260 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 540 230 0 1 {name=l36 lab=vss}
T {fast, sets the pulse end} 480 150 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 230 0 0 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 230 0 0 {name=l37 lab=up}
C {lab_pin.sym} 800 200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 800 260 0 1 {name=l39 lab=up_b}
C {lab_pin.sym} 800 230 0 1 {name=l40 lab=vdd}
T {twice the NMOS} 740 150 0 0 0.16 0.16 {}
T {DN flip-flop (clocked by div, cleared by reset)} 0 570 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 680 0 0 {name=l41 lab=div}
C {lab_pin.sym} 20 650 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l43 lab=dn_stack}
C {lab_pin.sym} 20 680 0 1 {name=l44 lab=vdd}
T {precharge while clock low} -40 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 680 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 680 0 0 {name=l45 lab=reset}
C {lab_pin.sym} 280 650 0 1 {name=l46 lab=dn_stack}
C {lab_pin.sym} 280 710 0 1 {name=l47 lab=dn_pre}
C {lab_pin.sym} 280 680 0 1 {name=l48 lab=vdd}
T {minimum size} 220 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 680 0 0 {name=l49 lab=reset}
C {lab_pin.sym} 540 650 0 1 {name=l50 lab=dn_pre}
C {lab_pin.sym} 540 710 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l52 lab=vss}
T {clears the flop} 480 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 680 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 680 0 0 {name=l53 lab=dn_pre}
C {lab_pin.sym} 800 650 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 800 710 0 1 {name=l55 lab=dn_eval}
C {lab_pin.sym} 800 680 0 1 {name=l56 lab=vdd}
T {minimum size} 740 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 680 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 680 0 0 {name=l57 lab=dn_pre}
C {lab_pin.sym} 1060 650 0 1 {name=l58 lab=dn_eval}
C {lab_pin.sym} 1060 710 0 1 {name=l59 lab=dn_foot}
C {lab_pin.sym} 1060 680 0 1 {name=l60 lab=vss}
T {stack of two, doubled} 1000 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 680 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 680 0 0 {name=l61 lab=div}
C {lab_pin.sym} 1320 650 0 1 {name=l62 lab=dn_foot}
C {lab_pin.sym} 1320 710 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 680 0 1 {name=l64 lab=vss}
T {stack of two, doubled} 1260 600 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 910 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 910 0 0 {name=l65 lab=dn_eval}
C {lab_pin.sym} 20 880 0 1 {name=l66 lab=dn}
C {lab_pin.sym} 20 940 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 910 0 1 {name=l68 lab=vss}
T {drives gating and reset} -40 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 910 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 910 0 0 {name=l69 lab=dn_eval}
C {lab_pin.sym} 280 880 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 280 940 0 1 {name=l71 lab=dn}
C {lab_pin.sym} 280 910 0 1 {name=l72 lab=vdd}
T {twice the NMOS} 220 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 910 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 910 0 0 {name=l73 lab=dn}
C {lab_pin.sym} 540 880 0 1 {name=l74 lab=dn_b}
C {lab_pin.sym} 540 940 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 540 910 0 1 {name=l76 lab=vss}
T {fast, sets the pulse end} 480 830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 910 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 910 0 0 {name=l77 lab=dn}
C {lab_pin.sym} 800 880 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 800 940 0 1 {name=l79 lab=dn_b}
C {lab_pin.sym} 800 910 0 1 {name=l80 lab=vdd}
T {twice the NMOS} 740 830 0 0 0.16 0.16 {}
T {Reset, stretched by three inverters} 0 1250 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1360 0 0 {name=l81 lab=up}
C {lab_pin.sym} 20 1330 0 1 {name=l82 lab=reset_b}
C {lab_pin.sym} 20 1390 0 1 {name=l83 lab=reset_nand}
C {lab_pin.sym} 20 1360 0 1 {name=l84 lab=vss}
T {stack of two, doubled} -40 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1360 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1360 0 0 {name=l85 lab=dn}
C {lab_pin.sym} 280 1330 0 1 {name=l86 lab=reset_nand}
C {lab_pin.sym} 280 1390 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 280 1360 0 1 {name=l88 lab=vss}
T {stack of two, doubled} 220 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1360 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1360 0 0 {name=l89 lab=up}
C {lab_pin.sym} 540 1330 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 540 1390 0 1 {name=l91 lab=reset_b}
C {lab_pin.sym} 540 1360 0 1 {name=l92 lab=vdd}
T {minimum size} 480 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1360 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1360 0 0 {name=l93 lab=dn}
C {lab_pin.sym} 800 1330 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 800 1390 0 1 {name=l95 lab=reset_b}
C {lab_pin.sym} 800 1360 0 1 {name=l96 lab=vdd}
T {minimum size} 740 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1360 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1360 0 0 {name=l97 lab=reset_b}
C {lab_pin.sym} 1060 1330 0 1 {name=l98 lab=reset_d1}
C {lab_pin.sym} 1060 1390 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1060 1360 0 1 {name=l100 lab=vss}
T {minimum size} 1000 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1360 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1360 0 0 {name=l101 lab=reset_b}
C {lab_pin.sym} 1320 1330 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1320 1390 0 1 {name=l103 lab=reset_d1}
C {lab_pin.sym} 1320 1360 0 1 {name=l104 lab=vdd}
T {twice the NMOS} 1260 1280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1590 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1590 0 0 {name=l105 lab=reset_d1}
C {lab_pin.sym} 20 1560 0 1 {name=l106 lab=reset_d2}
C {lab_pin.sym} 20 1620 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 20 1590 0 1 {name=l108 lab=vss}
T {minimum size} -40 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 1590 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1590 0 0 {name=l109 lab=reset_d1}
C {lab_pin.sym} 280 1560 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 280 1620 0 1 {name=l111 lab=reset_d2}
C {lab_pin.sym} 280 1590 0 1 {name=l112 lab=vdd}
T {twice the NMOS} 220 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1590 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 1590 0 0 {name=l113 lab=reset_d2}
C {lab_pin.sym} 540 1560 0 1 {name=l114 lab=reset}
C {lab_pin.sym} 540 1620 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 540 1590 0 1 {name=l116 lab=vss}
T {drives both flops} 480 1510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 1590 0 0 {name=M30 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 1590 0 0 {name=l117 lab=reset_d2}
C {lab_pin.sym} 800 1560 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 800 1620 0 1 {name=l119 lab=reset}
C {lab_pin.sym} 800 1590 0 1 {name=l120 lab=vdd}
T {twice the NMOS} 740 1510 0 0 0.16 0.16 {}
T {Dead-zone delay (late rises D after UP or DN)} 0 1930 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=M31 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2040 0 0 {name=l121 lab=up_eval}
C {lab_pin.sym} 20 2010 0 1 {name=l122 lab=any}
C {lab_pin.sym} 20 2070 0 1 {name=l123 lab=any_stack}
C {lab_pin.sym} 20 2040 0 1 {name=l124 lab=vss}
T {any: UP or DN, one stage early} -40 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2040 0 0 {name=M32 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2040 0 0 {name=l125 lab=dn_eval}
C {lab_pin.sym} 280 2010 0 1 {name=l126 lab=any_stack}
C {lab_pin.sym} 280 2070 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 280 2040 0 1 {name=l128 lab=vss}
T {stack of two} 220 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2040 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2040 0 0 {name=l129 lab=up_eval}
C {lab_pin.sym} 540 2010 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 540 2070 0 1 {name=l131 lab=any}
C {lab_pin.sym} 540 2040 0 1 {name=l132 lab=vdd}
T {fast rise starts the zone} 480 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2040 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2040 0 0 {name=l133 lab=dn_eval}
C {lab_pin.sym} 800 2010 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 800 2070 0 1 {name=l135 lab=any}
C {lab_pin.sym} 800 2040 0 1 {name=l136 lab=vdd}
T {fast rise starts the zone} 740 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2040 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2040 0 0 {name=l137 lab=any}
C {lab_pin.sym} 1060 2010 0 1 {name=l138 lab=late_b}
C {lab_pin.sym} 1060 2070 0 1 {name=l139 lab=late_stack}
C {lab_pin.sym} 1060 2040 0 1 {name=l140 lab=vss}
T {with R1, sets D_acq = 70 ps} 1000 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2040 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2040 0 0 {name=l141 lab=fll_en}
C {lab_pin.sym} 1320 2010 0 1 {name=l142 lab=late_stack}
C {lab_pin.sym} 1320 2070 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 1320 2040 0 1 {name=l144 lab=vss}
T {fll_en low holds the pump off} 1260 1960 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2270 0 0 {name=M37 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2270 0 0 {name=l145 lab=any}
C {lab_pin.sym} 20 2240 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 20 2300 0 1 {name=l147 lab=late_b}
C {lab_pin.sym} 20 2270 0 1 {name=l148 lab=vdd}
T {recharges C1 within the cycle} -40 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2270 0 0 {name=M38 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2270 0 0 {name=l149 lab=fll_en}
C {lab_pin.sym} 280 2240 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 280 2300 0 1 {name=l151 lab=late_b}
C {lab_pin.sym} 280 2270 0 1 {name=l152 lab=vdd}
T {minimum size} 220 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 520 2270 0 0 {name=R1 w=1e-6 l=4.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2240 0 1 {name=l153 lab=late_b}
C {lab_pin.sym} 520 2300 0 1 {name=l154 lab=late_rc}
T {1.2 kohm, step mostly RC} 480 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 780 2270 0 0 {name=C1 model=cap_cmim w=11.6e-6 l=11.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 2240 0 1 {name=l155 lab=late_rc}
C {lab_pin.sym} 780 2300 0 1 {name=l156 lab=delay_cap}
T {205 fF with R1 adds 250 ps for D_lock} 740 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2270 0 0 {name=M39 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2270 0 0 {name=l157 lab=dz_lock_b}
C {lab_pin.sym} 1060 2240 0 1 {name=l158 lab=vdd}
C {lab_pin.sym} 1060 2300 0 1 {name=l159 lab=delay_cap}
C {lab_pin.sym} 1060 2270 0 1 {name=l160 lab=vdd}
T {6 um carries 1 mA, open plate rests at vdd} 1000 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 2270 0 0 {name=M40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2270 0 0 {name=l161 lab=dz_lock}
C {lab_pin.sym} 1320 2240 0 1 {name=l162 lab=dz_lock_b}
C {lab_pin.sym} 1320 2300 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1320 2270 0 1 {name=l164 lab=vss}
T {minimum size} 1260 2190 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2500 0 0 {name=l165 lab=dz_lock}
C {lab_pin.sym} 20 2470 0 1 {name=l166 lab=vdd}
C {lab_pin.sym} 20 2530 0 1 {name=l167 lab=dz_lock_b}
C {lab_pin.sym} 20 2500 0 1 {name=l168 lab=vdd}
T {twice the NMOS} -40 2420 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2500 0 0 {name=M42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2500 0 0 {name=l169 lab=late_rc}
C {lab_pin.sym} 280 2470 0 1 {name=l170 lab=late}
C {lab_pin.sym} 280 2530 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 280 2500 0 1 {name=l172 lab=vss}
T {small: high trip point} 220 2420 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2500 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2500 0 0 {name=l173 lab=late_rc}
C {lab_pin.sym} 540 2470 0 1 {name=l174 lab=vdd}
C {lab_pin.sym} 540 2530 0 1 {name=l175 lab=late}
C {lab_pin.sym} 540 2500 0 1 {name=l176 lab=vdd}
T {drives two NAND3} 480 2420 0 0 0.16 0.16 {}
T {Pump gating: UP and not DN and late, DN and not UP and late} 0 2840 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2950 0 0 {name=M44 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2950 0 0 {name=l177 lab=late}
C {lab_pin.sym} 20 2920 0 1 {name=l178 lab=gate_up_b}
C {lab_pin.sym} 20 2980 0 1 {name=l179 lab=gate_up1}
C {lab_pin.sym} 20 2950 0 1 {name=l180 lab=vss}
T {late nearest the output} -40 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2950 0 0 {name=M45 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2950 0 0 {name=l181 lab=up}
C {lab_pin.sym} 280 2920 0 1 {name=l182 lab=gate_up1}
C {lab_pin.sym} 280 2980 0 1 {name=l183 lab=gate_up2}
C {lab_pin.sym} 280 2950 0 1 {name=l184 lab=vss}
T {stack of three} 220 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2950 0 0 {name=M46 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 2950 0 0 {name=l185 lab=dn_b}
C {lab_pin.sym} 540 2920 0 1 {name=l186 lab=gate_up2}
C {lab_pin.sym} 540 2980 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 540 2950 0 1 {name=l188 lab=vss}
T {stack of three} 480 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 2950 0 0 {name=M47 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 2950 0 0 {name=l189 lab=late}
C {lab_pin.sym} 800 2920 0 1 {name=l190 lab=vdd}
C {lab_pin.sym} 800 2980 0 1 {name=l191 lab=gate_up_b}
C {lab_pin.sym} 800 2950 0 1 {name=l192 lab=vdd}
T {late falls only after reset} 740 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2950 0 0 {name=M48 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2950 0 0 {name=l193 lab=up}
C {lab_pin.sym} 1060 2920 0 1 {name=l194 lab=vdd}
C {lab_pin.sym} 1060 2980 0 1 {name=l195 lab=gate_up_b}
C {lab_pin.sym} 1060 2950 0 1 {name=l196 lab=vdd}
T {fast end of pulse} 1000 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2950 0 0 {name=M49 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2950 0 0 {name=l197 lab=dn_b}
C {lab_pin.sym} 1320 2920 0 1 {name=l198 lab=vdd}
C {lab_pin.sym} 1320 2980 0 1 {name=l199 lab=gate_up_b}
C {lab_pin.sym} 1320 2950 0 1 {name=l200 lab=vdd}
T {fast end of pulse} 1260 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2950 0 0 {name=M50 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 2950 0 0 {name=l201 lab=late}
C {lab_pin.sym} 1580 2920 0 1 {name=l202 lab=gate_dn_b}
C {lab_pin.sym} 1580 2980 0 1 {name=l203 lab=gate_dn1}
C {lab_pin.sym} 1580 2950 0 1 {name=l204 lab=vss}
T {late nearest the output} 1520 2870 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3180 0 0 {name=M51 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3180 0 0 {name=l205 lab=dn}
C {lab_pin.sym} 20 3150 0 1 {name=l206 lab=gate_dn1}
C {lab_pin.sym} 20 3210 0 1 {name=l207 lab=gate_dn2}
C {lab_pin.sym} 20 3180 0 1 {name=l208 lab=vss}
T {stack of three} -40 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 3180 0 0 {name=M52 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3180 0 0 {name=l209 lab=up_b}
C {lab_pin.sym} 280 3150 0 1 {name=l210 lab=gate_dn2}
C {lab_pin.sym} 280 3210 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 280 3180 0 1 {name=l212 lab=vss}
T {stack of three} 220 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3180 0 0 {name=M53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 3180 0 0 {name=l213 lab=late}
C {lab_pin.sym} 540 3150 0 1 {name=l214 lab=vdd}
C {lab_pin.sym} 540 3210 0 1 {name=l215 lab=gate_dn_b}
C {lab_pin.sym} 540 3180 0 1 {name=l216 lab=vdd}
T {late falls only after reset} 480 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3180 0 0 {name=M54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3180 0 0 {name=l217 lab=dn}
C {lab_pin.sym} 800 3150 0 1 {name=l218 lab=vdd}
C {lab_pin.sym} 800 3210 0 1 {name=l219 lab=gate_dn_b}
C {lab_pin.sym} 800 3180 0 1 {name=l220 lab=vdd}
T {fast end of pulse} 740 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 3180 0 0 {name=M55 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3180 0 0 {name=l221 lab=up_b}
C {lab_pin.sym} 1060 3150 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1060 3210 0 1 {name=l223 lab=gate_dn_b}
C {lab_pin.sym} 1060 3180 0 1 {name=l224 lab=vdd}
T {fast end of pulse} 1000 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 3180 0 0 {name=M56 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 3180 0 0 {name=l225 lab=gate_up_b}
C {lab_pin.sym} 1320 3150 0 1 {name=l226 lab=pump_up}
C {lab_pin.sym} 1320 3210 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 1320 3180 0 1 {name=l228 lab=vss}
T {taper to the UP switch} 1260 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3180 0 0 {name=M57 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 3180 0 0 {name=l229 lab=gate_up_b}
C {lab_pin.sym} 1580 3150 0 1 {name=l230 lab=vdd}
C {lab_pin.sym} 1580 3210 0 1 {name=l231 lab=pump_up}
C {lab_pin.sym} 1580 3180 0 1 {name=l232 lab=vdd}
T {twice the NMOS} 1520 3100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3410 0 0 {name=M58 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3410 0 0 {name=l233 lab=pump_up}
C {lab_pin.sym} 20 3380 0 1 {name=l234 lab=pump_up_b}
C {lab_pin.sym} 20 3440 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 20 3410 0 1 {name=l236 lab=vss}
T {drives the 16 um UP switch} -40 3330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 3410 0 0 {name=M59 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3410 0 0 {name=l237 lab=pump_up}
C {lab_pin.sym} 280 3380 0 1 {name=l238 lab=vdd}
C {lab_pin.sym} 280 3440 0 1 {name=l239 lab=pump_up_b}
C {lab_pin.sym} 280 3410 0 1 {name=l240 lab=vdd}
T {twice the NMOS} 220 3330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3410 0 0 {name=M60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3410 0 0 {name=l241 lab=gate_dn_b}
C {lab_pin.sym} 540 3380 0 1 {name=l242 lab=pump_dn}
C {lab_pin.sym} 540 3440 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 540 3410 0 1 {name=l244 lab=vss}
T {drives the 12 um DN switch} 480 3330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 3410 0 0 {name=M61 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 3410 0 0 {name=l245 lab=gate_dn_b}
C {lab_pin.sym} 800 3380 0 1 {name=l246 lab=vdd}
C {lab_pin.sym} 800 3440 0 1 {name=l247 lab=pump_dn}
C {lab_pin.sym} 800 3410 0 1 {name=l248 lab=vdd}
T {twice the NMOS} 740 3330 0 0 0.16 0.16 {}
T {Pump, 0.6 mA from the 50 uA at ibias} 0 3750 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3860 0 0 {name=M62 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3860 0 0 {name=l249 lab=ibias}
C {lab_pin.sym} 20 3830 0 1 {name=l250 lab=ibias}
C {lab_pin.sym} 20 3890 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 20 3860 0 1 {name=l252 lab=vss}
T {50 uA diode, 0.3 um for output resistance} -40 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 260 3860 0 0 {name=C2 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 260 3830 0 1 {name=l253 lab=ibias}
C {lab_pin.sym} 260 3890 0 1 {name=l254 lab=vss}
T {2 pF holds the gate against switch kicks} 220 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3860 0 0 {name=M63 l=0.3u w=3u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 3860 0 0 {name=l255 lab=ibias}
C {lab_pin.sym} 540 3830 0 1 {name=l256 lab=sink}
C {lab_pin.sym} 540 3890 0 1 {name=l257 lab=vss}
C {lab_pin.sym} 540 3860 0 1 {name=l258 lab=vss}
T {x12, saturated down to vctrl 0.35 V} 480 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 3860 0 0 {name=M64 l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 3860 0 0 {name=l259 lab=pump_dn}
C {lab_pin.sym} 800 3830 0 1 {name=l260 lab=vctrl}
C {lab_pin.sym} 800 3890 0 1 {name=l261 lab=sink}
C {lab_pin.sym} 800 3860 0 1 {name=l262 lab=vss}
T {DN switch, 40 mV drop at 0.6 mA} 740 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 3860 0 0 {name=M65 l=0.3u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3860 0 0 {name=l263 lab=ibias}
C {lab_pin.sym} 1060 3830 0 1 {name=l264 lab=pump_bias}
C {lab_pin.sym} 1060 3890 0 1 {name=l265 lab=vss}
C {lab_pin.sym} 1060 3860 0 1 {name=l266 lab=vss}
T {50 uA into the PMOS diode} 1000 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3860 0 0 {name=M66 l=0.3u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3860 0 0 {name=l267 lab=pump_bias}
C {lab_pin.sym} 1320 3830 0 1 {name=l268 lab=vdd}
C {lab_pin.sym} 1320 3890 0 1 {name=l269 lab=pump_bias}
C {lab_pin.sym} 1320 3860 0 1 {name=l270 lab=vdd}
T {PMOS diode, twice the NMOS width} 1260 3780 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 4090 0 0 {name=C3 model=cap_cmim w=37e-6 l=37e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 4060 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 0 4120 0 1 {name=l272 lab=pump_bias}
T {2 pF holds the gate against switch kicks} -40 4010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4090 0 0 {name=M67 l=0.3u w=6u ng=1 m=12 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4090 0 0 {name=l273 lab=pump_bias}
C {lab_pin.sym} 280 4060 0 1 {name=l274 lab=vdd}
C {lab_pin.sym} 280 4120 0 1 {name=l275 lab=source}
C {lab_pin.sym} 280 4090 0 1 {name=l276 lab=vdd}
T {x12, saturated up to vctrl 0.85 V} 220 4010 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4090 0 0 {name=M68 l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 4090 0 0 {name=l277 lab=pump_up_b}
C {lab_pin.sym} 540 4060 0 1 {name=l278 lab=source}
C {lab_pin.sym} 540 4120 0 1 {name=l279 lab=vctrl}
C {lab_pin.sym} 540 4090 0 1 {name=l280 lab=vdd}
T {UP switch, 60 mV drop at 0.6 mA} 480 4010 0 0 0.16 0.16 {}
T {Clamp to vmid} 0 4430 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4540 0 0 {name=M69 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4540 0 0 {name=l281 lab=clamp}
C {lab_pin.sym} 20 4510 0 1 {name=l282 lab=clamp_b}
C {lab_pin.sym} 20 4570 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 20 4540 0 1 {name=l284 lab=vss}
T {minimum size} -40 4460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4540 0 0 {name=M70 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4540 0 0 {name=l285 lab=clamp}
C {lab_pin.sym} 280 4510 0 1 {name=l286 lab=vdd}
C {lab_pin.sym} 280 4570 0 1 {name=l287 lab=clamp_b}
C {lab_pin.sym} 280 4540 0 1 {name=l288 lab=vdd}
T {twice the NMOS} 220 4460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4540 0 0 {name=M71 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 4540 0 0 {name=l289 lab=clamp}
C {lab_pin.sym} 540 4510 0 1 {name=l290 lab=vctrl}
C {lab_pin.sym} 540 4570 0 1 {name=l291 lab=vmid}
C {lab_pin.sym} 540 4540 0 1 {name=l292 lab=vss}
T {about 1 kohm with the PMOS} 480 4460 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4540 0 0 {name=M72 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 4540 0 0 {name=l293 lab=clamp_b}
C {lab_pin.sym} 800 4510 0 1 {name=l294 lab=vmid}
C {lab_pin.sym} 800 4570 0 1 {name=l295 lab=vctrl}
C {lab_pin.sym} 800 4540 0 1 {name=l296 lab=vdd}
T {about 1 kohm with the NMOS} 740 4460 0 0 0.16 0.16 {}
T {Pump flags, sticky until clr} 0 4880 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4990 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4990 0 0 {name=l297 lab=up_hold}
C {lab_pin.sym} 20 4960 0 1 {name=l298 lab=up_seen}
C {lab_pin.sym} 20 5020 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 20 4990 0 1 {name=l300 lab=vss}
T {output drives 30 fF} -40 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 4990 0 0 {name=M74 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4990 0 0 {name=l301 lab=up_hold}
C {lab_pin.sym} 280 4960 0 1 {name=l302 lab=vdd}
C {lab_pin.sym} 280 5020 0 1 {name=l303 lab=up_seen}
C {lab_pin.sym} 280 4990 0 1 {name=l304 lab=vdd}
T {twice the NMOS} 220 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4990 0 0 {name=M75 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 4990 0 0 {name=l305 lab=up_seen}
C {lab_pin.sym} 540 4960 0 1 {name=l306 lab=up_hold}
C {lab_pin.sym} 540 5020 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 540 4990 0 1 {name=l308 lab=vss}
T {weak keeper, short pulse sets it} 480 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 4990 0 0 {name=M76 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 4990 0 0 {name=l309 lab=up_seen}
C {lab_pin.sym} 800 4960 0 1 {name=l310 lab=vdd}
C {lab_pin.sym} 800 5020 0 1 {name=l311 lab=up_hold}
C {lab_pin.sym} 800 4990 0 1 {name=l312 lab=vdd}
T {weak keeper} 740 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 4990 0 0 {name=M77 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4990 0 0 {name=l313 lab=clr}
C {lab_pin.sym} 1060 4960 0 1 {name=l314 lab=up_seen}
C {lab_pin.sym} 1060 5020 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 1060 4990 0 1 {name=l316 lab=vss}
T {clr beats the output PMOS} 1000 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 4990 0 0 {name=M78 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 4990 0 0 {name=l317 lab=pump_up}
C {lab_pin.sym} 1320 4960 0 1 {name=l318 lab=up_hold}
C {lab_pin.sym} 1320 5020 0 1 {name=l319 lab=vss}
C {lab_pin.sym} 1320 4990 0 1 {name=l320 lab=vss}
T {set, beats the keeper} 1260 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 4990 0 0 {name=M79 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 4990 0 0 {name=l321 lab=dn_hold}
C {lab_pin.sym} 1580 4960 0 1 {name=l322 lab=dn_seen}
C {lab_pin.sym} 1580 5020 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 1580 4990 0 1 {name=l324 lab=vss}
T {output drives 30 fF} 1520 4910 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5220 0 0 {name=M80 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5220 0 0 {name=l325 lab=dn_hold}
C {lab_pin.sym} 20 5190 0 1 {name=l326 lab=vdd}
C {lab_pin.sym} 20 5250 0 1 {name=l327 lab=dn_seen}
C {lab_pin.sym} 20 5220 0 1 {name=l328 lab=vdd}
T {twice the NMOS} -40 5140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5220 0 0 {name=M81 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5220 0 0 {name=l329 lab=dn_seen}
C {lab_pin.sym} 280 5190 0 1 {name=l330 lab=dn_hold}
C {lab_pin.sym} 280 5250 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 280 5220 0 1 {name=l332 lab=vss}
T {weak keeper, short pulse sets it} 220 5140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5220 0 0 {name=M82 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 5220 0 0 {name=l333 lab=dn_seen}
C {lab_pin.sym} 540 5190 0 1 {name=l334 lab=vdd}
C {lab_pin.sym} 540 5250 0 1 {name=l335 lab=dn_hold}
C {lab_pin.sym} 540 5220 0 1 {name=l336 lab=vdd}
T {weak keeper} 480 5140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 5220 0 0 {name=M83 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 5220 0 0 {name=l337 lab=clr}
C {lab_pin.sym} 800 5190 0 1 {name=l338 lab=dn_seen}
C {lab_pin.sym} 800 5250 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 800 5220 0 1 {name=l340 lab=vss}
T {clr beats the output PMOS} 740 5140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5220 0 0 {name=M84 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5220 0 0 {name=l341 lab=pump_dn}
C {lab_pin.sym} 1060 5190 0 1 {name=l342 lab=dn_hold}
C {lab_pin.sym} 1060 5250 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1060 5220 0 1 {name=l344 lab=vss}
T {set, beats the keeper} 1000 5140 0 0 0.16 0.16 {}
T {Slip flags, sampled by flops the PFD reset never reaches} 0 5560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5670 0 0 {name=M85 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 5670 0 0 {name=l345 lab=up_b}
C {lab_pin.sym} 20 5640 0 1 {name=l346 lab=slow_pending}
C {lab_pin.sym} 20 5700 0 1 {name=l347 lab=slow_nand}
C {lab_pin.sym} 20 5670 0 1 {name=l348 lab=vss}
T {high while UP is high} -40 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 5670 0 0 {name=M86 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5670 0 0 {name=l349 lab=up_pre}
C {lab_pin.sym} 280 5640 0 1 {name=l350 lab=slow_nand}
C {lab_pin.sym} 280 5700 0 1 {name=l351 lab=vss}
C {lab_pin.sym} 280 5670 0 1 {name=l352 lab=vss}
T {weak: a recharging node reads low} 220 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5670 0 0 {name=M87 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 5670 0 0 {name=l353 lab=up_b}
C {lab_pin.sym} 540 5640 0 1 {name=l354 lab=vdd}
C {lab_pin.sym} 540 5700 0 1 {name=l355 lab=slow_pending}
C {lab_pin.sym} 540 5670 0 1 {name=l356 lab=vdd}
T {minimum size} 480 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 5670 0 0 {name=M88 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 5670 0 0 {name=l357 lab=up_pre}
C {lab_pin.sym} 800 5640 0 1 {name=l358 lab=vdd}
C {lab_pin.sym} 800 5700 0 1 {name=l359 lab=slow_pending}
C {lab_pin.sym} 800 5670 0 1 {name=l360 lab=vdd}
T {strong: high threshold on the precharge} 740 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 5670 0 0 {name=M89 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5670 0 0 {name=l361 lab=ref}
C {lab_pin.sym} 1060 5640 0 1 {name=l362 lab=ref_b}
C {lab_pin.sym} 1060 5700 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 1060 5670 0 1 {name=l364 lab=vss}
T {local clock complement} 1000 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 5670 0 0 {name=M90 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5670 0 0 {name=l365 lab=ref}
C {lab_pin.sym} 1320 5640 0 1 {name=l366 lab=vdd}
C {lab_pin.sym} 1320 5700 0 1 {name=l367 lab=ref_b}
C {lab_pin.sym} 1320 5670 0 1 {name=l368 lab=vdd}
T {twice the NMOS} 1260 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5670 0 0 {name=M91 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5670 0 0 {name=l369 lab=ref_b}
C {lab_pin.sym} 1580 5640 0 1 {name=l370 lab=slow_master}
C {lab_pin.sym} 1580 5700 0 1 {name=l371 lab=slow_n}
C {lab_pin.sym} 1580 5670 0 1 {name=l372 lab=vss}
T {master, open while clock low} 1520 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 5670 0 0 {name=M92 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 5670 0 0 {name=l373 lab=slow_pending}
C {lab_pin.sym} 1840 5640 0 1 {name=l374 lab=slow_n}
C {lab_pin.sym} 1840 5700 0 1 {name=l375 lab=vss}
C {lab_pin.sym} 1840 5670 0 1 {name=l376 lab=vss}
T {minimum size} 1780 5590 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5900 0 0 {name=M93 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 5900 0 0 {name=l377 lab=ref}
C {lab_pin.sym} 20 5870 0 1 {name=l378 lab=slow_p}
C {lab_pin.sym} 20 5930 0 1 {name=l379 lab=slow_master}
C {lab_pin.sym} 20 5900 0 1 {name=l380 lab=vdd}
T {minimum size} -40 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 5900 0 0 {name=M94 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 5900 0 0 {name=l381 lab=slow_pending}
C {lab_pin.sym} 280 5870 0 1 {name=l382 lab=vdd}
C {lab_pin.sym} 280 5930 0 1 {name=l383 lab=slow_p}
C {lab_pin.sym} 280 5900 0 1 {name=l384 lab=vdd}
T {minimum size} 220 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5900 0 0 {name=M95 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 5900 0 0 {name=l385 lab=ref}
C {lab_pin.sym} 540 5870 0 1 {name=l386 lab=slow_hit}
C {lab_pin.sym} 540 5930 0 1 {name=l387 lab=slow_slave_n}
C {lab_pin.sym} 540 5900 0 1 {name=l388 lab=vss}
T {slave, open while clock high} 480 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 5900 0 0 {name=M96 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 5900 0 0 {name=l389 lab=slow_master}
C {lab_pin.sym} 800 5870 0 1 {name=l390 lab=slow_slave_n}
C {lab_pin.sym} 800 5930 0 1 {name=l391 lab=vss}
C {lab_pin.sym} 800 5900 0 1 {name=l392 lab=vss}
T {minimum size} 740 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 5900 0 0 {name=M97 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 5900 0 0 {name=l393 lab=ref_b}
C {lab_pin.sym} 1060 5870 0 1 {name=l394 lab=slow_slave_p}
C {lab_pin.sym} 1060 5930 0 1 {name=l395 lab=slow_hit}
C {lab_pin.sym} 1060 5900 0 1 {name=l396 lab=vdd}
T {minimum size} 1000 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 5900 0 0 {name=M98 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 5900 0 0 {name=l397 lab=slow_master}
C {lab_pin.sym} 1320 5870 0 1 {name=l398 lab=vdd}
C {lab_pin.sym} 1320 5930 0 1 {name=l399 lab=slow_slave_p}
C {lab_pin.sym} 1320 5900 0 1 {name=l400 lab=vdd}
T {minimum size} 1260 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 5900 0 0 {name=M99 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 5900 0 0 {name=l401 lab=slow_hold}
C {lab_pin.sym} 1580 5870 0 1 {name=l402 lab=slow_seen}
C {lab_pin.sym} 1580 5930 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 1580 5900 0 1 {name=l404 lab=vss}
T {output drives 30 fF} 1520 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 5900 0 0 {name=M100 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 5900 0 0 {name=l405 lab=slow_hold}
C {lab_pin.sym} 1840 5870 0 1 {name=l406 lab=vdd}
C {lab_pin.sym} 1840 5930 0 1 {name=l407 lab=slow_seen}
C {lab_pin.sym} 1840 5900 0 1 {name=l408 lab=vdd}
T {twice the NMOS} 1780 5820 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6130 0 0 {name=M101 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 6130 0 0 {name=l409 lab=slow_seen}
C {lab_pin.sym} 20 6100 0 1 {name=l410 lab=slow_hold}
C {lab_pin.sym} 20 6160 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 20 6130 0 1 {name=l412 lab=vss}
T {weak keeper, short pulse sets it} -40 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 6130 0 0 {name=M102 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 6130 0 0 {name=l413 lab=slow_seen}
C {lab_pin.sym} 280 6100 0 1 {name=l414 lab=vdd}
C {lab_pin.sym} 280 6160 0 1 {name=l415 lab=slow_hold}
C {lab_pin.sym} 280 6130 0 1 {name=l416 lab=vdd}
T {weak keeper} 220 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6130 0 0 {name=M103 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 6130 0 0 {name=l417 lab=clr}
C {lab_pin.sym} 540 6100 0 1 {name=l418 lab=slow_seen}
C {lab_pin.sym} 540 6160 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 540 6130 0 1 {name=l420 lab=vss}
T {clr beats the output PMOS} 480 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 6130 0 0 {name=M104 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 6130 0 0 {name=l421 lab=slow_hit}
C {lab_pin.sym} 800 6100 0 1 {name=l422 lab=slow_hold}
C {lab_pin.sym} 800 6160 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 800 6130 0 1 {name=l424 lab=vss}
T {set, beats the keeper} 740 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6130 0 0 {name=M105 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6130 0 0 {name=l425 lab=dn_b}
C {lab_pin.sym} 1060 6100 0 1 {name=l426 lab=fast_pending}
C {lab_pin.sym} 1060 6160 0 1 {name=l427 lab=fast_nand}
C {lab_pin.sym} 1060 6130 0 1 {name=l428 lab=vss}
T {high while DN is high} 1000 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 6130 0 0 {name=M106 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 6130 0 0 {name=l429 lab=dn_pre}
C {lab_pin.sym} 1320 6100 0 1 {name=l430 lab=fast_nand}
C {lab_pin.sym} 1320 6160 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 1320 6130 0 1 {name=l432 lab=vss}
T {weak: a recharging node reads low} 1260 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 6130 0 0 {name=M107 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1540 6130 0 0 {name=l433 lab=dn_b}
C {lab_pin.sym} 1580 6100 0 1 {name=l434 lab=vdd}
C {lab_pin.sym} 1580 6160 0 1 {name=l435 lab=fast_pending}
C {lab_pin.sym} 1580 6130 0 1 {name=l436 lab=vdd}
T {minimum size} 1520 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 6130 0 0 {name=M108 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1800 6130 0 0 {name=l437 lab=dn_pre}
C {lab_pin.sym} 1840 6100 0 1 {name=l438 lab=vdd}
C {lab_pin.sym} 1840 6160 0 1 {name=l439 lab=fast_pending}
C {lab_pin.sym} 1840 6130 0 1 {name=l440 lab=vdd}
T {strong: high threshold on the precharge} 1780 6050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6360 0 0 {name=M109 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 6360 0 0 {name=l441 lab=div}
C {lab_pin.sym} 20 6330 0 1 {name=l442 lab=div_b}
C {lab_pin.sym} 20 6390 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 20 6360 0 1 {name=l444 lab=vss}
T {local clock complement} -40 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 6360 0 0 {name=M110 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 6360 0 0 {name=l445 lab=div}
C {lab_pin.sym} 280 6330 0 1 {name=l446 lab=vdd}
C {lab_pin.sym} 280 6390 0 1 {name=l447 lab=div_b}
C {lab_pin.sym} 280 6360 0 1 {name=l448 lab=vdd}
T {twice the NMOS} 220 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6360 0 0 {name=M111 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 6360 0 0 {name=l449 lab=div_b}
C {lab_pin.sym} 540 6330 0 1 {name=l450 lab=fast_master}
C {lab_pin.sym} 540 6390 0 1 {name=l451 lab=fast_n}
C {lab_pin.sym} 540 6360 0 1 {name=l452 lab=vss}
T {master, open while clock low} 480 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 6360 0 0 {name=M112 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 6360 0 0 {name=l453 lab=fast_pending}
C {lab_pin.sym} 800 6330 0 1 {name=l454 lab=fast_n}
C {lab_pin.sym} 800 6390 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 800 6360 0 1 {name=l456 lab=vss}
T {minimum size} 740 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 6360 0 0 {name=M113 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 6360 0 0 {name=l457 lab=div}
C {lab_pin.sym} 1060 6330 0 1 {name=l458 lab=fast_p}
C {lab_pin.sym} 1060 6390 0 1 {name=l459 lab=fast_master}
C {lab_pin.sym} 1060 6360 0 1 {name=l460 lab=vdd}
T {minimum size} 1000 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 6360 0 0 {name=M114 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6360 0 0 {name=l461 lab=fast_pending}
C {lab_pin.sym} 1320 6330 0 1 {name=l462 lab=vdd}
C {lab_pin.sym} 1320 6390 0 1 {name=l463 lab=fast_p}
C {lab_pin.sym} 1320 6360 0 1 {name=l464 lab=vdd}
T {minimum size} 1260 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6360 0 0 {name=M115 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 6360 0 0 {name=l465 lab=div}
C {lab_pin.sym} 1580 6330 0 1 {name=l466 lab=fast_hit}
C {lab_pin.sym} 1580 6390 0 1 {name=l467 lab=fast_slave_n}
C {lab_pin.sym} 1580 6360 0 1 {name=l468 lab=vss}
T {slave, open while clock high} 1520 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 6360 0 0 {name=M116 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 6360 0 0 {name=l469 lab=fast_master}
C {lab_pin.sym} 1840 6330 0 1 {name=l470 lab=fast_slave_n}
C {lab_pin.sym} 1840 6390 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 1840 6360 0 1 {name=l472 lab=vss}
T {minimum size} 1780 6280 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 6590 0 0 {name=M117 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 6590 0 0 {name=l473 lab=div_b}
C {lab_pin.sym} 20 6560 0 1 {name=l474 lab=fast_slave_p}
C {lab_pin.sym} 20 6620 0 1 {name=l475 lab=fast_hit}
C {lab_pin.sym} 20 6590 0 1 {name=l476 lab=vdd}
T {minimum size} -40 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 6590 0 0 {name=M118 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 6590 0 0 {name=l477 lab=fast_master}
C {lab_pin.sym} 280 6560 0 1 {name=l478 lab=vdd}
C {lab_pin.sym} 280 6620 0 1 {name=l479 lab=fast_slave_p}
C {lab_pin.sym} 280 6590 0 1 {name=l480 lab=vdd}
T {minimum size} 220 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6590 0 0 {name=M119 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 6590 0 0 {name=l481 lab=fast_hold}
C {lab_pin.sym} 540 6560 0 1 {name=l482 lab=fast_seen}
C {lab_pin.sym} 540 6620 0 1 {name=l483 lab=vss}
C {lab_pin.sym} 540 6590 0 1 {name=l484 lab=vss}
T {output drives 30 fF} 480 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 6590 0 0 {name=M120 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 6590 0 0 {name=l485 lab=fast_hold}
C {lab_pin.sym} 800 6560 0 1 {name=l486 lab=vdd}
C {lab_pin.sym} 800 6620 0 1 {name=l487 lab=fast_seen}
C {lab_pin.sym} 800 6590 0 1 {name=l488 lab=vdd}
T {twice the NMOS} 740 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 6590 0 0 {name=M121 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6590 0 0 {name=l489 lab=fast_seen}
C {lab_pin.sym} 1060 6560 0 1 {name=l490 lab=fast_hold}
C {lab_pin.sym} 1060 6620 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 1060 6590 0 1 {name=l492 lab=vss}
T {weak keeper, short pulse sets it} 1000 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 6590 0 0 {name=M122 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 6590 0 0 {name=l493 lab=fast_seen}
C {lab_pin.sym} 1320 6560 0 1 {name=l494 lab=vdd}
C {lab_pin.sym} 1320 6620 0 1 {name=l495 lab=fast_hold}
C {lab_pin.sym} 1320 6590 0 1 {name=l496 lab=vdd}
T {weak keeper} 1260 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 6590 0 0 {name=M123 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 6590 0 0 {name=l497 lab=clr}
C {lab_pin.sym} 1580 6560 0 1 {name=l498 lab=fast_seen}
C {lab_pin.sym} 1580 6620 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 1580 6590 0 1 {name=l500 lab=vss}
T {clr beats the output PMOS} 1520 6510 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 6590 0 0 {name=M124 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1800 6590 0 0 {name=l501 lab=fast_hit}
C {lab_pin.sym} 1840 6560 0 1 {name=l502 lab=fast_hold}
C {lab_pin.sym} 1840 6620 0 1 {name=l503 lab=vss}
C {lab_pin.sym} 1840 6590 0 1 {name=l504 lab=vss}
T {set, beats the keeper} 1780 6510 0 0 0.16 0.16 {}
