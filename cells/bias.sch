v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {opin.sym} -400 -570 0 0 {name=p2 lab=ib_vco}
C {opin.sym} -400 -540 0 0 {name=p3 lab=ib_iso}
C {opin.sym} -400 -510 0 0 {name=p4 lab=ib_gm}
C {opin.sym} -400 -480 0 0 {name=p5 lab=ib_div2}
C {opin.sym} -400 -450 0 0 {name=p6 lab=ib_pfd}
C {opin.sym} -400 -420 0 0 {name=p7 lab=ib_out}
C {opin.sym} -400 -390 0 0 {name=p8 lab=vmid}
C {opin.sym} -400 -360 0 0 {name=p9 lab=vb_var}
C {opin.sym} -400 -330 0 0 {name=p10 lab=vref_win}
C {opin.sym} -400 -300 0 0 {name=p11 lab=vref_trim}
C {opin.sym} -400 -270 0 0 {name=p12 lab=vref_lo}
C {opin.sym} -400 -240 0 0 {name=p13 lab=vref_hi}
C {iopin.sym} -400 -210 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {mirror unit, 25 uA at 0.63 V} 50 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=ng}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {0.53 V at 25 uA} 50 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M2 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=src}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
T {4x density for the beta multiplier} 350 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 350 0 0 {name=R1 w=1e-6 l=20.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 320 0 0 {name=l17 lab=src}
C {lab_pin.sym} 300 380 0 0 {name=l18 lab=vss}
T {5.3 kohm sets 25 uA a branch} 350 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -620 0 0 0 {name=l20 lab=en}
C {lab_pin.sym} -580 30 0 0 {name=l21 lab=enb}
C {lab_pin.sym} -580 0 0 0 {name=l22 lab=vdd}
T {enable inverter} -550 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l23 lab=enb}
C {lab_pin.sym} -620 200 0 0 {name=l24 lab=en}
C {lab_pin.sym} -580 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} -580 200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -320 0 0 0 {name=l28 lab=en}
C {lab_pin.sym} -280 30 0 0 {name=l29 lab=pg}
C {lab_pin.sym} -280 0 0 0 {name=l30 lab=vdd}
T {holds the mirrors off while en is low} -250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l31 lab=ng}
C {lab_pin.sym} -320 200 0 0 {name=l32 lab=enb}
C {lab_pin.sym} -280 230 0 0 {name=l33 lab=vss}
C {lab_pin.sym} -280 200 0 0 {name=l34 lab=vss}
T {parks the core at zero current} -250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 620 30 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 620 0 0 0 {name=l38 lab=vdd}
T {weak pull-up, 1 uA} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M10 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l39 lab=kick}
C {lab_pin.sym} 580 200 0 0 {name=l40 lab=ng}
C {lab_pin.sym} 620 230 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 200 0 0 {name=l42 lab=vss}
T {pulls kick low once the core runs} 650 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l43 lab=pg}
C {lab_pin.sym} 880 100 0 0 {name=l44 lab=kick}
C {lab_pin.sym} 920 130 0 0 {name=l45 lab=enb}
C {lab_pin.sym} 920 100 0 0 {name=l46 lab=vss}
T {start-up. Its source is on enb, so it cannot fight M7 while en is low} 950 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M12 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l49 lab=ib_vco}
C {lab_pin.sym} 1220 0 0 0 {name=l50 lab=vdd}
T {2 units, 50 uA, within 2 % from 0.3 to 0.8 V} 1250 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 0 0 0 {name=M13 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1470 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1430 0 0 0 {name=l52 lab=pg}
C {lab_pin.sym} 1470 30 0 0 {name=l53 lab=ib_iso}
C {lab_pin.sym} 1470 0 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M14 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l56 lab=pg}
C {lab_pin.sym} 1720 30 0 0 {name=l57 lab=ib_gm}
C {lab_pin.sym} 1720 0 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 0 0 {name=M15 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 -30 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1930 0 0 0 {name=l60 lab=pg}
C {lab_pin.sym} 1970 30 0 0 {name=l61 lab=ib_div2}
C {lab_pin.sym} 1970 0 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=M16 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2180 0 0 0 {name=l64 lab=pg}
C {lab_pin.sym} 2220 30 0 0 {name=l65 lab=ib_pfd}
C {lab_pin.sym} 2220 0 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 0 0 0 {name=M17 l=1u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2470 -30 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2430 0 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 2470 30 0 0 {name=l69 lab=ib_out}
C {lab_pin.sym} 2470 0 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R2 w=1e-6 l=25.75u model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.35 V down to vref_hi = 0.85 V, upper edge of the vctrl window} 0 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 670 0 0 {name=l300 lab=ladder}
C {lab_pin.sym} 0 730 0 0 {name=l301 lab=vref_hi}
C {sg13g2_pr/rppd.sym} 250 700 0 0 {name=R3 w=1e-6 l=10.22u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vref_win 0.71 V: the window latch taps 0.316 of it off, so its threshold is 0.22 V = A/2 at tt (A 0.44 V)} 250 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 250 670 0 0 {name=l302 lab=vref_hi}
C {lab_pin.sym} 250 730 0 0 {name=l303 lab=vref_win}
C {sg13g2_pr/rppd.sym} 500 700 0 0 {name=R4 w=1e-6 l=8.46u model=rppd body=vss spiceprefix=X b=0 m=1}
T {down to vmid = vdd/2} 500 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 670 0 0 {name=l304 lab=vref_win}
C {lab_pin.sym} 500 730 0 0 {name=l305 lab=vmid}
C {sg13g2_pr/rppd.sym} 750 700 0 0 {name=R5 w=1e-6 l=19.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vref_lo = 0.35 V, lower edge of the vctrl window} 750 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 750 670 0 0 {name=l306 lab=vmid}
C {lab_pin.sym} 750 730 0 0 {name=l307 lab=vref_lo}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=R6 w=1e-6 l=3.68u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vb_var 0.30 V} 1000 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 670 0 0 {name=l308 lab=vref_lo}
C {lab_pin.sym} 1000 730 0 0 {name=l309 lab=vb_var}
C {sg13g2_pr/rppd.sym} 1250 700 0 0 {name=R7 w=1e-6 l=7.73u model=rppd body=vss spiceprefix=X b=0 m=1}
T {vref_trim 0.20 V at tt, the reference charge of the g_m stage's trim replica} 1250 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1250 670 0 0 {name=l310 lab=vb_var}
C {lab_pin.sym} 1250 730 0 0 {name=l311 lab=vref_trim}
C {sg13g2_pr/rppd.sym} 1500 700 0 0 {name=R8 w=1e-6 l=15.45u model=rppd body=vss spiceprefix=X b=0 m=1}
T {R7 + R8 stay 23.18 um, so vb_var above holds 0.30 V} 1500 760 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 670 0 0 {name=l312 lab=vref_trim}
C {lab_pin.sym} 1500 730 0 0 {name=l313 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 700 0 0 {name=M18 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 670 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1280 700 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1320 730 0 0 {name=l83 lab=ladder}
C {lab_pin.sym} 1320 700 0 0 {name=l84 lab=vdd}
T {at the top, so the taps fall to 0 V while en is low; 40 um keeps its drop at 4 to 5 mV over the corners} 1350 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l85 lab=vmid}
C {lab_pin.sym} 1600 730 0 0 {name=l86 lab=vss}
T {1.4 pF for the clamp's charge} 1650 680 0 0 0.2 0.2 {}
T {bias: beta multiplier with start-up, six 50 uA sources and the reference ladder} -600 -300 0 0 0.3 0.3 {}
T {core} 0 -100 0 0 0.3 0.3 {}
T {enable} -600 -100 0 0 0.3 0.3 {}
T {start-up} 600 -100 0 0 0.3 0.3 {}
T {outputs} 1200 -100 0 0 0.3 0.3 {}
T {ladder, one segment per tap: move a tap by trading length with its neighbour} 0 600 0 0 0.3 0.3 {}
T {Every tap is a fixed fraction of vdd, so it moves 5 % with the supply and holds over the rppd corners.
vref_hi is 0.806 V at slow and 0.894 V at fast, which leaves 6 mV each side of 0.80 to 0.90 V.
vref_win loses 2.3 uA to the window tap divider, which the lengths include.
The window threshold on vsp - vsn tracks vdd, not A: 0.225 V at slow and 0.229 V at fast.} 0 800 0 0 0.2 0.2 {}
