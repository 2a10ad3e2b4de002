v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div16: CML-to-CMOS converter and four TSPC divide-by-2 stages} -560 -520 0 0 0.4 0.4 {}
C {ipin.sym} -520 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -520 -390 0 0 {name=p2 lab=inn}
C {opin.sym} -520 -360 0 0 {name=p3 lab=div_out}
C {iopin.sym} -520 -330 0 0 {name=p4 lab=vdd}
C {iopin.sym} -520 -300 0 0 {name=p5 lab=vss}
T {CML-to-CMOS converter} -560 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 -40 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 -10 0 1 {name=l1 lab=mirror}
C {lab_pin.sym} -540 -40 0 0 {name=l2 lab=mirror}
C {lab_pin.sym} -500 -70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -500 -40 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 160 0 0 {name=M2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 190 0 1 {name=l5 lab=amp}
C {lab_pin.sym} -540 160 0 0 {name=l6 lab=mirror}
C {lab_pin.sym} -500 130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -500 160 0 1 {name=l8 lab=vdd}
T {wide mirror pulls amp above 0.9 V at 5.75 GHz} -350 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 360 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 330 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} -540 360 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -500 390 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -500 360 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 560 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 530 0 1 {name=l13 lab=amp}
C {lab_pin.sym} -540 560 0 0 {name=l14 lab=inp}
C {lab_pin.sym} -500 590 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -500 560 0 1 {name=l16 lab=vss}
T {DC-coupled to div2 (common mode 0.92 V)} -350 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -500 760 0 0 {name=R1 w=1e-6 l=1.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -500 730 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -500 790 0 1 {name=l18 lab=vss}
T {0.3 mA, set by the input common mode} -350 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 960 0 0 {name=M5 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -500 990 0 1 {name=l19 lab=clk2}
C {lab_pin.sym} -540 960 0 0 {name=l20 lab=amp}
C {lab_pin.sym} -500 930 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -500 960 0 1 {name=l22 lab=vdd}
T {threshold near the middle of amp (0.2 to 1.0 V)} -350 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1160 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 1130 0 1 {name=l23 lab=clk2}
C {lab_pin.sym} -540 1160 0 0 {name=l24 lab=amp}
C {lab_pin.sym} -500 1190 0 1 {name=l25 lab=vss}
C {lab_pin.sym} -500 1160 0 1 {name=l26 lab=vss}
T {TSPC stage to f/4} 140 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -40 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -10 0 1 {name=l27 lab=pu4}
C {lab_pin.sym} 120 -40 0 0 {name=l28 lab=clk4}
C {lab_pin.sym} 160 -70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 160 -40 0 1 {name=l30 lab=vdd}
T {toggles to 5.75 GHz at typical} 310 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 160 0 0 {name=M8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 190 0 1 {name=l31 lab=x4}
C {lab_pin.sym} 120 160 0 0 {name=l32 lab=clk2}
C {lab_pin.sym} 160 130 0 1 {name=l33 lab=pu4}
C {lab_pin.sym} 160 160 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 360 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 330 0 1 {name=l35 lab=x4}
C {lab_pin.sym} 120 360 0 0 {name=l36 lab=clk4}
C {lab_pin.sym} 160 390 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 160 360 0 1 {name=l38 lab=vss}
T {x drives one gate} 310 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 560 0 0 {name=M10 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 590 0 1 {name=l39 lab=y4}
C {lab_pin.sym} 120 560 0 0 {name=l40 lab=clk2}
C {lab_pin.sym} 160 530 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 160 560 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 760 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l43 lab=y4}
C {lab_pin.sym} 120 760 0 0 {name=l44 lab=x4}
C {lab_pin.sym} 160 790 0 1 {name=l45 lab=pd4}
C {lab_pin.sym} 160 760 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 960 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 930 0 1 {name=l47 lab=pd4}
C {lab_pin.sym} 120 960 0 0 {name=l48 lab=clk2}
C {lab_pin.sym} 160 990 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 160 960 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1160 0 0 {name=M13 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1190 0 1 {name=l51 lab=clk4}
C {lab_pin.sym} 120 1160 0 0 {name=l52 lab=y4}
C {lab_pin.sym} 160 1130 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 160 1160 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1360 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1330 0 1 {name=l55 lab=clk4}
C {lab_pin.sym} 120 1360 0 0 {name=l56 lab=clk2}
C {lab_pin.sym} 160 1390 0 1 {name=l57 lab=po4}
C {lab_pin.sym} 160 1360 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 1560 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 1530 0 1 {name=l59 lab=po4}
C {lab_pin.sym} 120 1560 0 0 {name=l60 lab=y4}
C {lab_pin.sym} 160 1590 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 160 1560 0 1 {name=l62 lab=vss}
T {TSPC stage to f/8} 760 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -40 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -10 0 1 {name=l63 lab=pu8}
C {lab_pin.sym} 740 -40 0 0 {name=l64 lab=clk8}
C {lab_pin.sym} 780 -70 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 -40 0 1 {name=l66 lab=vdd}
T {smaller, 1.6 GHz and below} 930 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 160 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 190 0 1 {name=l67 lab=x8}
C {lab_pin.sym} 740 160 0 0 {name=l68 lab=clk4}
C {lab_pin.sym} 780 130 0 1 {name=l69 lab=pu8}
C {lab_pin.sym} 780 160 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 360 0 0 {name=M18 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 330 0 1 {name=l71 lab=x8}
C {lab_pin.sym} 740 360 0 0 {name=l72 lab=clk8}
C {lab_pin.sym} 780 390 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 780 360 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 560 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 590 0 1 {name=l75 lab=y8}
C {lab_pin.sym} 740 560 0 0 {name=l76 lab=clk4}
C {lab_pin.sym} 780 530 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 780 560 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 760 0 0 {name=M20 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 730 0 1 {name=l79 lab=y8}
C {lab_pin.sym} 740 760 0 0 {name=l80 lab=x8}
C {lab_pin.sym} 780 790 0 1 {name=l81 lab=pd8}
C {lab_pin.sym} 780 760 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 960 0 0 {name=M21 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 930 0 1 {name=l83 lab=pd8}
C {lab_pin.sym} 740 960 0 0 {name=l84 lab=clk4}
C {lab_pin.sym} 780 990 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 780 960 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1160 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1190 0 1 {name=l87 lab=clk8}
C {lab_pin.sym} 740 1160 0 0 {name=l88 lab=y8}
C {lab_pin.sym} 780 1130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 780 1160 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1360 0 0 {name=M23 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1330 0 1 {name=l91 lab=clk8}
C {lab_pin.sym} 740 1360 0 0 {name=l92 lab=clk4}
C {lab_pin.sym} 780 1390 0 1 {name=l93 lab=po8}
C {lab_pin.sym} 780 1360 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1560 0 0 {name=M24 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1530 0 1 {name=l95 lab=po8}
C {lab_pin.sym} 740 1560 0 0 {name=l96 lab=y8}
C {lab_pin.sym} 780 1590 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 780 1560 0 1 {name=l98 lab=vss}
T {TSPC stage to f/16} 1380 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -40 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -10 0 1 {name=l99 lab=pu16}
C {lab_pin.sym} 1360 -40 0 0 {name=l100 lab=clk16}
C {lab_pin.sym} 1400 -70 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1400 -40 0 1 {name=l102 lab=vdd}
T {smaller, 1.6 GHz and below} 1550 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 160 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 190 0 1 {name=l103 lab=x16}
C {lab_pin.sym} 1360 160 0 0 {name=l104 lab=clk8}
C {lab_pin.sym} 1400 130 0 1 {name=l105 lab=pu16}
C {lab_pin.sym} 1400 160 0 1 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 360 0 0 {name=M27 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 330 0 1 {name=l107 lab=x16}
C {lab_pin.sym} 1360 360 0 0 {name=l108 lab=clk16}
C {lab_pin.sym} 1400 390 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1400 360 0 1 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 560 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 590 0 1 {name=l111 lab=y16}
C {lab_pin.sym} 1360 560 0 0 {name=l112 lab=clk8}
C {lab_pin.sym} 1400 530 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1400 560 0 1 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 760 0 0 {name=M29 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 730 0 1 {name=l115 lab=y16}
C {lab_pin.sym} 1360 760 0 0 {name=l116 lab=x16}
C {lab_pin.sym} 1400 790 0 1 {name=l117 lab=pd16}
C {lab_pin.sym} 1400 760 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 960 0 0 {name=M30 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 930 0 1 {name=l119 lab=pd16}
C {lab_pin.sym} 1360 960 0 0 {name=l120 lab=clk8}
C {lab_pin.sym} 1400 990 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 1400 960 0 1 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1160 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1190 0 1 {name=l123 lab=clk16}
C {lab_pin.sym} 1360 1160 0 0 {name=l124 lab=y16}
C {lab_pin.sym} 1400 1130 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1400 1160 0 1 {name=l126 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1360 0 0 {name=M32 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1330 0 1 {name=l127 lab=clk16}
C {lab_pin.sym} 1360 1360 0 0 {name=l128 lab=clk8}
C {lab_pin.sym} 1400 1390 0 1 {name=l129 lab=po16}
C {lab_pin.sym} 1400 1360 0 1 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1560 0 0 {name=M33 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1530 0 1 {name=l131 lab=po16}
C {lab_pin.sym} 1360 1560 0 0 {name=l132 lab=y16}
C {lab_pin.sym} 1400 1590 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1400 1560 0 1 {name=l134 lab=vss}
T {TSPC stage to f/32} 2000 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -40 0 0 {name=M34 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -10 0 1 {name=l135 lab=pu32}
C {lab_pin.sym} 1980 -40 0 0 {name=l136 lab=clk32}
C {lab_pin.sym} 2020 -70 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2020 -40 0 1 {name=l138 lab=vdd}
T {smaller, 1.6 GHz and below} 2170 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 160 0 0 {name=M35 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 190 0 1 {name=l139 lab=x32}
C {lab_pin.sym} 1980 160 0 0 {name=l140 lab=clk16}
C {lab_pin.sym} 2020 130 0 1 {name=l141 lab=pu32}
C {lab_pin.sym} 2020 160 0 1 {name=l142 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 360 0 0 {name=M36 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l143 lab=x32}
C {lab_pin.sym} 1980 360 0 0 {name=l144 lab=clk32}
C {lab_pin.sym} 2020 390 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2020 360 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 560 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 590 0 1 {name=l147 lab=y32}
C {lab_pin.sym} 1980 560 0 0 {name=l148 lab=clk16}
C {lab_pin.sym} 2020 530 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2020 560 0 1 {name=l150 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 760 0 0 {name=M38 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 730 0 1 {name=l151 lab=y32}
C {lab_pin.sym} 1980 760 0 0 {name=l152 lab=x32}
C {lab_pin.sym} 2020 790 0 1 {name=l153 lab=pd32}
C {lab_pin.sym} 2020 760 0 1 {name=l154 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 960 0 0 {name=M39 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l155 lab=pd32}
C {lab_pin.sym} 1980 960 0 0 {name=l156 lab=clk16}
C {lab_pin.sym} 2020 990 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 2020 960 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1160 0 0 {name=M40 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1190 0 1 {name=l159 lab=clk32}
C {lab_pin.sym} 1980 1160 0 0 {name=l160 lab=y32}
C {lab_pin.sym} 2020 1130 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 2020 1160 0 1 {name=l162 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1360 0 0 {name=M41 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l163 lab=clk32}
C {lab_pin.sym} 1980 1360 0 0 {name=l164 lab=clk16}
C {lab_pin.sym} 2020 1390 0 1 {name=l165 lab=po32}
C {lab_pin.sym} 2020 1360 0 1 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1560 0 0 {name=M42 l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l167 lab=po32}
C {lab_pin.sym} 1980 1560 0 0 {name=l168 lab=y32}
C {lab_pin.sym} 2020 1590 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2020 1560 0 1 {name=l170 lab=vss}
T {output driver} 2620 -160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2620 -40 0 0 {name=M43 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2640 -10 0 1 {name=l171 lab=div_out}
C {lab_pin.sym} 2600 -40 0 0 {name=l172 lab=clk32}
C {lab_pin.sym} 2640 -70 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2640 -40 0 1 {name=l174 lab=vdd}
T {20 fF of PFD clock and wire} 2790 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2620 160 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2640 130 0 1 {name=l175 lab=div_out}
C {lab_pin.sym} 2600 160 0 0 {name=l176 lab=clk32}
C {lab_pin.sym} 2640 190 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 2640 160 0 1 {name=l178 lab=vss}
