pfd_cp bench: dead zone, pump current, slip flags and window comparators
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/cells/pfd_cp.spice
.include ../build/cells/bias.spice
.include ../build/cells/lpf.spice

.param vdd=1.2 period=5n start=10n
.param lead=0 offset=0 div_period=5n
.param lock=0 enable=1 clamp_on=0 clear_end=9n hold_r=1 hold_v=0.6
* vctrl ramp for the window comparators: 2.5 mV a cycle across each tap's expected voltage
.param ramp=0 low_ramp={0.35*vdd/1.2} high_ramp={0.85*vdd/1.2} span=10m

* supplies and bias
vdd vdd 0 {vdd}
xbias vdd ib_vco ib_iso ib_gm ib_div2 ibias ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias

* clocks with 50 ps edges through the source impedance of a CMOS driver
vref ref_source 0 pulse(0 {vdd} {start+lead} 50p 50p {period/2-50p} {period})
vdiv div_source 0 pulse(0 {vdd} {start+offset} 50p 50p {div_period/2-50p} {div_period})
rref ref_source ref 1k
rdiv div_source div 1k
cref ref 0 15f
cdiv div 0 15f

* controls from the logic
vfll fll_en 0 {enable*vdd}
vlock dz_lock 0 {lock*vdd}
vclamp clamp 0 {clamp_on*vdd}
vclr clr 0 pwl(0 {vdd} {clear_end} {vdd} {clear_end+100p} 0)
cfll fll_en 0 30f
cdz dz_lock 0 30f
cclamp clamp 0 30f
cclr clr 0 30f

* vctrl on the loop filter; hold_r = 1 ohm makes vhold the measuring point for charge
xlpf vctrl 0 lpf
cwire vctrl 0 45f
rhold vctrl held {hold_r}
vhold held ramp {hold_v}
vramp ramp 0 pwl(0 {ramp*(low_ramp-span)} {start+2*period} {ramp*(low_ramp-span)}
+ {start+10*period} {ramp*(low_ramp+span)} {start+14*period} {ramp*(high_ramp-span)}
+ {start+22*period} {ramp*(high_ramp+span)} {start+30*period} {ramp*(high_ramp-span)}
+ {start+34*period} {ramp*(low_ramp+span)} {start+42*period} {ramp*(low_ramp-span)})

* the g_m stage's window tap divider is the other load on the ladder
xwin_top vref_win win_tap 0 rppd w=0.5e-6 l=184e-6 m=1 b=0
xwin_bottom win_tap 0 0 rppd w=0.5e-6 l=399e-6 m=1 b=0

xdut ref div fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen vc_low vc_high clr ibias vdd 0 pfd_cp
cup up_seen 0 30f
cdn dn_seen 0 30f
cslow slow_seen 0 30f
cfast fast_seen 0 30f
cvc_low vc_low 0 30f
cvc_high vc_high 0 30f

* dynamic nodes start with the PFD idle
.ic v(xdut.up_eval)={vdd} v(xdut.dn_eval)={vdd} v(xdut.slow_hit)=0 v(xdut.fast_hit)=0

.control
set num_threads=1
save i(vhold) v(up_seen) v(dn_seen) v(slow_seen) v(fast_seen) v(vctrl) v(vc_low) v(vc_high)
let tr = 5e-9

* The dead-zone and pump runs start 4 ns in, with clr low 1 ns before the first edge as in the
* other runs: the operating point is already the PFD's idle state, so a longer lead-in buys nothing.
alterparam start = 4n
alterparam clear_end = 3n
let t0 = 4e-9
set zero_charge = 0
set inside_charge = 0
set outside_charge = 1e3
set wrong_sign = 0
set flag_errors = 0

