* Behavioural blocks of the Azorel loop, with the port order of the transistor cells

* Every subcircuit ties its unused ports to vss through 1 Gohm, so that a testbench may leave them open.
* The digital parts use a 1 ps delay wherever the block's own timing does not matter, because XSPICE
* defaults every gate and bridge to 1 ns.

* shared digital models
.model bridge_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model bridge_diff adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model drive_cmos dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=20p t_fall=20p)
.model drive_cml dac_bridge(out_low=0.8 out_high=1.2 out_undef=1.0 input_load=1f t_rise=15p t_fall=15p)
.model tie_high d_pullup(load=1f)
.model gate_inv d_inverter(rise_delay=1p fall_delay=1p input_load=1f)
.model gate_and d_and(rise_delay=1p fall_delay=1p input_load=1f)
.model gate_or d_or(rise_delay=1p fall_delay=1p input_load=1f)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)

* oscillator, tuning fitted as in vco.va
.subckt vco_model outp outn ct vctrl band3 band2 band1 band0 vbias_tail vb_var en vdd vss
+ f_top=6.95e9 step=0.022869 c1=-0.083306 c2=0 c3=0 d1=0 d2=0 d3=0 amplitude=1.0
Nosc outp outn vctrl band3 band2 band1 band0 phase vss osc_va
+ f_top={f_top} step={step} c1={c1} c2={c2} c3={c3} d1={d1} d2={d2} d3={d3} amplitude={amplitude}
.model osc_va vco
Rct ct vss 1g
Rtail vbias_tail vss 1g
Rvar vb_var vss 1g
Ren en vss 1g
.ends

* Frequency step of the output buffer's mode change, applied to the oscillator's phase node
* (xvco.phase of a vco_model instance xvco). shift is the half-rate frequency minus the full-rate
* one; the vco cell has no half port, so the step lives beside the model rather than in it.
.subckt mode_step_model half phase vdd vss shift=0 cphase=1e-9
Bstep vss phase I = {cphase * shift} * 0.5 * (1 + tanh((v(half) - v(vdd)/2) / 0.02))
Rhalf half vss 1g
.ends

* isolation buffer
.subckt isobuf_model inp inn outp outn vbias vdd vss gain=0.6 vcm=0.6
Vcm cm vss {vcm}
Ep outp cm inp inn {0.5*gain}
En outn cm inn inp {0.5*gain}
Rbias vbias vss 1g
.ends

* track-and-hold, tracking while clk_s is high
* The switch conductance follows the square of clk_s, so it turns off over about 15 ps and the
* on-resistance gives a 5 ps time constant. Both span several time steps, because a sharper hold lets
* the time grid around each edge move the lock point.
* The switch conducts only over the end of each track phase, from t_open ns after clk_s rises (a 1 V/ns
* ramp on tr): the held value is the same as after a whole track phase, since the shortest window, 0.30 ns
* at 204.7 MHz, is 60 time constants, and the solver follows the 6.4 GHz sine through the switch for 0.3
* to 0.4 ns of each period instead of half of it.
.subckt sampler_model inp inn clk_s clk_sb vsp vsn vdd vss ron=33 cs=150f t_open=2.15
Btrack vss tr I = 1m * 0.5 * (1 + tanh((v(clk_s) - v(vdd)/2) / 0.02))
+ - 10m * v(tr) * 0.5 * (1 - tanh((v(clk_s) - v(vdd)/2) / 0.02))
Ctrack tr vss 1p
Rtrack tr vss 100meg
Bopen open vss V = 0.5 * (1 + tanh((v(tr) - {t_open}) / 0.02))
Bp vss vsp I = (v(inp) - v(vsp)) / {ron} * (v(clk_s) / v(vdd)) * (v(clk_s) / v(vdd)) * v(open)
Bn vss vsn I = (v(inn) - v(vsn)) / {ron} * (v(clk_s) / v(vdd)) * (v(clk_s) / v(vdd)) * v(open)
Cp vsp vss {cs}
Cn vsn vss {cs}
Rp vsp vss 1t
Rn vsn vss 1t
Rclkb clk_sb vss 1g
.ends

