v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ref_in}
C {opin.sym} -400 -570 0 0 {name=p2 lab=clk_s}
C {opin.sym} -400 -540 0 0 {name=p3 lab=clk_sb}
C {opin.sym} -400 -510 0 0 {name=p4 lab=pul}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ref_cmos}
C {opin.sym} -400 -450 0 0 {name=p6 lab=clk100}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=wcode4}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=wcode3}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=wcode2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=wcode1}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=wcode0}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=ss_en}
C {iopin.sym} -300 -600 0 0 {name=p13 lab=vdd}
C {iopin.sym} -300 -570 0 0 {name=p14 lab=vss}
T {Pulser: reference receiver, sampling clocks, g_m pulse and ref/2} -400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RT w=10e-6 l=1.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ref_in}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vss}
T {50 ohm pad termination} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=CIN model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 0 {name=l3 lab=ref_in}
C {lab_pin.sym} 350 30 0 0 {name=l4 lab=rx_in}
T {150 fF, 20x the receiver input} 370 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=RFB w=0.5e-6 l=196e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l5 lab=rx_a}
C {lab_pin.sym} 700 30 0 0 {name=l6 lab=rx_in}
T {100 k, RC 15 ns against 2.5 ns halves} 720 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -60 0 0 {name=MPRX1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -90 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 1030 -60 0 0 {name=l8 lab=rx_in}
C {lab_pin.sym} 1070 -30 0 0 {name=l9 lab=rx_a}
C {lab_pin.sym} 1070 -60 0 0 {name=l10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 60 0 0 {name=MNRX1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 30 0 0 {name=l11 lab=rx_a}
C {lab_pin.sym} 1030 60 0 0 {name=l12 lab=rx_in}
C {lab_pin.sym} 1070 90 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1070 60 0 0 {name=l14 lab=vss}
T {self-biased gain stage} 1090 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -60 0 0 {name=MPRX2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 -60 0 0 {name=l16 lab=rx_a}
C {lab_pin.sym} 1420 -30 0 0 {name=l17 lab=rx_b}
C {lab_pin.sym} 1420 -60 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=MNRX2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l19 lab=rx_b}
C {lab_pin.sym} 1380 60 0 0 {name=l20 lab=rx_a}
C {lab_pin.sym} 1420 90 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 1420 60 0 0 {name=l22 lab=vss}
T {fanout 2} 1440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 390 0 0 {name=MPPS1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 360 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -20 390 0 0 {name=l24 lab=rx_b}
C {lab_pin.sym} 20 420 0 0 {name=l25 lab=pre_s1}
C {lab_pin.sym} 20 390 0 0 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 510 0 0 {name=MNPS1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 480 0 0 {name=l27 lab=pre_s1}
C {lab_pin.sym} -20 510 0 0 {name=l28 lab=rx_b}
C {lab_pin.sym} 20 540 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 20 510 0 0 {name=l30 lab=vss}
T {fanout 3} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 390 0 0 {name=MPPS2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 360 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 330 390 0 0 {name=l32 lab=pre_s1}
C {lab_pin.sym} 370 420 0 0 {name=l33 lab=pre_s}
C {lab_pin.sym} 370 390 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 510 0 0 {name=MNPS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 480 0 0 {name=l35 lab=pre_s}
C {lab_pin.sym} 330 510 0 0 {name=l36 lab=pre_s1}
C {lab_pin.sym} 370 540 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 370 510 0 0 {name=l38 lab=vss}
T {fanout 2.5} 390 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 390 0 0 {name=MPDS l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 360 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 680 390 0 0 {name=l40 lab=pre_s}
C {lab_pin.sym} 720 420 0 0 {name=l41 lab=clk_s}
C {lab_pin.sym} 720 390 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 510 0 0 {name=MNDS l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 480 0 0 {name=l43 lab=clk_s}
C {lab_pin.sym} 680 510 0 0 {name=l44 lab=pre_s}
C {lab_pin.sym} 720 540 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 720 510 0 0 {name=l46 lab=vss}
T {37 ps fall into 65 fF} 740 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 450 0 0 {name=MTN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 420 0 0 {name=l47 lab=rx_b}
C {lab_pin.sym} 1030 450 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1070 480 0 0 {name=l49 lab=pre_sb1}
C {lab_pin.sym} 1070 450 0 0 {name=l50 lab=vss}
T {pass gate matches PS1 delay} 1090 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 450 0 0 {name=MTP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 420 0 0 {name=l51 lab=pre_sb1}
C {lab_pin.sym} 1380 450 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1420 480 0 0 {name=l53 lab=rx_b}
C {lab_pin.sym} 1420 450 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 390 0 0 {name=MPPSB l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 360 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1730 390 0 0 {name=l56 lab=pre_sb1}
C {lab_pin.sym} 1770 420 0 0 {name=l57 lab=pre_sb}
C {lab_pin.sym} 1770 390 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 510 0 0 {name=MNPSB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 480 0 0 {name=l59 lab=pre_sb}
C {lab_pin.sym} 1730 510 0 0 {name=l60 lab=pre_sb1}
C {lab_pin.sym} 1770 540 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1770 510 0 0 {name=l62 lab=vss}
T {as PS2} 1790 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 390 0 0 {name=MPDSB l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 360 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2080 390 0 0 {name=l64 lab=pre_sb}
C {lab_pin.sym} 2120 420 0 0 {name=l65 lab=clk_sb}
C {lab_pin.sym} 2120 390 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 510 0 0 {name=MNDSB l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 480 0 0 {name=l67 lab=clk_sb}
C {lab_pin.sym} 2080 510 0 0 {name=l68 lab=pre_sb}
C {lab_pin.sym} 2120 540 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 2120 510 0 0 {name=l70 lab=vss}
T {as DS} 2140 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 390 0 0 {name=MPRC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 360 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 2430 390 0 0 {name=l72 lab=pre_sb}
C {lab_pin.sym} 2470 420 0 0 {name=l73 lab=ref_cmos}
C {lab_pin.sym} 2470 390 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 510 0 0 {name=MNRC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 480 0 0 {name=l75 lab=ref_cmos}
C {lab_pin.sym} 2430 510 0 0 {name=l76 lab=pre_sb}
C {lab_pin.sym} 2470 540 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2470 510 0 0 {name=l78 lab=vss}
T {15 fF wire plus flop clocks} 2490 440 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2950 450 0 0 {name=XDIV VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 2860 430 0 0 {name=l79 lab=ref_cmos}
C {lab_pin.sym} 2860 450 0 0 {name=l80 lab=div_fb}
C {lab_pin.sym} 2860 470 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 3040 430 0 0 {name=l82 lab=clk100}
C {lab_pin.sym} 3040 450 0 0 {name=l83 lab=div_fb}
T {ref/2, reset tied off} 2890 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 840 0 0 {name=MPSTART l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -20 840 0 0 {name=l85 lab=pre_sb}
C {lab_pin.sym} 20 870 0 0 {name=l86 lab=start}
C {lab_pin.sym} 20 840 0 0 {name=l87 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 960 0 0 {name=MNSTART l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l88 lab=start}
C {lab_pin.sym} -20 960 0 0 {name=l89 lab=pre_sb}
C {lab_pin.sym} 20 990 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l91 lab=vss}
T {stiff against the line load} 40 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 350 900 0 0 {name=RLINE w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 870 0 0 {name=l92 lab=start}
C {lab_pin.sym} 350 930 0 0 {name=l93 lab=delay}
T {7.0 k, 40 ps per code step} 370 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1200 0 0 {name=CLINE model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l94 lab=delay}
C {lab_pin.sym} 700 1230 0 0 {name=l95 lab=vss}
T {sets the code 0 width} 720 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 950 0 0 {name=MW0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 0 {name=l96 lab=bank0}
C {lab_pin.sym} 680 950 0 0 {name=l97 lab=wcode0}
C {lab_pin.sym} 720 980 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 720 950 0 0 {name=l99 lab=vss}
T {switch scales with its cap} 740 930 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 850 0 0 {name=CW0 model=cap_cmim w=2.0e-6 l=2.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 820 0 0 {name=l100 lab=delay}
C {lab_pin.sym} 700 880 0 0 {name=l101 lab=bank0}
T {6.3 fF unit, binary by m} 720 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 950 0 0 {name=MW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 920 0 0 {name=l102 lab=bank1}
C {lab_pin.sym} 1030 950 0 0 {name=l103 lab=wcode1}
C {lab_pin.sym} 1070 980 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1070 950 0 0 {name=l105 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 850 0 0 {name=CW1 model=cap_cmim w=2.0e-6 l=2.0e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 1050 820 0 0 {name=l106 lab=delay}
C {lab_pin.sym} 1050 880 0 0 {name=l107 lab=bank1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 950 0 0 {name=MW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 920 0 0 {name=l108 lab=bank2}
C {lab_pin.sym} 1380 950 0 0 {name=l109 lab=wcode2}
C {lab_pin.sym} 1420 980 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1420 950 0 0 {name=l111 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 850 0 0 {name=CW2 model=cap_cmim w=2.0e-6 l=2.0e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1400 820 0 0 {name=l112 lab=delay}
C {lab_pin.sym} 1400 880 0 0 {name=l113 lab=bank2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 950 0 0 {name=MW3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 920 0 0 {name=l114 lab=bank3}
C {lab_pin.sym} 1730 950 0 0 {name=l115 lab=wcode3}
C {lab_pin.sym} 1770 980 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 1770 950 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1750 850 0 0 {name=CW3 model=cap_cmim w=2.0e-6 l=2.0e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1750 820 0 0 {name=l118 lab=delay}
C {lab_pin.sym} 1750 880 0 0 {name=l119 lab=bank3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 950 0 0 {name=MW4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 920 0 0 {name=l120 lab=bank4}
C {lab_pin.sym} 2080 950 0 0 {name=l121 lab=wcode4}
C {lab_pin.sym} 2120 980 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 2120 950 0 0 {name=l123 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 850 0 0 {name=CW4 model=cap_cmim w=2.0e-6 l=2.0e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 2100 820 0 0 {name=l124 lab=delay}
C {lab_pin.sym} 2100 880 0 0 {name=l125 lab=bank4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 850 0 0 {name=MRS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 820 0 0 {name=l126 lab=delay}
C {lab_pin.sym} 2430 850 0 0 {name=l127 lab=pre_sb}
C {lab_pin.sym} 2470 880 0 0 {name=l128 lab=vss}
C {lab_pin.sym} 2470 850 0 0 {name=l129 lab=vss}
T {empties the line in the low phase} 2490 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 1140 0 0 {name=MPSTOP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 1110 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 2430 1140 0 0 {name=l131 lab=delay}
C {lab_pin.sym} 2470 1170 0 0 {name=l132 lab=stop_b}
C {lab_pin.sym} 2470 1140 0 0 {name=l133 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 1260 0 0 {name=MNSTOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2470 1230 0 0 {name=l134 lab=stop_b}
C {lab_pin.sym} 2430 1260 0 0 {name=l135 lab=delay}
C {lab_pin.sym} 2470 1290 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 2470 1260 0 0 {name=l137 lab=vss}
T {end of pulse} 2490 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l139 lab=start}
C {lab_pin.sym} 20 1630 0 0 {name=l140 lab=pul_b}
C {lab_pin.sym} 20 1600 0 0 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 1600 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 370 1570 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 330 1600 0 0 {name=l143 lab=stop_b}
C {lab_pin.sym} 370 1630 0 0 {name=l144 lab=pul_b}
C {lab_pin.sym} 370 1600 0 0 {name=l145 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1600 0 0 {name=MPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 680 1600 0 0 {name=l147 lab=ss_en}
C {lab_pin.sym} 720 1630 0 0 {name=l148 lab=pul_b}
C {lab_pin.sym} 720 1600 0 0 {name=l149 lab=vdd}
T {static input} 740 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1600 0 0 {name=MNA l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1570 0 0 {name=l150 lab=pul_b}
C {lab_pin.sym} 1030 1600 0 0 {name=l151 lab=start}
C {lab_pin.sym} 1070 1630 0 0 {name=l152 lab=stack_a}
C {lab_pin.sym} 1070 1600 0 0 {name=l153 lab=vss}
T {late input next to output} 1090 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l154 lab=stack_a}
C {lab_pin.sym} 1380 1600 0 0 {name=l155 lab=stop_b}
C {lab_pin.sym} 1420 1630 0 0 {name=l156 lab=stack_b}
C {lab_pin.sym} 1420 1600 0 0 {name=l157 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1600 0 0 {name=MNC l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 1570 0 0 {name=l158 lab=stack_b}
C {lab_pin.sym} 1730 1600 0 0 {name=l159 lab=ss_en}
C {lab_pin.sym} 1770 1630 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 1770 1600 0 0 {name=l161 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=MPPD l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1510 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 2080 1540 0 0 {name=l163 lab=pul_b}
C {lab_pin.sym} 2120 1570 0 0 {name=l164 lab=pul}
C {lab_pin.sym} 2120 1540 0 0 {name=l165 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1660 0 0 {name=MNPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1630 0 0 {name=l166 lab=pul}
C {lab_pin.sym} 2080 1660 0 0 {name=l167 lab=pul_b}
C {lab_pin.sym} 2120 1690 0 0 {name=l168 lab=vss}
C {lab_pin.sym} 2120 1660 0 0 {name=l169 lab=vss}
T {70 ps edges into 50 fF} 2140 1590 0 0 0.2 0.2 {}