* dead zone: a coarse ramp of phase errors through zero brackets the 1 fC onset on each side,
* a 10 ps ramp across the bracket places it, and two cases then sit 20 ps either side of it
foreach lock 0 1
  let first = -220e-12
  let step = 20e-12
  if $lock eq 1
    let first = -600e-12
    let step = 40e-12
  end
  let cycles = 2 * floor(-first / step + 0.5) + 1
  let middle = (cycles - 1) / 2
  let div_t = tr + step
  let stop = t0 + cycles * tr
  alterparam lock = $lock
  alterparam offset = $&first
  alterparam div_period = $&div_t
  reset
  tran 50p $&stop
  let q = integ(i(vhold))
  let charge = vector(cycles)
  let k = 1
  while k lt cycles
    let n_from = floor(mean(time lt t0 + k * tr - 2.4e-9) * length(time) + 0.5)
    let n_to = floor(mean(time lt t0 + k * tr + 2.4e-9) * length(time) + 0.5)
    let charge[k] = (q[n_to] - q[n_from]) * 1e15
    let k = k + 1
  end
  let largest = abs(charge[middle])
  if largest gt $zero_charge
    set zero_charge = "$&largest"
  end
  foreach side 0 1
    let sign = 1 - 2 * $side
    let k = middle
    let found = 0
    while found eq 0
      let k = k + sign
      if sign * charge[k] ge 1
        let found = 1
      end
      if k eq 1
        let found = 1
      end
      if k eq cycles - 1
        let found = 1
      end
    end
    let bracket = sign * (k - sign - middle) * step
    set bracket$side = "$&bracket"
  end
  set coarse = "$&step"
  destroy all

  foreach side 0 1
    let sign = 1 - 2 * $side
    if $side eq 0
      let low = $bracket0
    else
      let low = $bracket1
    end
    let points = floor($coarse / 10e-12 + 0.5) + 1
    let first = sign * (low - 10e-12)
    let div_t = tr + sign * 10e-12
    let stop = t0 + (points + 1) * tr
    alterparam offset = $&first
    alterparam div_period = $&div_t
    reset
    * 20 ps at most: the step control refines every pulse edge, and against 10 ps the zones moved
    * by under 1.5 ps at tt
    tran 20p $&stop
    let q = integ(i(vhold))
    let charge = vector(points + 1)
    let k = 1
    while k le points
      let n_from = floor(mean(time lt t0 + k * tr - 2.4e-9) * length(time) + 0.5)
      let n_to = floor(mean(time lt t0 + k * tr + 2.4e-9) * length(time) + 0.5)
      let charge[k] = sign * (q[n_to] - q[n_from]) * 1e15
      let k = k + 1
    end
    let k = 1
    while (charge[k] lt 1) and (k lt points)
      let k = k + 1
    end
    let below = charge[k - 1]
    if (k eq 1) or (below lt 0.01)
      let below = 0.01
    end
    let zone = low + (k - 2) * 10e-12 + 10e-12 * ln(1 / below) / ln(charge[k] / below)
    set zone$lock$side = "$&zone"
    set zone = "$&zone"
    destroy all

    * 20 ps inside and 20 ps outside the onset, after one cycle further inside
    let first = sign * ($zone - 60e-12)
    let div_t = tr + sign * 40e-12
    let stop = t0 + 3 * tr
    alterparam offset = $&first
    alterparam div_period = $&div_t
    reset
    tran 20p $&stop
    let q = integ(i(vhold))
    let n_a = floor(mean(time lt t0 + 0.6 * tr) * length(time) + 0.5)
    let n_b = floor(mean(time lt t0 + 1.5 * tr) * length(time) + 0.5)
    let n_c = floor(mean(time lt t0 + 2.5 * tr) * length(time) + 0.5)
    let inside = abs(q[n_b] - q[n_a]) * 1e15
    let outside = sign * (q[n_c] - q[n_b]) * 1e15
    if inside gt $inside_charge
      set inside_charge = "$&inside"
    end
    if outside lt $outside_charge
      set outside_charge = "$&outside"
    end
    * wrong sign or under 3 fC
    if outside lt 3
      let count = $wrong_sign + 1
      set wrong_sign = "$&count"
    end

    * the pump flags follow the charge, and no slip flag sets
    let right_flag = v(up_seen)
    let other_flag = v(dn_seen)
    if sign lt 0
      let right_flag = v(dn_seen)
      let other_flag = v(up_seen)
    end
    let errors = (right_flag[n_b] gt 0.6) + (right_flag[length(time) - 1] lt 0.6)
    let errors = errors + (vecmax(other_flag) gt 0.6) + (vecmax(v(slow_seen)) gt 0.6) + (vecmax(v(fast_seen)) gt 0.6)
    let count = $flag_errors + errors
    set flag_errors = "$&count"
    destroy all
  end
end
let d_acq = ($zone00 + $zone01) / 2 * 1e12
let d_lock = ($zone10 + $zone11) / 2 * 1e12
let gap = ($zone10 - $zone00) * 1e12
if ($zone11 - $zone01) * 1e12 lt gap
  let gap = ($zone11 - $zone01) * 1e12