* reference receiver and pulse generator
* The rising pad edge makes clk_s fall. A 1 V/ns ramp that starts with ref_cmos times pul: it starts
* after lead and lasts the width of the code, 0.25 to 1.5 ns over codes 0 to 31. A ramp costs far
* less time per step than a delay line. The ramp falls back through the same levels when ref_cmos
* falls, so pul is gated by ref_cmos.
.subckt pulser_model ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd vss
+ threshold=0.4 lead=0.1
Rterm ref_in vss 50
Bclk clk_s vss V = v(vdd) * 0.5 * (1 - tanh((v(ref_in) - {threshold}) / 0.1))
Bclkb clk_sb vss V = v(vdd) * 0.5 * (1 + tanh((v(ref_in) - {threshold}) / 0.1))
Bref ref_cmos vss V = v(vdd) * 0.5 * (1 + tanh((v(ref_in) - {threshold}) / 0.02))

* pulse timing
Bcode code vss V = ((v(wcode4) > v(vdd)/2) ? 16 : 0) + ((v(wcode3) > v(vdd)/2) ? 8 : 0)
+ + ((v(wcode2) > v(vdd)/2) ? 4 : 0) + ((v(wcode1) > v(vdd)/2) ? 2 : 0) + ((v(wcode0) > v(vdd)/2) ? 1 : 0)
Bramp vss ramp I = 1m * 0.5 * (1 + tanh((v(ref_cmos) - v(vdd)/2) / 0.02))
+ - 10m * v(ramp) * 0.5 * (1 - tanh((v(ref_cmos) - v(vdd)/2) / 0.02))
Cramp ramp vss 1p
Bpul pul vss V = v(vdd) * 0.5 * (1 + tanh((v(ramp) - {lead}) / 0.005))
+ * 0.5 * (1 + tanh(({lead} + 0.25 + v(code) * 1.25 / 31 - v(ramp)) / 0.005))
+ * 0.5 * (1 + tanh((v(ref_cmos) - v(vdd)/2) / 0.02))
+ * 0.5 * (1 + tanh((v(ss_en) - v(vdd)/2) / 0.02))

* logic clock
Aref [ref_cmos] [ref_digital] bridge_cmos
Aone one tie_high
Ahalf one ref_digital NULL NULL half NULL toggle_half
.model toggle_half d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
Aclk100 [half] [clk100] drive_cmos

Rw4 wcode4 vss 1g
Rw3 wcode3 vss 1g
Rw2 wcode2 vss 1g
Rw1 wcode1 vss 1g
Rw0 wcode0 vss 1g
Rss ss_en vss 1g
.ends

* g_m stage, window comparator and replica
* The replica compares the pulse width, ramped at 1 V/ns while pul is high and cleared while clk_s
* tracks, with tau_target when pul falls, so trim_cmp is high when the code is too large.
.subckt gm_model vsp vsn pul clk_s vctrl ibias vref_win vref_trim win_out trim_cmp vdd vss
+ gm=72u window=0.3 tau_target=0.5
Bout vctrl vss I = {gm} * (v(vsp) - v(vsn)) * 0.5 * (1 + tanh((v(pul) - v(vdd)/2) / 0.02))

* window comparator, clocked when pul falls
Bwin inside vss V = v(vdd) * 0.5 * (1 - tanh((abs(v(vsp) - v(vsn)) - {window}) / 0.005))
Ain [inside] [inside_digital] bridge_cmos
Apul [pul] [pul_digital] bridge_cmos
Apuln pul_digital pul_low gate_inv
Awin inside_digital pul_low NULL NULL win NULL flop
Aout [win] [win_out] drive_cmos

* replica trim comparator
Bwidth vss width I = 1m * 0.5 * (1 + tanh((v(pul) - v(vdd)/2) / 0.02))
+ - 10m * v(width) * 0.5 * (1 + tanh((v(clk_s) - v(vdd)/2) / 0.02))
Cwidth width vss 1p
Blong long vss V = v(vdd) * 0.5 * (1 + tanh((v(width) - {tau_target}) / 0.005))
Along [long] [long_digital] bridge_cmos
Atrim long_digital pul_low NULL NULL trim NULL flop
Atrim_out [trim] [trim_cmp] drive_cmos

Rclk clk_s vss 1g
Rbias ibias vss 1g
Rwin vref_win vss 1g
Rref vref_trim vss 1g
.ends

