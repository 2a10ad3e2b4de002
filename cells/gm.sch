v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vsp}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=vsn}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=pul}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=clk_s}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=vctrl}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=vref_win}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=vref_trim}
C {opin.sym} -400 -160 0 0 {name=p9 lab=win_out}
C {opin.sym} -400 -130 0 0 {name=p10 lab=trim_cmp}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.5u w=2u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
T {50 uA in, five units} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MT1 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {30 uA a side, always on} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=src1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MT2 l=0.5u w=2u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=src2}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair small against 150 fF hold} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pd1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vsp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=src1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pd2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vsn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=src2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RD w=1e-6 l=89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {g_m = 2/(R + 2/gm) = 72 uS} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=src1}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=src2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer to the mirrors while pul is high} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=drn1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=pul}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=pd1}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MS2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=drn2}
C {lab_pin.sym} 380 260 0 0 {name=l28 lab=pul}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=pd2}
C {lab_pin.sym} 420 260 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd otherwise} 840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l32 lab=pulb}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=pd1}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1180 260 0 0 {name=l36 lab=pulb}
C {lab_pin.sym} 1220 290 0 0 {name=l37 lab=pd2}
C {lab_pin.sym} 1220 260 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 260 0 0 {name=MIP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l39 lab=pulb}
C {lab_pin.sym} 1580 260 0 0 {name=l40 lab=pul}
C {lab_pin.sym} 1620 230 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1620 260 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MIN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 230 0 0 {name=l43 lab=pulb}
C {lab_pin.sym} 1980 260 0 0 {name=l44 lab=pul}
C {lab_pin.sym} 2020 290 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 2020 260 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=drn1}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=drn1}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP2 l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l51 lab=drn2}
C {lab_pin.sym} 380 520 0 0 {name=l52 lab=drn2}
C {lab_pin.sym} 420 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MPO l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {push} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 780 520 0 0 {name=l56 lab=drn2}
C {lab_pin.sym} 820 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPX l=0.5u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 550 0 0 {name=l59 lab=pullin}
C {lab_pin.sym} 1180 520 0 0 {name=l60 lab=drn1}
C {lab_pin.sym} 1220 490 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1220 520 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 520 0 0 {name=RC w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {drop sets the cascode headroom} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 490 0 0 {name=l63 lab=pullin}
C {lab_pin.sym} 1600 550 0 0 {name=l64 lab=pullgate}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 520 0 0 {name=MNXC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 490 0 0 {name=l65 lab=pullgate}
C {lab_pin.sym} 1980 520 0 0 {name=l66 lab=pullin}
C {lab_pin.sym} 2020 550 0 0 {name=l67 lab=pullmid}
C {lab_pin.sym} 2020 520 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNX l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l69 lab=pullmid}
C {lab_pin.sym} -20 780 0 0 {name=l70 lab=pullgate}
C {lab_pin.sym} 20 810 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=MNOC l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pull, cascoded} 440 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 750 0 0 {name=l73 lab=vctrl}
C {lab_pin.sym} 380 780 0 0 {name=l74 lab=pullin}
C {lab_pin.sym} 420 810 0 0 {name=l75 lab=pullout}
C {lab_pin.sym} 420 780 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 780 0 0 {name=MNO l=0.5u w=1.945u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2.8 % narrow to null the offset} 840 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 750 0 0 {name=l77 lab=pullout}
C {lab_pin.sym} 780 780 0 0 {name=l78 lab=pullgate}
C {lab_pin.sym} 820 810 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 820 780 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MWT1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window replica pair, 5 uA a side} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 0 {name=l81 lab=wsrc1}
C {lab_pin.sym} 1180 780 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1220 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MWT2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l85 lab=wsrc2}
C {lab_pin.sym} 1580 780 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1620 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=MWP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {degenerated, so the threshold ignores the common mode} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 750 0 0 {name=l89 lab=wq1}
C {lab_pin.sym} 1980 780 0 0 {name=l90 lab=vsp}
C {lab_pin.sym} 2020 810 0 0 {name=l91 lab=wsrc1}
C {lab_pin.sym} 2020 780 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MWP2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=wq2}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=vsn}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=wsrc2}
C {lab_pin.sym} 20 1040 0 0 {name=l96 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1040 0 0 {name=RWD w=0.5e-6 l=124e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1010 0 0 {name=l97 lab=wsrc1}
C {lab_pin.sym} 400 1070 0 0 {name=l98 lab=wsrc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MRT1 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
T {reference pair on vref_win and the tap, doubled} 840 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1010 0 0 {name=l99 lab=rsrc1}
C {lab_pin.sym} 780 1040 0 0 {name=l100 lab=ibias}
C {lab_pin.sym} 820 1070 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1040 0 0 {name=MRT2 l=0.5u w=1u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1010 0 0 {name=l103 lab=rsrc2}
C {lab_pin.sym} 1180 1040 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 1220 1070 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1220 1040 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MRP1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one reference load per latch, so kicks match} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1010 0 0 {name=l107 lab=wqr1}
C {lab_pin.sym} 1580 1040 0 0 {name=l108 lab=vref_win}
C {lab_pin.sym} 1620 1070 0 0 {name=l109 lab=rsrc1}
C {lab_pin.sym} 1620 1040 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MRP3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l111 lab=wqr2}
C {lab_pin.sym} 1980 1040 0 0 {name=l112 lab=vref_win}
C {lab_pin.sym} 2020 1070 0 0 {name=l113 lab=rsrc1}
C {lab_pin.sym} 2020 1040 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MRP2 l=0.5u w=2u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l116 lab=wlo}
C {lab_pin.sym} 20 1330 0 0 {name=l117 lab=rsrc2}
C {lab_pin.sym} 20 1300 0 0 {name=l118 lab=vss}
C {sg13g2_pr/rppd.sym} 400 1300 0 0 {name=RRD w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {half of RWD} 440 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1270 0 0 {name=l119 lab=rsrc1}
C {lab_pin.sym} 400 1330 0 0 {name=l120 lab=rsrc2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1300 0 0 {name=MLQ1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode loads settle in tens of ps} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1330 0 0 {name=l121 lab=wq1}
C {lab_pin.sym} 780 1300 0 0 {name=l122 lab=wq1}
C {lab_pin.sym} 820 1270 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 820 1300 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MLQ2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1330 0 0 {name=l125 lab=wq2}
C {lab_pin.sym} 1180 1300 0 0 {name=l126 lab=wq2}
C {lab_pin.sym} 1220 1270 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1220 1300 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MLQR1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l129 lab=wqr1}
C {lab_pin.sym} 1580 1300 0 0 {name=l130 lab=wqr1}
C {lab_pin.sym} 1620 1270 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} 1620 1300 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1300 0 0 {name=MLQR2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 0 {name=l133 lab=wqr2}
C {lab_pin.sym} 1980 1300 0 0 {name=l134 lab=wqr2}
C {lab_pin.sym} 2020 1270 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 2020 1300 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=MWHT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high side, decides at the fall of pul} 40 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1530 0 0 {name=l137 lab=whtail}
C {lab_pin.sym} -20 1560 0 0 {name=l138 lab=pulb}
C {lab_pin.sym} 20 1590 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 20 1560 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1560 0 0 {name=MWHL0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l141 lab=whl}
C {lab_pin.sym} 380 1560 0 0 {name=l142 lab=wqr1}
C {lab_pin.sym} 420 1590 0 0 {name=l143 lab=whtail}
C {lab_pin.sym} 420 1560 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1560 0 0 {name=MWHR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1530 0 0 {name=l145 lab=whr}
C {lab_pin.sym} 780 1560 0 0 {name=l146 lab=wq1}
C {lab_pin.sym} 820 1590 0 0 {name=l147 lab=whtail}
C {lab_pin.sym} 820 1560 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MWHNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l149 lab=above}
C {lab_pin.sym} 1180 1560 0 0 {name=l150 lab=notabove}
C {lab_pin.sym} 1220 1590 0 0 {name=l151 lab=whl}
C {lab_pin.sym} 1220 1560 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MWHNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l153 lab=notabove}
C {lab_pin.sym} 1580 1560 0 0 {name=l154 lab=above}
C {lab_pin.sym} 1620 1590 0 0 {name=l155 lab=whr}
C {lab_pin.sym} 1620 1560 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1560 0 0 {name=MWHPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1590 0 0 {name=l157 lab=above}
C {lab_pin.sym} 1980 1560 0 0 {name=l158 lab=notabove}
C {lab_pin.sym} 2020 1530 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2020 1560 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MWHPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l161 lab=notabove}
C {lab_pin.sym} -20 1820 0 0 {name=l162 lab=above}
C {lab_pin.sym} 20 1790 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1820 0 0 {name=MWHSL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l165 lab=above}
C {lab_pin.sym} 380 1820 0 0 {name=l166 lab=pulb}
C {lab_pin.sym} 420 1790 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 420 1820 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MWHSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l169 lab=notabove}
C {lab_pin.sym} 780 1820 0 0 {name=l170 lab=pulb}
C {lab_pin.sym} 820 1790 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 820 1820 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1820 0 0 {name=MWLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low side} 1240 1750 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1790 0 0 {name=l173 lab=wltail}
C {lab_pin.sym} 1180 1820 0 0 {name=l174 lab=pulb}
C {lab_pin.sym} 1220 1850 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 1220 1820 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1820 0 0 {name=MWLL0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1790 0 0 {name=l177 lab=wll}
C {lab_pin.sym} 1580 1820 0 0 {name=l178 lab=wqr2}
C {lab_pin.sym} 1620 1850 0 0 {name=l179 lab=wltail}
C {lab_pin.sym} 1620 1820 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1820 0 0 {name=MWLR0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1790 0 0 {name=l181 lab=wlr}
C {lab_pin.sym} 1980 1820 0 0 {name=l182 lab=wq2}
C {lab_pin.sym} 2020 1850 0 0 {name=l183 lab=wltail}
C {lab_pin.sym} 2020 1820 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MWLNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l185 lab=below}
C {lab_pin.sym} -20 2080 0 0 {name=l186 lab=notbelow}
C {lab_pin.sym} 20 2110 0 0 {name=l187 lab=wll}
C {lab_pin.sym} 20 2080 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2080 0 0 {name=MWLNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l189 lab=notbelow}
C {lab_pin.sym} 380 2080 0 0 {name=l190 lab=below}
C {lab_pin.sym} 420 2110 0 0 {name=l191 lab=wlr}
C {lab_pin.sym} 420 2080 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2080 0 0 {name=MWLPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2110 0 0 {name=l193 lab=below}
C {lab_pin.sym} 780 2080 0 0 {name=l194 lab=notbelow}
C {lab_pin.sym} 820 2050 0 0 {name=l195 lab=vdd}
C {lab_pin.sym} 820 2080 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2080 0 0 {name=MWLPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2110 0 0 {name=l197 lab=notbelow}
C {lab_pin.sym} 1180 2080 0 0 {name=l198 lab=below}
C {lab_pin.sym} 1220 2050 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1220 2080 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2080 0 0 {name=MWLSL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l201 lab=below}
C {lab_pin.sym} 1580 2080 0 0 {name=l202 lab=pulb}
C {lab_pin.sym} 1620 2050 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} 1620 2080 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2080 0 0 {name=MWLSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2110 0 0 {name=l205 lab=notbelow}
C {lab_pin.sym} 1980 2080 0 0 {name=l206 lab=pulb}
C {lab_pin.sym} 2020 2050 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 2020 2080 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 2340 0 0 {name=RW1 w=0.5e-6 l=184e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tap 0.3 V under vref_win sets the threshold} 40 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2310 0 0 {name=l209 lab=vref_win}
C {lab_pin.sym} 0 2370 0 0 {name=l210 lab=wlo}
C {sg13g2_pr/rppd.sym} 400 2340 0 0 {name=RW2 w=0.5e-6 l=399e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 2310 0 0 {name=l211 lab=wlo}
C {lab_pin.sym} 400 2370 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 2340 0 0 {name=CW model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {soaks up the latch kick on the tap} 840 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 2310 0 0 {name=l213 lab=wlo}
C {lab_pin.sym} 800 2370 0 0 {name=l214 lab=vss}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1200 2340 0 0 {name=xwin VDD=vdd VSS=vss prefix=sg13g2_}
T {set when both sides say inside} 1240 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 2300 0 0 {name=l215 lab=notabove}
C {lab_pin.sym} 1120 2340 0 0 {name=l216 lab=notbelow}
C {lab_pin.sym} 1120 2380 0 0 {name=l217 lab=winb}
C {lab_pin.sym} 1280 2340 0 0 {name=l218 lab=win_out}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1600 2340 0 0 {name=xwinb VDD=vdd VSS=vss prefix=sg13g2_}
T {reset when either side says outside} 1640 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1540 2300 0 0 {name=l219 lab=above}
C {lab_pin.sym} 1540 2340 0 0 {name=l220 lab=below}
C {lab_pin.sym} 1540 2380 0 0 {name=l221 lab=win_out}
C {lab_pin.sym} 1660 2340 0 0 {name=l222 lab=winb}
