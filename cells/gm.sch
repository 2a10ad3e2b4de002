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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair small against 150 fF hold} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=pd1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=vsp}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=src1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=pd2}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=vsn}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=src2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RD w=1e-6 l=89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {g_m = 2/(R + 2/gm) = 72 uS} 2040 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=l21 lab=src1}
C {lab_pin.sym} 2000 30 0 0 {name=l22 lab=src2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MS1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {steer to the mirrors while pul is high} 40 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=drn1}
C {lab_pin.sym} -20 260 0 0 {name=l24 lab=pul}
C {lab_pin.sym} 20 290 0 0 {name=l25 lab=pd1}
C {lab_pin.sym} 20 260 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 260 0 0 {name=MS2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=drn2}
C {lab_pin.sym} 380 260 0 0 {name=l28 lab=pul}
C {lab_pin.sym} 420 290 0 0 {name=l29 lab=pd2}
C {lab_pin.sym} 420 260 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MD1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump to vdd otherwise} 840 190 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 780 260 0 0 {name=l32 lab=pulb}
C {lab_pin.sym} 820 290 0 0 {name=l33 lab=pd1}
C {lab_pin.sym} 820 260 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MD2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=MP1 l=0.25u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l47 lab=drn1}
C {lab_pin.sym} -20 520 0 0 {name=l48 lab=drn1}
C {lab_pin.sym} 20 490 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 520 0 0 {name=MP2 l=0.25u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 550 0 0 {name=l51 lab=drn2}
C {lab_pin.sym} 380 520 0 0 {name=l52 lab=drn2}
C {lab_pin.sym} 420 490 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 420 520 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 520 0 0 {name=MPO l=0.25u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {push} 840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 550 0 0 {name=l55 lab=vctrl}
C {lab_pin.sym} 780 520 0 0 {name=l56 lab=drn2}
C {lab_pin.sym} 820 490 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 820 520 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 520 0 0 {name=MPX l=0.25u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 780 0 0 {name=MWT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {window preamp: replica pair, 10 uA a side} 1240 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 750 0 0 {name=l81 lab=wsrc1}
C {lab_pin.sym} 1180 780 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 1220 810 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 780 0 0 {name=MWT2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 750 0 0 {name=l85 lab=wsrc2}
C {lab_pin.sym} 1580 780 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 1620 810 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1620 780 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 780 0 0 {name=MW1A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {each side split in two, one half per latch} 2040 710 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 750 0 0 {name=l89 lab=wla}
C {lab_pin.sym} 1980 780 0 0 {name=l90 lab=vsp}
C {lab_pin.sym} 2020 810 0 0 {name=l91 lab=wsrc1}
C {lab_pin.sym} 2020 780 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=MW1B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l93 lab=wld}
C {lab_pin.sym} -20 1040 0 0 {name=l94 lab=vsp}
C {lab_pin.sym} 20 1070 0 0 {name=l95 lab=wsrc1}
C {lab_pin.sym} 20 1040 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1040 0 0 {name=MW2A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1010 0 0 {name=l97 lab=wlb}
C {lab_pin.sym} 380 1040 0 0 {name=l98 lab=vsn}
C {lab_pin.sym} 420 1070 0 0 {name=l99 lab=wsrc2}
C {lab_pin.sym} 420 1040 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1040 0 0 {name=MW2B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1010 0 0 {name=l101 lab=wlc}
C {lab_pin.sym} 780 1040 0 0 {name=l102 lab=vsn}
C {lab_pin.sym} 820 1070 0 0 {name=l103 lab=wsrc2}
C {lab_pin.sym} 820 1040 0 0 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1040 0 0 {name=RWD w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {degenerated, so the threshold ignores the common mode} 1240 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1010 0 0 {name=l105 lab=wsrc1}
C {lab_pin.sym} 1200 1070 0 0 {name=l106 lab=wsrc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1040 0 0 {name=MRT1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference pair, the same on vref_win and the tap} 1640 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 1010 0 0 {name=l107 lab=rsrc1}
C {lab_pin.sym} 1580 1040 0 0 {name=l108 lab=ibias}
C {lab_pin.sym} 1620 1070 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1620 1040 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1040 0 0 {name=MRT2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1010 0 0 {name=l111 lab=rsrc2}
C {lab_pin.sym} 1980 1040 0 0 {name=l112 lab=ibias}
C {lab_pin.sym} 2020 1070 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 2020 1040 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MR1A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l115 lab=wlb}
C {lab_pin.sym} -20 1300 0 0 {name=l116 lab=vref_win}
C {lab_pin.sym} 20 1330 0 0 {name=l117 lab=rsrc1}
C {lab_pin.sym} 20 1300 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1300 0 0 {name=MR1B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l119 lab=wld}
C {lab_pin.sym} 380 1300 0 0 {name=l120 lab=vref_win}
C {lab_pin.sym} 420 1330 0 0 {name=l121 lab=rsrc1}
C {lab_pin.sym} 420 1300 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1300 0 0 {name=MR2A l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1270 0 0 {name=l123 lab=wla}
C {lab_pin.sym} 780 1300 0 0 {name=l124 lab=wlo}
C {lab_pin.sym} 820 1330 0 0 {name=l125 lab=rsrc2}
C {lab_pin.sym} 820 1300 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1300 0 0 {name=MR2B l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1270 0 0 {name=l127 lab=wlc}
C {lab_pin.sym} 1180 1300 0 0 {name=l128 lab=wlo}
C {lab_pin.sym} 1220 1330 0 0 {name=l129 lab=rsrc2}
C {lab_pin.sym} 1220 1300 0 0 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1300 0 0 {name=RRD w=0.5e-6 l=62e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 1270 0 0 {name=l131 lab=rsrc1}
C {lab_pin.sym} 1600 1330 0 0 {name=l132 lab=rsrc2}
C {sg13g2_pr/rppd.sym} 2000 1300 0 0 {name=RLA w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {loads sum signal and reference currents, 0.9 V common mode} 2040 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1270 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 2000 1330 0 0 {name=l134 lab=wla}
C {sg13g2_pr/rppd.sym} 0 1560 0 0 {name=RLB w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 0 1590 0 0 {name=l136 lab=wlb}
C {sg13g2_pr/rppd.sym} 400 1560 0 0 {name=RLC w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1530 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 400 1590 0 0 {name=l138 lab=wlc}
C {sg13g2_pr/rppd.sym} 800 1560 0 0 {name=RLD w=0.5e-6 l=29e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1530 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 800 1590 0 0 {name=l140 lab=wld}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MWHT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {high side, decides at the fall of pul} 1240 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1530 0 0 {name=l141 lab=whtail}
C {lab_pin.sym} 1180 1560 0 0 {name=l142 lab=pulb}
C {lab_pin.sym} 1220 1590 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1220 1560 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MWHL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1530 0 0 {name=l145 lab=whl}
C {lab_pin.sym} 1580 1560 0 0 {name=l146 lab=wlb}
C {lab_pin.sym} 1620 1590 0 0 {name=l147 lab=whtail}
C {lab_pin.sym} 1620 1560 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=MWHR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 0 {name=l149 lab=whr}
C {lab_pin.sym} 1980 1560 0 0 {name=l150 lab=wla}
C {lab_pin.sym} 2020 1590 0 0 {name=l151 lab=whtail}
C {lab_pin.sym} 2020 1560 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MWHNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l153 lab=above}
C {lab_pin.sym} -20 1820 0 0 {name=l154 lab=notabove}
C {lab_pin.sym} 20 1850 0 0 {name=l155 lab=whl}
C {lab_pin.sym} 20 1820 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1820 0 0 {name=MWHNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1790 0 0 {name=l157 lab=notabove}
C {lab_pin.sym} 380 1820 0 0 {name=l158 lab=above}
C {lab_pin.sym} 420 1850 0 0 {name=l159 lab=whr}
C {lab_pin.sym} 420 1820 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1820 0 0 {name=MWHPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l161 lab=above}
C {lab_pin.sym} 780 1820 0 0 {name=l162 lab=notabove}
C {lab_pin.sym} 820 1790 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 820 1820 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1820 0 0 {name=MWHPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1850 0 0 {name=l165 lab=notabove}
C {lab_pin.sym} 1180 1820 0 0 {name=l166 lab=above}
C {lab_pin.sym} 1220 1790 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1220 1820 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1820 0 0 {name=MWHSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 0 {name=l169 lab=above}
C {lab_pin.sym} 1580 1820 0 0 {name=l170 lab=pulb}
C {lab_pin.sym} 1620 1790 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 1620 1820 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1820 0 0 {name=MWHSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1850 0 0 {name=l173 lab=notabove}
C {lab_pin.sym} 1980 1820 0 0 {name=l174 lab=pulb}
C {lab_pin.sym} 2020 1790 0 0 {name=l175 lab=vdd}
C {lab_pin.sym} 2020 1820 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=MWHIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inner nodes reset too, or a 0.25 ns reset leaves memory} 40 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2110 0 0 {name=l177 lab=whl}
C {lab_pin.sym} -20 2080 0 0 {name=l178 lab=pulb}
C {lab_pin.sym} 20 2050 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2080 0 0 {name=MWHIR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2110 0 0 {name=l181 lab=whr}
C {lab_pin.sym} 380 2080 0 0 {name=l182 lab=pulb}
C {lab_pin.sym} 420 2050 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 420 2080 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2080 0 0 {name=MWLT l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low side} 840 2010 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2050 0 0 {name=l185 lab=wltail}
C {lab_pin.sym} 780 2080 0 0 {name=l186 lab=pulb}
C {lab_pin.sym} 820 2110 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 820 2080 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2080 0 0 {name=MWLL0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=l189 lab=wll}
C {lab_pin.sym} 1180 2080 0 0 {name=l190 lab=wld}
C {lab_pin.sym} 1220 2110 0 0 {name=l191 lab=wltail}
C {lab_pin.sym} 1220 2080 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2080 0 0 {name=MWLR0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2050 0 0 {name=l193 lab=wlr}
C {lab_pin.sym} 1580 2080 0 0 {name=l194 lab=wlc}
C {lab_pin.sym} 1620 2110 0 0 {name=l195 lab=wltail}
C {lab_pin.sym} 1620 2080 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2080 0 0 {name=MWLNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=l197 lab=below}
C {lab_pin.sym} 1980 2080 0 0 {name=l198 lab=notbelow}
C {lab_pin.sym} 2020 2110 0 0 {name=l199 lab=wll}
C {lab_pin.sym} 2020 2080 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2340 0 0 {name=MWLNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2310 0 0 {name=l201 lab=notbelow}
C {lab_pin.sym} -20 2340 0 0 {name=l202 lab=below}
C {lab_pin.sym} 20 2370 0 0 {name=l203 lab=wlr}
C {lab_pin.sym} 20 2340 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2340 0 0 {name=MWLPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l205 lab=below}
C {lab_pin.sym} 380 2340 0 0 {name=l206 lab=notbelow}
C {lab_pin.sym} 420 2310 0 0 {name=l207 lab=vdd}
C {lab_pin.sym} 420 2340 0 0 {name=l208 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2340 0 0 {name=MWLPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l209 lab=notbelow}
C {lab_pin.sym} 780 2340 0 0 {name=l210 lab=below}
C {lab_pin.sym} 820 2310 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 820 2340 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2340 0 0 {name=MWLSL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l213 lab=below}
C {lab_pin.sym} 1180 2340 0 0 {name=l214 lab=pulb}
C {lab_pin.sym} 1220 2310 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 1220 2340 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2340 0 0 {name=MWLSR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l217 lab=notbelow}
C {lab_pin.sym} 1580 2340 0 0 {name=l218 lab=pulb}
C {lab_pin.sym} 1620 2310 0 0 {name=l219 lab=vdd}
C {lab_pin.sym} 1620 2340 0 0 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2340 0 0 {name=MWLIL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inner nodes reset too, or a 0.25 ns reset leaves memory} 2040 2270 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2370 0 0 {name=l221 lab=wll}
C {lab_pin.sym} 1980 2340 0 0 {name=l222 lab=pulb}
C {lab_pin.sym} 2020 2310 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 2020 2340 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MWLIR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l225 lab=wlr}
C {lab_pin.sym} -20 2600 0 0 {name=l226 lab=pulb}
C {lab_pin.sym} 20 2570 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 20 2600 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/rppd.sym} 400 2600 0 0 {name=RW1 w=0.5e-6 l=184e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {tap 0.3 V under vref_win sets the threshold} 440 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 2570 0 0 {name=l229 lab=vref_win}
C {lab_pin.sym} 400 2630 0 0 {name=l230 lab=wlo}
C {sg13g2_pr/rppd.sym} 800 2600 0 0 {name=RW2 w=0.5e-6 l=399e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2570 0 0 {name=l231 lab=wlo}
C {lab_pin.sym} 800 2630 0 0 {name=l232 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=CW model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
T {soaks up the latch kick on the tap} 1240 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2570 0 0 {name=l233 lab=wlo}
C {lab_pin.sym} 1200 2630 0 0 {name=l234 lab=vss}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 1600 2600 0 0 {name=xwin VDD=vdd VSS=vss prefix=sg13g2_}
T {set when both sides say inside} 1640 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2560 0 0 {name=l235 lab=notabove}
C {lab_pin.sym} 1520 2600 0 0 {name=l236 lab=notbelow}
C {lab_pin.sym} 1520 2640 0 0 {name=l237 lab=winb}
C {lab_pin.sym} 1680 2600 0 0 {name=l238 lab=win_out}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2000 2600 0 0 {name=xwinb VDD=vdd VSS=vss prefix=sg13g2_}
T {reset when either side says outside} 2040 2530 0 0 0.2 0.2 {}
C {lab_pin.sym} 1940 2560 0 0 {name=l239 lab=above}
C {lab_pin.sym} 1940 2600 0 0 {name=l240 lab=below}
C {lab_pin.sym} 1940 2640 0 0 {name=l241 lab=win_out}
C {lab_pin.sym} 2060 2600 0 0 {name=l242 lab=winb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2860 0 0 {name=MKA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {peak detector on the tracked swing} 40 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2830 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} -20 2860 0 0 {name=l244 lab=vsp}
C {lab_pin.sym} 20 2890 0 0 {name=l245 lab=vpk}
C {lab_pin.sym} 20 2860 0 0 {name=l246 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2860 0 0 {name=MKB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2830 0 0 {name=l247 lab=vdd}
C {lab_pin.sym} 380 2860 0 0 {name=l248 lab=vsn}
C {lab_pin.sym} 420 2890 0 0 {name=l249 lab=vpk}
C {lab_pin.sym} 420 2860 0 0 {name=l250 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2860 0 0 {name=MKS l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA droop} 840 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 2830 0 0 {name=l251 lab=vpk}
C {lab_pin.sym} 780 2860 0 0 {name=l252 lab=ibias}
C {lab_pin.sym} 820 2890 0 0 {name=l253 lab=vss}
C {lab_pin.sym} 820 2860 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2860 0 0 {name=CPK model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
T {holds the peak through the hold and the pulse} 1240 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2830 0 0 {name=l255 lab=vpk}
C {lab_pin.sym} 1200 2890 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2860 0 0 {name=MBA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {one follower as MKA on the track common mode gives the baseline} 1640 2790 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 2830 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 1580 2860 0 0 {name=l258 lab=vcm}
C {lab_pin.sym} 1620 2890 0 0 {name=l259 lab=vbl}
C {lab_pin.sym} 1620 2860 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3120 0 0 {name=MBS l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA as MKS, so both followers run at one density} 40 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3090 0 0 {name=l265 lab=vbl}
C {lab_pin.sym} -20 3120 0 0 {name=l266 lab=ibias}
C {lab_pin.sym} 20 3150 0 0 {name=l267 lab=vss}
C {lab_pin.sym} 20 3120 0 0 {name=l268 lab=vss}
C {sg13g2_pr/rppd.sym} 400 3120 0 0 {name=RXP w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica current (peak) for the pulse, short so a code moves the charges by 0.7 to 1.1 mV} 440 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 3090 0 0 {name=l269 lab=vpk}
C {lab_pin.sym} 400 3150 0 0 {name=l270 lab=xrep}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3120 0 0 {name=MXP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3090 0 0 {name=l271 lab=xrep}
C {lab_pin.sym} 780 3120 0 0 {name=l272 lab=pul}
C {lab_pin.sym} 820 3150 0 0 {name=l273 lab=crep}
C {lab_pin.sym} 820 3120 0 0 {name=l274 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 3120 0 0 {name=RXB w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {baseline current for the pulse, subtracted} 1240 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3090 0 0 {name=l275 lab=vbl}
C {lab_pin.sym} 1200 3150 0 0 {name=l276 lab=xbl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3120 0 0 {name=MXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3090 0 0 {name=l277 lab=xbl}
C {lab_pin.sym} 1580 3120 0 0 {name=l278 lab=pul}
C {lab_pin.sym} 1620 3150 0 0 {name=l279 lab=cref}
C {lab_pin.sym} 1620 3120 0 0 {name=l280 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 3120 0 0 {name=RXR w=0.5e-6 l=250e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.6 times RX: vref_trim for half a period sets the trimmed A tau} 2040 3050 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 3090 0 0 {name=l281 lab=vref_trim}
C {lab_pin.sym} 2000 3150 0 0 {name=l282 lab=xref}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3380 0 0 {name=MXR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3350 0 0 {name=l283 lab=xref}
C {lab_pin.sym} -20 3380 0 0 {name=l284 lab=clksb}
C {lab_pin.sym} 20 3410 0 0 {name=l285 lab=cref}
C {lab_pin.sym} 20 3380 0 0 {name=l286 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 3380 0 0 {name=CREP model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 3350 0 0 {name=l287 lab=crep}
C {lab_pin.sym} 400 3410 0 0 {name=l288 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 3380 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 3350 0 0 {name=l289 lab=cref}
C {lab_pin.sym} 800 3410 0 0 {name=l290 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3380 0 0 {name=MZ1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {both caps cleared once the latch has decided} 1240 3310 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3350 0 0 {name=l291 lab=crep}
C {lab_pin.sym} 1180 3380 0 0 {name=l292 lab=repbig}
C {lab_pin.sym} 1220 3410 0 0 {name=l293 lab=vss}
C {lab_pin.sym} 1220 3380 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3380 0 0 {name=MZ2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3350 0 0 {name=l295 lab=crep}
C {lab_pin.sym} 1580 3380 0 0 {name=l296 lab=repsmall}
C {lab_pin.sym} 1620 3410 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1620 3380 0 0 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3380 0 0 {name=MZ3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3350 0 0 {name=l299 lab=cref}
C {lab_pin.sym} 1980 3380 0 0 {name=l300 lab=repbig}
C {lab_pin.sym} 2020 3410 0 0 {name=l301 lab=vss}
C {lab_pin.sym} 2020 3380 0 0 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3640 0 0 {name=MZ4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3610 0 0 {name=l303 lab=cref}
C {lab_pin.sym} -20 3640 0 0 {name=l304 lab=repsmall}
C {lab_pin.sym} 20 3670 0 0 {name=l305 lab=vss}
C {lab_pin.sym} 20 3640 0 0 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3640 0 0 {name=MCP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3670 0 0 {name=l307 lab=clksb}
C {lab_pin.sym} 380 3640 0 0 {name=l308 lab=clk_s}
C {lab_pin.sym} 420 3610 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 420 3640 0 0 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3640 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3610 0 0 {name=l311 lab=clksb}
C {lab_pin.sym} 780 3640 0 0 {name=l312 lab=clk_s}
C {lab_pin.sym} 820 3670 0 0 {name=l313 lab=vss}
C {lab_pin.sym} 820 3640 0 0 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3640 0 0 {name=MQT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PMOS-input latch, decides as clk_s rises} 1240 3570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 3670 0 0 {name=l315 lab=qtail}
C {lab_pin.sym} 1180 3640 0 0 {name=l316 lab=clksb}
C {lab_pin.sym} 1220 3610 0 0 {name=l317 lab=vdd}
C {lab_pin.sym} 1220 3640 0 0 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3640 0 0 {name=MQL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3670 0 0 {name=l319 lab=ql}
C {lab_pin.sym} 1580 3640 0 0 {name=l320 lab=crep}
C {lab_pin.sym} 1620 3610 0 0 {name=l321 lab=qtail}
C {lab_pin.sym} 1620 3640 0 0 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3640 0 0 {name=MQR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3670 0 0 {name=l323 lab=qr}
C {lab_pin.sym} 1980 3640 0 0 {name=l324 lab=cref}
C {lab_pin.sym} 2020 3610 0 0 {name=l325 lab=qtail}
C {lab_pin.sym} 2020 3640 0 0 {name=l326 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3900 0 0 {name=MQPL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3930 0 0 {name=l327 lab=repsmall}
C {lab_pin.sym} -20 3900 0 0 {name=l328 lab=repbig}
C {lab_pin.sym} 20 3870 0 0 {name=l329 lab=ql}
C {lab_pin.sym} 20 3900 0 0 {name=l330 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3900 0 0 {name=MQPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3930 0 0 {name=l331 lab=repbig}
C {lab_pin.sym} 380 3900 0 0 {name=l332 lab=repsmall}
C {lab_pin.sym} 420 3870 0 0 {name=l333 lab=qr}
C {lab_pin.sym} 420 3900 0 0 {name=l334 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3900 0 0 {name=MQNL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3870 0 0 {name=l335 lab=repsmall}
C {lab_pin.sym} 780 3900 0 0 {name=l336 lab=repbig}
C {lab_pin.sym} 820 3930 0 0 {name=l337 lab=vss}
C {lab_pin.sym} 820 3900 0 0 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3900 0 0 {name=MQNR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3870 0 0 {name=l339 lab=repbig}
C {lab_pin.sym} 1180 3900 0 0 {name=l340 lab=repsmall}
C {lab_pin.sym} 1220 3930 0 0 {name=l341 lab=vss}
C {lab_pin.sym} 1220 3900 0 0 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3900 0 0 {name=MQSL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3870 0 0 {name=l343 lab=repsmall}
C {lab_pin.sym} 1580 3900 0 0 {name=l344 lab=clksb}
C {lab_pin.sym} 1620 3930 0 0 {name=l345 lab=vss}
C {lab_pin.sym} 1620 3900 0 0 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3900 0 0 {name=MQSR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3870 0 0 {name=l347 lab=repbig}
C {lab_pin.sym} 1980 3900 0 0 {name=l348 lab=clksb}
C {lab_pin.sym} 2020 3930 0 0 {name=l349 lab=vss}
C {lab_pin.sym} 2020 3900 0 0 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4160 0 0 {name=MQIL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4130 0 0 {name=l351 lab=ql}
C {lab_pin.sym} -20 4160 0 0 {name=l352 lab=clksb}
C {lab_pin.sym} 20 4190 0 0 {name=l353 lab=vss}
C {lab_pin.sym} 20 4160 0 0 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4160 0 0 {name=MQIR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4130 0 0 {name=l355 lab=qr}
C {lab_pin.sym} 380 4160 0 0 {name=l356 lab=clksb}
C {lab_pin.sym} 420 4190 0 0 {name=l357 lab=vss}
C {lab_pin.sym} 420 4160 0 0 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4160 0 0 {name=MBGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverters keep the latch state off the comparator} 840 4090 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 4190 0 0 {name=l359 lab=bign}
C {lab_pin.sym} 780 4160 0 0 {name=l360 lab=repbig}
C {lab_pin.sym} 820 4130 0 0 {name=l361 lab=vdd}
C {lab_pin.sym} 820 4160 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4160 0 0 {name=MBGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4130 0 0 {name=l363 lab=bign}
C {lab_pin.sym} 1180 4160 0 0 {name=l364 lab=repbig}
C {lab_pin.sym} 1220 4190 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 1220 4160 0 0 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 4160 0 0 {name=MSMP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 4190 0 0 {name=l367 lab=smalln}
C {lab_pin.sym} 1580 4160 0 0 {name=l368 lab=repsmall}
C {lab_pin.sym} 1620 4130 0 0 {name=l369 lab=vdd}
C {lab_pin.sym} 1620 4160 0 0 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4160 0 0 {name=MSMN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4130 0 0 {name=l371 lab=smalln}
C {lab_pin.sym} 1980 4160 0 0 {name=l372 lab=repsmall}
C {lab_pin.sym} 2020 4190 0 0 {name=l373 lab=vss}
C {lab_pin.sym} 2020 4160 0 0 {name=l374 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 4420 0 0 {name=xtrim VDD=vdd VSS=vss prefix=sg13g2_}
T {high while the replica charge is the larger} 40 4350 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 4400 0 0 {name=l375 lab=bign}
C {lab_pin.sym} -60 4440 0 0 {name=l376 lab=trimb}
C {lab_pin.sym} 60 4420 0 0 {name=l377 lab=trim_cmp}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 400 4420 0 0 {name=xtrimb VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 340 4400 0 0 {name=l378 lab=smalln}
C {lab_pin.sym} 340 4440 0 0 {name=l379 lab=trim_cmp}
C {lab_pin.sym} 460 4420 0 0 {name=l380 lab=trimb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4680 0 0 {name=MSCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {track common mode: the held value sits on the sampler's pedestal} 40 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 4710 0 0 {name=l381 lab=scp}
C {lab_pin.sym} -20 4680 0 0 {name=l382 lab=clksb}
C {lab_pin.sym} 20 4650 0 0 {name=l383 lab=vsp}
C {lab_pin.sym} 20 4680 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4680 0 0 {name=MSCN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {smallest switch, little charge on vsp and vsn} 440 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 4710 0 0 {name=l385 lab=scn}
C {lab_pin.sym} 380 4680 0 0 {name=l386 lab=clksb}
C {lab_pin.sym} 420 4650 0 0 {name=l387 lab=vsn}
C {lab_pin.sym} 420 4680 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/rhigh.sym} 800 4680 0 0 {name=RCMP w=0.5e-6 l=33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {100 kohm of rhigh a side averages the two while tracking, short so its capacitance stays off vsp and vsn} 840 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 4650 0 0 {name=l389 lab=scp}
C {lab_pin.sym} 800 4710 0 0 {name=l390 lab=vcm}
C {sg13g2_pr/rhigh.sym} 1200 4680 0 0 {name=RCMN w=0.5e-6 l=33e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 4650 0 0 {name=l391 lab=scn}
C {lab_pin.sym} 1200 4710 0 0 {name=l392 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 1600 4680 0 0 {name=CCM model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {holds vcm over the hold, settles in about 15 ns} 1640 4610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 4650 0 0 {name=l393 lab=vcm}
C {lab_pin.sym} 1600 4710 0 0 {name=l394 lab=vss}
