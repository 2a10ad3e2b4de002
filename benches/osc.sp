osc: oscillator band sweep, held control points, output buffer mode shift and supply pushing
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include $ROOT/netlist/coil.spice

.param vdd=1.2
.param code=0 vlow=0.35 vhigh=0.85
.param b3={vdd*floor(code/8)} b2={vdd*(floor(code/4)-2*floor(code/8))}
.param b1={vdd*(floor(code/2)-2*floor(code/4))} b0={vdd*(code-2*floor(code/2))}

* sweep: start-up and low hold, ramp, high hold. The script averages the second half of each
* hold. The frequency still falls by up to 4 MHz over the low hold and rises by about 2 MHz over
* the 5 ns after the ramp, so shorter holds read a band's ends inward: the overlap and the range
* read smaller, never larger.
.param tlow=5n tramp=10n tstop=14n

* held runs: vctrl climbs from vlow in five steps of vstep, the first level tfirst long and every
* later one tlevel. The varactor gates recover from start-up and from each step, and the script
* reads each level's second half only, so tlevel must be retuned whenever their bias network changes.
.param tfirst=30n tlevel=16n tedge=100p vstep=0
.csparam theld={tfirst + 5*tlevel}

* outbuf's half input is high from tup to tdown, which lie past the end of every sweep and held run
.param tup=10u tdown=10.01u
* the supply rises by dvsup from tsup_up to tsup_down, likewise past the end of the other runs;
* the band bits and en stay at the nominal level, so pushing leaves out the band switches' gate drive
.param tsup_up=20u tsup_down=20.01u dvsup=60m
.param tclk=5n

vsup vdd 0 pwl(0 {vdd} {tsup_up} {vdd} {tsup_up + 100p} {vdd + dvsup} {tsup_down} {vdd + dvsup} {tsup_down + 100p} {vdd})
ven en 0 {vdd}

* oscillator and coil; the oscillator has its own supply branch for its current
vvco vdd vdd_vco 0
xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd_vco 0 vco
xcoil tankp tankn ct 0 coil
vb3 band3 0 {b3}
vb2 band2 0 {b2}
vb1 band1 0 {b1}
vb0 band0 0 {b0}
vctl vctrl stair pwl(0 {vlow} {tlow} {vlow} {tramp} {vhigh} {tstop} {vhigh})
vstair stair 0 pwl(0 0 {tfirst} 0 {tfirst + tedge} {vstep}
+ {tfirst + tlevel} {vstep} {tfirst + tlevel + tedge} {2*vstep}
+ {tfirst + 2*tlevel} {2*vstep} {tfirst + 2*tlevel + tedge} {3*vstep}
+ {tfirst + 3*tlevel} {3*vstep} {tfirst + 3*tlevel + tedge} {4*vstep}
+ {tfirst + 4*tlevel} {4*vstep} {tfirst + 4*tlevel + tedge} {5*vstep})
cw_vctrl vctrl 0 45f

* tank wire to each reader
cw_iso_p tankp 0 9f
cw_iso_n tankn 0 9f
cw_div_p tankp 0 9f
cw_div_n tankn 0 9f
cw_out_p tankp 0 9f
cw_out_n tankn 0 9f

* bias; the outputs for gm and pfd_cp get a resistor each
xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias
rgm ib_gm 0 10k
rpfd ib_pfd 0 10k

* isolation buffer into the sampler, main and dummy, with the g_m stage's input taken as 15 fF a side
xiso tankp tankn samp samn ib_iso vdd 0 isobuf
cw_sam_p samp 0 4.5f
cw_sam_n samn 0 4.5f
xsam samp samn clk_s clk_sb vsp vsn vdd 0 sampler
cw_vsp vsp 0 4.5f
cw_vsn vsn 0 4.5f
cgm_p vsp 0 15f
cgm_n vsn 0 15f

* sampling clocks at 200 MHz from a 50 ohm source with 100 ps edges through kit inverters
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p {tclk/2 - 100p} {tclk})
rclk clk_src clk_in 50
cw_clk_in clk_in 0 15f
xck1 clk_a clk_in vdd 0 sg13g2_inv_2
xck2 clk_s clk_a vdd 0 sg13g2_inv_8
xck3 clk_b clk_a vdd 0 sg13g2_inv_2
xck4 clk_sb clk_b vdd 0 sg13g2_inv_8
cw_clk_s clk_s 0 4.5f
cw_clk_sb clk_sb 0 4.5f

* divider into div16 (taken as 10 fF a side) and outbuf, 15 fF of wire to each
xdiv tankp tankn divp divn ib_div2 vdd 0 div2
cw_divp divp 0 30f
cw_divn divn 0 30f
cin16_p divp 0 10f
cin16_n divn 0 10f

* output buffer; half switches with 100 ps edges
xout tankp tankn divp divn half clkp clkn ib_out vdd 0 outbuf
vhalf half_src 0 pwl(0 0 {tup} 0 {tup+100p} {vdd} {tdown} {vdd} {tdown+100p} 0)
rhalf half_src half 1k
cw_half half 0 30f
cw_clkp clkp 0 45f
cw_clkn clkn 0 45f
cl_clkp clkp 0 50f
cl_clkn clkn 0 50f

* a small imbalance starts the oscillation at once
.ic v(tankp)=0.65 v(tankn)=0.55

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach band 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code = $band
  reset
  tran 3p 14n
  let vd = v(tankp)-v(tankn)
  let vc = v(vctrl)
  wrdata band_{$band}.dat vd vc
  destroy all
end

* held staircases from 0.35 to 0.85 V on the bands that hold 6.4 GHz at one corner or another
* (6 at tt, 5 at slow and 7 at fast from the ramps). The ticks before and after go to the script.
echo `cut -d" " -f14-15 /proc/$$/stat` > held_cpu_start.txt
alterparam vhigh = 0.35
alterparam vstep = 0.1
foreach band 05 06 07
  alterparam code = $band
  reset
  tran 3p $&theld
  let vd = v(tankp)-v(tankn)
  let vc = v(vctrl)
  let ivco = i(vvco)
  wrdata held_{$band}.dat vd vc ivco
  destroy all
end
alterparam vstep = 0
echo `cut -d" " -f14-15 /proc/$$/stat` > held_cpu_stop.txt

* mode shift at the band that holds 6.4 GHz mid-window at tt, in 2 ns windows from 10 ns after
* start-up, then pushing by a supply step up and back. The top varactor gate follows vdd through its
* 27 kohm with an 11 ns time constant, so each pushing window starts 40 ns after its step.
alterparam code = 6
alterparam vlow = 0.6
alterparam vhigh = 0.6
alterparam tup = 12.2n
alterparam tdown = 15.5n
alterparam tsup_up = 60n
alterparam tsup_down = 110.2n
reset
tran 3p 162n
let vd = v(tankp)-v(tankn)
let half = v(half)
let supply = v(vdd)
wrdata mode.dat vd half
wrdata push.dat vd supply

* ngspice's own user and system ticks ($$ is its process), for the script
echo `cut -d" " -f14-15 /proc/$$/stat` > osc_cpu.txt
.endc
.end