end
let skew = abs($zone00 - $zone01) * 1e12
if abs($zone10 - $zone11) * 1e12 gt skew
  let skew = abs($zone10 - $zone11) * 1e12
end

* pump current from long pulses (600 and 1000 ps) at three vctrl levels, leakage while silent,
* and a last run (level 0) with fll_en low that must pump nothing
set pump_up = 0
set pump_dn = 0
set spread = 0
set leakage = 0
set disabled_charge = 0
alterparam lock = 0
alterparam offset = -1400p
let div_t = tr + 400e-12
alterparam div_period = $&div_t
foreach level 0.6 0.35 0.85 0
  if $level eq 0
    alterparam hold_v = 0.6
    alterparam enable = 0
  else
    alterparam hold_v = $level
  end
  reset
  let stop = t0 + 7 * tr
  tran 40p $&stop
  let silent = abs(i(vhold)[0]) * 1e9
  if silent gt $leakage
    set leakage = "$&silent"
  end
  let q = integ(i(vhold))
  let pulse_charge = vector(7)
  let k = 1
  while k lt 7
    let n_from = floor(mean(time lt t0 + k * tr - 2.4e-9) * length(time) + 0.5)
    let n_to = floor(mean(time lt t0 + k * tr + 2.4e-9) * length(time) + 0.5)
    let pulse_charge[k] = (q[n_to] - q[n_from]) * 1e15
    let k = k + 1
  end
  if $level eq 0
    let largest = vecmax(abs(pulse_charge))
    set disabled_charge = "$&largest"
  else
    let current_dn = (pulse_charge[2] - pulse_charge[1]) / 400
    let current_up = (pulse_charge[6] - pulse_charge[5]) / 400
    if $level eq 0.6
      set pump_up = "$&current_up"
      set pump_dn = "$&current_dn"
    end
    let deviation = 100 * abs(current_up / $pump_up - 1)
    if 100 * abs(current_dn / $pump_dn - 1) gt deviation
      let deviation = 100 * abs(current_dn / $pump_dn - 1)
    end
    if deviation gt $spread
      set spread = "$&deviation"
    end
  end
  destroy all
end

* window comparators: vctrl through 20 ohm goes up across vref_lo and vref_hi and back down,
* with the pump off and div held low. Each rising edge of ref is one decision; vctrl is read at the
* edge and the outputs 2 ns later. A change of an output between two decisions places its threshold
* halfway between the two vctrl readings, and its sense must match the comparator's.
alterparam start = 10n
alterparam clear_end = 9n
let t0 = 10e-9
alterparam lock = 0
alterparam enable = 0
alterparam clamp_on = 0
alterparam hold_r = 20
alterparam hold_v = 0
alterparam ramp = 1
alterparam lead = 0
alterparam offset = 1u
alterparam div_period = 5n
reset
let decisions = 42
let stop = t0 + decisions * tr
tran 100p $&stop
let level = vector(decisions)
let low_out = vector(decisions)
let high_out = vector(decisions)
let k = 0
while k lt decisions
  let n_edge = floor(mean(time lt t0 + k * tr) * length(time) + 0.5)
  let n_read = floor(mean(time lt t0 + k * tr + 2e-9) * length(time) + 0.5)
  let level[k] = v(vctrl)[n_edge]
  let low_out[k] = v(vc_low)[n_read] gt 0.6
  let high_out[k] = v(vc_high)[n_read] gt 0.6
  let k = k + 1
end
set vc_errors = 0
foreach side 0 1
  let out = low_out
  if $side eq 1
    let out = high_out
  end
  let up_count = 0
  let down_count = 0
  let up_sum = 0
  let down_sum = 0
  * the first decisions only move the set-reset latches out of their power-up state
  let k = 3
  while k lt decisions
    if out[k] ne out[k - 1]
      let middle = (level[k] + level[k - 1]) / 2
      let rising = level[k] gt level[k - 1]
      * vc_low falls and vc_high rises as vctrl rises
      let right = (out[k] eq rising)
      if $side eq 0
        let right = (out[k] ne rising)
      end
      if right eq 0
        let count = $vc_errors + 1
        set vc_errors = "$&count"
      end
      if rising
        let up_count = up_count + 1
        let up_sum = up_sum + middle
      else
        let down_count = down_count + 1
        let down_sum = down_sum + middle
      end
    end
    let k = k + 1
  end
  let count = $vc_errors + abs(up_count - 1) + abs(down_count - 1)
  set vc_errors = "$&count"
  if (up_count gt 0) and (down_count gt 0)
    let threshold = (up_sum / up_count + down_sum / down_count) / 2
    let hysteresis = abs(up_sum / up_count - down_sum / down_count) * 1e3
    if $side eq 0
      set vc_low = "$&threshold"
      set vc_hyst_low = "$&hysteresis"
    else
      set vc_high = "$&threshold"
      set vc_hyst_high = "$&hysteresis"
    end
  else
    echo "pfd_cp: a window comparator did not change both ways on the vctrl ramp (0 vc_low, 1 vc_high): $side"
  end