* loop filter
.subckt lpf_model vctrl vss r=3.3k c1=60p c2=3p
R1 vctrl mid {r}
C1 mid vss {c1}
C2 vctrl vss {c2}
.ends

* divide by 2, CML levels
.subckt div2_model inp inn outp outn ibias vdd vss
Bin diff vss V = v(inp) - v(inn)
Ain [diff] [clock] bridge_diff
Aone one tie_high
Ahalf one clock NULL NULL half half_n toggle_cml
.model toggle_cml d_tff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=1p fall_delay=1p)
Ap [half] [outp] drive_cml
An [half_n] [outn] drive_cml
Rbias ibias vss 1g
.ends

* divide by 16, CMOS output
.subckt div16_model inp inn div_out vdd vss
Bin diff vss V = v(inp) - v(inn)
Ain [diff] [clock] bridge_diff
Aone one tie_high
A1 one clock NULL NULL q1 NULL toggle_tspc
A2 one q1 NULL NULL q2 NULL toggle_tspc
A3 one q2 NULL NULL q3 NULL toggle_tspc
A4 one q3 NULL NULL q4 NULL toggle_tspc
.model toggle_tspc d_tff(clk_delay=30p set_delay=30p reset_delay=30p ic=0 rise_delay=1p fall_delay=1p)
Aout [q4] [div_out] drive_cmos
.ends

* divide by 32 from the oscillator's phase node (xvco.phase of a vco_model instance, in cycles)
* div_out rises when the phase passes first + 32k, as the div2 and div16 flip-flops above do from a
* start below first, and falls 16 cycles later, each edge delay after that tank crossing (div_out at
* 0.6 V). The bridge, the 5 ps filter and half the drive edge add 16.1 to 16.7 ps, measured at a 2 ps
* step, so the buffer makes up the rest. Counting on the phase rather than on each tank crossing spares
* the solver the flip-flops' events, about 14 time points a tank cycle. The filter's charge makes the
* solver place each edge by its truncation error: at a 50 ps step limit div_out moves 4 ps against a 2 ps
* limit (the flip-flops above: 5 ps), far inside the 72 ps acquisition dead zone.
.subckt divider_phase_model phase div_out vdd vss delay=165p first=1
Bsquare square vss V = 0.6 + 0.6 * tanh(200 * sin(2 * pi * (v(phase) - {first}) / 32))
Rsquare square edge 1k
Cedge edge vss 5f
Aedge [edge] [edge_digital] bridge_cmos
Adelay edge_digital div_late divider_delay
.model divider_delay d_buffer(rise_delay={delay - 16.4p} fall_delay={delay - 16.4p} input_load=1f)
Aout [div_late] [div_out] drive_cmos
Rvdd vdd vss 1g
.ends

* PFD, dead zone and pump
* Only the part of a difference pulse beyond the dead zone pumps: the pulse is ANDed with its own copy
* delayed by D, so a pulse shorter than D leaves no overlap.
.subckt pfd_cp_model ref div fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen
+ vc_low vc_high clr ibias vdd vss
+ icp=0.6m d_acq=70p d_lock=250p reset_delay=50p gclamp=1m headroom=0.1
Aref [ref] [ref_digital] bridge_cmos
Adiv [div] [div_digital] bridge_cmos
Adz [dz_lock] [dz] bridge_cmos
Aclr [clr] [clear] bridge_cmos
Aone one tie_high

* phase-frequency detector
Aup one ref_digital NULL reset up NULL flop
Adn one div_digital NULL reset dn NULL flop
Areset [up dn] reset gate_reset
.model gate_reset d_and(rise_delay={reset_delay} fall_delay=1p input_load=1f)

* difference pulses
Aupn up up_low gate_inv
Adnn dn dn_low gate_inv
Aupx [up dn_low] up_only gate_and
Adnx [dn up_low] dn_only gate_and

* dead zone selected by dz_lock
Adzn dz dz_low gate_inv
Aua up_only up_acq delay_acq
Aul up_only up_lock delay_lock
Ada dn_only dn_acq delay_acq
Adl dn_only dn_lock delay_lock
.model delay_acq d_buffer(rise_delay={d_acq} fall_delay={d_acq} input_load=1f)
.model delay_lock d_buffer(rise_delay={d_lock} fall_delay={d_lock} input_load=1f)
Aus1 [dz up_lock] up_sel_lock gate_and
Aus0 [dz_low up_acq] up_sel_acq gate_and
Auo [up_sel_lock up_sel_acq] up_late gate_or
Aup_pump [up_only up_late] pump_up gate_and
Ads1 [dz dn_lock] dn_sel_lock gate_and
Ads0 [dz_low dn_acq] dn_sel_acq gate_and
Ado [dn_sel_lock dn_sel_acq] dn_late gate_or
Adn_pump [dn_only dn_late] pump_dn gate_and

* pump and clamp
* Each pump current fades within headroom of its rail, which sets the pump's reach on vctrl.
Aup_drive [pump_up] [pump_up_analog] drive_cmos
Adn_drive [pump_dn] [pump_dn_analog] drive_cmos
Bpump vss vctrl I = {icp} * 0.5 * (1 + tanh((v(fll_en) - v(vdd)/2) / 0.02))
+ * (0.5 * (1 + tanh((v(pump_up_analog) - 0.6) / 0.02)) * 0.5 * (1 + tanh((v(vdd) - {headroom} - v(vctrl)) / 0.01))
+ - 0.5 * (1 + tanh((v(pump_dn_analog) - 0.6) / 0.02)) * 0.5 * (1 + tanh((v(vctrl) - {headroom}) / 0.01)))
Bclamp vctrl vmid I = {gclamp} * (v(vctrl) - v(vmid)) * 0.5 * (1 + tanh((v(clamp) - v(vdd)/2) / 0.02))

* sticky flags
* A pump pulse under 10 ps moves no charge through the 20 ps drive edges, and it sets no flag either.
* The divider edge jitters by up to one time step at the bridge, so the FLL parked at a zone edge would
* otherwise flag pulses that carry no charge.
Aup_wide pump_up pump_up_late min_pulse
Adn_wide pump_dn pump_dn_late min_pulse
.model min_pulse d_buffer(rise_delay=10p fall_delay=1p input_load=1f)
Aup_charge [pump_up pump_up_late] up_charge gate_and
Adn_charge [pump_dn pump_dn_late] dn_charge gate_and
Aup_flag one up_charge NULL clear up_flag NULL flop
Adn_flag one dn_charge NULL clear dn_flag NULL flop
Aslow up ref_digital NULL NULL slip_slow NULL flop
Afast dn div_digital NULL NULL slip_fast NULL flop
Aslow_flag one slip_slow NULL clear slow_flag NULL flop
Afast_flag one slip_fast NULL clear fast_flag NULL flop
Aup_out [up_flag] [up_seen] drive_cmos
Adn_out [dn_flag] [dn_seen] drive_cmos
Aslow_out [slow_flag] [slow_seen] drive_cmos
Afast_out [fast_flag] [fast_seen] drive_cmos

* window edges on vctrl, sampled at each reference edge
Blow below vss V = v(vdd) * 0.5 * (1 + tanh((v(vref_lo) - v(vctrl)) / 0.002))
Bhigh above vss V = v(vdd) * 0.5 * (1 + tanh((v(vctrl) - v(vref_hi)) / 0.002))
Alow [below] [below_digital] bridge_cmos
Ahigh [above] [above_digital] bridge_cmos
Alow_flop below_digital ref_digital NULL NULL low_flag NULL flop
Ahigh_flop above_digital ref_digital NULL NULL high_flag NULL flop
Alow_out [low_flag] [vc_low] drive_cmos
Ahigh_out [high_flag] [vc_high] drive_cmos

Rbias ibias vss 1g
.ends

* bias: the ladder taps and vmid, each a fraction of en, which is high at vdd
.subckt bias_model en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd vss
+ mid=0.5 lo=0.2917 hi=0.7083 win=0.25 trim=0.375
Emid vmid vss en vss {mid}
Elo vref_lo vss en vss {lo}
Ehi vref_hi vss en vss {hi}
Ewin vref_win vss en vss {win}
Etrim vref_trim vss en vss {trim}
Evar vb_var vss en vss {mid}
Rvco ib_vco vss 1g
Riso ib_iso vss 1g
Rgm ib_gm vss 1g
Rdiv2 ib_div2 vss 1g
Rpfd ib_pfd vss 1g
Rout ib_out vss 1g
Rvdd vdd vss 1g
.ends