end
destroy all
alterparam ramp = 0
alterparam hold_v = 0.6
alterparam offset = 0

* slip flags: one and two band steps (70 MHz at 6.4 GHz) of both signs, pump off and clamp on as in
* the band search. The start phase brings the faster input's edge to 200 ps short of the other input's
* next edge after 30 cycles at one step and 15 at two, and the run ends one cycle after that.
alterparam hold_r = 1e12
alterparam hold_v = 0.6
alterparam enable = 0
alterparam clamp_on = 1
alterparam clear_end = 12n
set slip_missed = 0
set slip_cycles = 0
foreach slip_step 1 -1 2 -2
  let div_t = tr / (1 + $slip_step * 70 / 6400)
  let wrap_cycle = 45 - 15 * abs($slip_step)
  let phase = tr - 200e-12 - wrap_cycle * abs(div_t - tr)
  let stop = 12e-9 + (wrap_cycle + 1) * tr
  alterparam div_period = $&div_t
  if $slip_step lt 0
    alterparam lead = 0
    alterparam offset = $&phase
  else
    alterparam lead = $&phase
    alterparam offset = 0
  end
  reset
  tran 100p $&stop
  let right_flag = v(fast_seen)
  let wrong_flag = v(slow_seen)
  if $slip_step lt 0
    let right_flag = v(slow_seen)
    let wrong_flag = v(fast_seen)
  end
  let missed = (right_flag[length(time) - 1] lt 0.6) + (vecmax(wrong_flag) gt 0.6) gt 0
  let count = $slip_missed + missed
  set slip_missed = "$&count"
  if right_flag[length(time) - 1] gt 0.6
    let n_set = floor(mean(right_flag lt 0.6) * length(time) + 0.5)
    let cycles = (time[n_set] - 12e-9) / tr
    if cycles gt $slip_cycles
      set slip_cycles = "$&cycles"
    end
  end
  destroy all
end

echo "charge_zero_fc = $zero_charge"
echo "inside_charge_fc = $inside_charge"
echo "outside_charge_fc = $outside_charge"
echo "wrong_sign = $wrong_sign"
echo "flag_errors = $flag_errors"
echo "d_acq_ps = $&d_acq"
echo "d_lock_ps = $&d_lock"
echo "dz_gap_ps = $&gap"
echo "dz_skew_ps = $&skew"
echo "pump_up_ma = $pump_up"
echo "pump_dn_ma = $pump_dn"
echo "pump_spread_pct = $spread"
echo "leakage_na = $leakage"
echo "disabled_charge_fc = $disabled_charge"
echo "slip_missed = $slip_missed"
echo "slip_cycles = $slip_cycles"
if $?vc_low
  echo "vc_low_v = $vc_low"
end
if $?vc_high
  echo "vc_high_v = $vc_high"
end
if $?vc_low & $?vc_high
  let hysteresis = $vc_hyst_low
  if $vc_hyst_high gt hysteresis
    let hysteresis = $vc_hyst_high
  end
  echo "vc_hyst_mv = $&hysteresis"
end
echo "vc_errors = $vc_errors"

* processor time from ngspice's own user and system ticks ($$ is its process); ngspice lowercases
* a set line, hence the grep for the tick rate
set ticks = ( `cut -d" " -f14-15 /proc/$$/stat` )
set tick_rate = `getconf -a | grep -i '^clk_tck ' | tr -s ' ' | cut -d' ' -f2`
if $#ticks ne 2 | $#tick_rate ne 1
  echo "Error: pfd_cp: no processor time for this run"
  quit 1
end
let cpu = ($ticks[1] + $ticks[2])/$tick_rate
echo "cpu_s = $&cpu"
.endc
.end
