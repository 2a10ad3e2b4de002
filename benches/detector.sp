Azorel detector: pulser, sampler, isolation buffer and g_m stage over one walk of the sampling phase
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include build/cells/bias.spice
.include build/cells/pulser.spice
.include build/cells/isobuf.spice
.include build/cells/sampler.spice
.include build/cells/gm.spice

* The reference period is one 16th of an oscillator period longer than 5 ns, so the sampling
* phase steps 2 pi / 16 a cycle and 16 recorded cycles cover one oscillator period evenly.
* After the walk the reference runs at exactly 5 ns, placed by the control section, for the
* comparator reads: ntrim codes at the held zero, each held for trim_periods periods (the logic's
* 16 clk100 cycles), then nwindow reads on each side of it, each after a period at the held zero.
.param vdd=1.2
.param fosc=6.4e9 tref={5n + 1/(16*fosc)}
.param tdelay=1n nsettle=5 ncycles=16
.param ntrim=5 trim_periods=32 nwindow=2
.param twalk={tdelay + (nsettle + ncycles)*tref}
.param tstop={twalk + (ntrim*trim_periods + 1 + 4*nwindow)*5n + 200p}

* Tank swing (differential peak) and common mode at the corner, picked by its supply. They are the
* oscillator's own at the band that holds 6.4 GHz and its lock voltage, as the model's fit measures
* them (tank_swing_v and tank_cm_v): band 5 at 0.559 V at slow, band 6 at 0.607 V at tt and at
* 0.488 V at fast, from signoff sim of the model bench, schematic.
.param tank_swing={vdd < 1.17 ? 0.849 : vdd > 1.23 ? 0.833 : 0.842}
.param tank_cm={vdd < 1.17 ? 0.439 : vdd > 1.23 ? 0.415 : 0.427}
.param itank={2.43m*tank_swing/1.0} ctank=1.19p

* Step limit of the run (hstep), and the step the figures were set at (hset). The trapezoidal rule
* answers a sine at f as the circuit would at tan(pi f h)/(pi h), so at a step of h the driven tank
* would sit off its tuning; its L and C (and its wire capacitors) are scaled by (x/tan x)(tan x0/x0),
* x = pi fosc hstep and x0 = pi fosc hset, so that it answers the 6.4 GHz drive as at hset
* (as model/fit.tcl's detector runs do).
.param hstep=9p hset=5p
.param xstep={3.141592653589793*fosc*hstep} xset={3.141592653589793*fosc*hset}
.param warp={xstep/tan(xstep)*tan(xset)/xset}
.csparam hstep={hstep}
.csparam tstop={tstop} fosc={fosc} tref={tref} tdelay={tdelay} nsettle={nsettle} ncycles={ncycles}
.csparam twalk={twalk} ntrim={ntrim} trim_periods={trim_periods} nwindow={nwindow}

* supply and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias
Rib_vco ib_vco 0 12k
Rib_div2 ib_div2 0 12k
Rib_pfd ib_pfd 0 12k
Rib_out ib_out 0 12k
Cvmid vmid 0 30f
Cvb_var vb_var 0 30f

* Tank: 220 ohm, 0.5 nH and the rest of its capacitance a side around tank_cm, and ctank keeps it
* near resonance. The current drive is scaled from 2.43 mA, which gave 1.0 V differential peak with
* the isolation buffer on it, to tank_swing. The driven tank comes out 1 to 1.6 % below tank_swing
* (detector_tank_v of the fit's walk at the three corners).
Vtankcm tankcm 0 {tank_cm}
Itankp tankcm tankp sin(0 {itank} {fosc} 0 0 0)
Itankn tankcm tankn sin(0 {-itank} {fosc} 0 0 0)
Rtankp tankp tankcm 220
Rtankn tankn tankcm 220
Ltankp tankp tankcm {0.5n*warp}
Ltankn tankn tankcm {0.5n*warp}
Ctankp tankp 0 {ctank*warp}
Ctankn tankn 0 {ctank*warp}
Cwire_tankp tankp 0 {9f*warp}
Cwire_tankn tankn 0 {9f*warp}

* Reference pad from 50 ohm, 1.6 V open circuit, 100 ps edges. The source sits at its mean
* until just before the first edge, so the pulser's AC-coupled receiver starts near its settled
* bias.
Vref ref_pulse 0 pulse(0 1.6 {tdelay} 100p 100p {tref/2 - 100p} {tref})
Vref_start ref_source ref_pulse pwl(0 0.8 {tdelay - 0.3n} 0.8 {tdelay - 0.2n} 0)
Rref ref_source ref_in 50
Cwire_ref ref_in 0 15f

* pulse width code, 6 for about 0.5 ns over the walk
.param wcode=6
.csparam wcode={wcode}
Vwcode4 wcode4 0 {vdd*floor(wcode/16)}
Vwcode3 wcode3 0 {vdd*(floor(wcode/8) - 2*floor(wcode/16))}
Vwcode2 wcode2 0 {vdd*(floor(wcode/4) - 2*floor(wcode/8))}
Vwcode1 wcode1 0 {vdd*(floor(wcode/2) - 2*floor(wcode/4))}
Vwcode0 wcode0 0 {vdd*(wcode - 2*floor(wcode/2))}
Vss_en ss_en 0 {vdd}

xpulser ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd 0 pulser
Cwire_ref_cmos ref_cmos 0 15f
Cwire_clk100 clk100 0 30f
Cwire_clk_s clk_s 0 4.5f
Cwire_clk_sb clk_sb 0 4.5f
Cwire_pul pul 0 4.5f

xisobuf tankp tankn bufp bufn ib_iso vdd 0 isobuf
Cwire_bufp bufp 0 4.5f
Cwire_bufn bufn 0 4.5f

xsampler bufp bufn clk_s clk_sb vsp vsn vdd 0 sampler
Cwire_vsp vsp 0 4.5f
Cwire_vsn vsn 0 4.5f

* The loop filter is a 0.6 V source here, so its current is the g_m stage's output.
Vctrl vctrl 0 0.6
xgm vsp vsn pul clk_s vctrl ib_gm vref_win vref_trim win_out trim_cmp vdd 0 gm
Cwire_win_out win_out 0 30f
Cwire_trim_cmp trim_cmp 0 30f

* The g_m stage's latches regenerate at the operating point with equal inputs (held zero, empty
* replica capacitors), and gmin stepping left each at a balanced mid-rail solution (trim_cmp 0.61 V
* at tt) that a nodeset did not move, so each starts on one side. Gmin stepping is still needed:
* the direct solution diverges from its first iteration at the pulser's input, ref_in and its
* rppd termination, where no node floats.
.ic v(xgm.above)=0 v(xgm.notabove)={vdd} v(xgm.below)=0 v(xgm.notbelow)={vdd}
.ic v(xgm.repbig)=0 v(xgm.repsmall)={vdd} v(trim_cmp)=0 v(xgm.trimb)={vdd}

* With the reference at its mean the pulser's receiver sits at its own threshold, so mismatch sets
* clk_s at the operating point. Where it comes out low (samples 4 and 5 at tt) the sampler holds,
* vsp and vsn are held only by the hold capacitors, and gmin and source stepping fail. They start
* at the isolation buffer's output bias at tt. Where the sampler tracks, the switches pull them
* back to the buffer once the start is released at time 0.
.ic v(vsp)=0.97 v(vsn)=0.97

.control
set num_threads=1

* Stop 4 ns into the walk's last cycle, when its sample is held and both comparators have decided.
* The stops are "time ge t" (">" would redirect the command's output): "time = t" holds only at a
* time point within 3 ulp of t, and at an 8 ps step the first comparator read's stop was missed, so
* the run went on to tstop. A "ge" stop holds at every later point as well, so each is deleted
* (delete all: the deck has no other stops, saves or traces) before the next is set.
let walk_stop = twalk - tref + 4n
stop when time ge $&walk_stop
* 17 steps an oscillator cycle, the tank scaled for it (above). At 5 ps against 3 ps the static error
* moved 0.01 ps and A 0.2 %; for 9 ps against 5 ps see doc/failures/detector-run-time.md.
tran $&hstep $&tstop 0 $&hstep

* held sample and window comparator of each walk cycle, and the phase where the held sine
* crosses zero rising
let held_walk = vector(ncycles)
let phase_walk = vector(ncycles)
let inside_walk = vector(ncycles)
let trim_walk = vector(ncycles)
let supply = v(vdd)[length(time) - 1]
let vheld = v(vsp) - v(vsn)
let sine_part = 0
let cosine_part = 0
let k = 0
while k < ncycles
  let tedge = tdelay + 50p + (nsettle + k)*tref
  let turns = fosc*tedge
  let phase = 2*pi*(turns - floor(turns))
  let tend = -1
  let held = -1e3
  let inside = -1
  let trim = -1
  let read_time = tedge - 50p + 3.5n
  meas tran tend when v(pul)=0.6 fall=1 from=$&tedge to=$&tedge+tref > /dev/null
  let thold = tend - 20p
  meas tran held find vheld at=$&thold > /dev/null
  meas tran inside find v(win_out) at=$&read_time > /dev/null
  meas tran trim find v(trim_cmp) at=$&read_time > /dev/null
  if tend < tedge | held < -100 | inside = -1 | trim = -1
    echo "Error: detector: no held sample or comparator read in walk cycle $&k"
    quit 1
  end
  let held_walk[k] = held
  let phase_walk[k] = phase
  let inside_walk[k] = inside gt supply/2
  let trim_walk[k] = trim gt supply/2
  let sine_part = sine_part + held*sin(phase)
  let cosine_part = cosine_part - held*cos(phase)
  let k = k + 1
end
* atan2(cosine_part, sine_part) for the evenly spaced phases
let zero = atan(cosine_part/sine_part)
if sine_part < 0
  let zero = zero + pi
end

* Window comparator over the walk. Its latch remembers the last decision, so the threshold is
* taken after a decision inside, as in lock: each side's bracket comes from the walk's reads that
* follow an inside read, the largest held voltage inside and the smallest outside.
let amplitude = 2*sqrt(sine_part^2 + cosine_part^2)/ncycles
echo "# stage code offset_rad held_v trim inside" > detector_comparators.txt
let inside_high = 0
let outside_high = amplitude
let inside_low = 0
let outside_low = -amplitude
let k = 0
while k < ncycles
  let offset = phase_walk[k] - zero
  let offset = offset - 2*pi*floor((offset + pi)/(2*pi))
  let held = held_walk[k]
  let inside = inside_walk[k]
  let trim = trim_walk[k]
  echo "walk $&wcode $&offset $&held $&trim $&inside" >> detector_comparators.txt
  if k > 0
    if inside_walk[k - 1]
      if inside & held > inside_high
        let inside_high = held
      end
      if inside = 0 & held > 0 & held < outside_high
        let outside_high = held
      end
      if inside & held < inside_low
        let inside_low = held
      end
      if inside = 0 & held < 0 & held > outside_low
        let outside_low = held
      end
    end
  end
  let k = k + 1
end

* The comparator cycles run at exactly 5 ns from the first edge after the walk that samples at
* the held zero. Each read is 3.5 ns after the cycle's edge, as the fit reads them; the next cycle's
* code and edge are set there, after the trim decision and before the next sample.
let turns = fosc*(twalk + 50p) - zero/(2*pi)
let first_edge = (ceil(turns) + zero/(2*pi))/fosc - 50p

* Trim comparator at the held zero, as the logic's code search: code 16 first with bit 4 under
* test, each code held for trim_periods periods and trim_cmp read in the last of them. A high read
* clears the bit under test, and the next lower bit is set. Every period of a hold is recorded, as
* stage hold, and the last one as stage trim. At the final code the window comparator then halves
* one side's bracket a period, the two sides in turn, at the phase that gives the bracket's middle
* on the held sine. A period at the held zero goes before each window read, so that it follows an
* inside read.
* The held zero of the fixed 5 ns period sits about 1 ps from the walk's, and the held sample
* settles toward it over several cycles, so every period at the held zero moves the phase by its
* own held voltage over A.
let zero_shift = 0
let code = 16
let bit = 16
let code_set = -1
let hold_period = 0
let decisions = 0
let offset = 0
let cycle = 0
let window_reads = 0
let window_next = 0
while decisions < ntrim | window_reads < 2*nwindow
  if code ne code_set
    let bits = code
    let weight = 16
    while weight > 0.5
      let level = supply*floor(bits/weight)
      let bits = bits - weight*floor(bits/weight)
      if weight = 16
        alter vwcode4 dc = $&level
      end
      if weight = 8
        alter vwcode3 dc = $&level
      end
      if weight = 4
        alter vwcode2 dc = $&level
      end
      if weight = 2
        alter vwcode1 dc = $&level
      end
      if weight = 1
        alter vwcode0 dc = $&level
      end
      let weight = weight/2
    end
    let code_set = code
  end
  let offset = zero_shift
  if window_next
    let target = (inside_high + outside_high)/2
    if window_reads - 2*floor(window_reads/2) = 1
      let target = (inside_low + outside_low)/2
    end
    let ratio = target/amplitude
    if abs(ratio) > 0.95
      let ratio = 0.95*ratio/abs(ratio)
    end
    let offset = zero_shift + atan(ratio/sqrt(1 - ratio^2))
  end
  let edge = first_edge + cycle*5n + offset/(2*pi*fosc)
  alter @vref[pulse] = [ 0 1.6 $&edge 100p 100p 2.4n 5n ]
  let read_time = edge + 3.5n
  delete all
  stop when time ge $&read_time
  resume

  let vheld = v(vsp) - v(vsn)
  let tend = -1
  let held = -1e3
  meas tran tend when v(pul)=0.6 fall=1 from=$&edge to=$&read_time > /dev/null
  let thold = tend - 20p
  meas tran held find vheld at=$&thold > /dev/null
  if tend < edge | held < -100
    echo "Error: detector: no held sample in comparator cycle $&cycle"
    quit 1
  end
  let trim = v(trim_cmp)[length(time) - 1] gt supply/2
  let inside = v(win_out)[length(time) - 1] gt supply/2
  let cycle = cycle + 1

  if window_next
    echo "window $&code $&offset $&held $&trim $&inside" >> detector_comparators.txt
    if window_reads - 2*floor(window_reads/2) = 0
      if inside
        let inside_high = held
      else
        let outside_high = held
      end
    else
      if inside
        let inside_low = held
      else
        let outside_low = held
      end
    end
    let window_reads = window_reads + 1
    let window_next = 0
  else
    let zero_shift = zero_shift - held/amplitude
    if decisions < ntrim
      let hold_period = hold_period + 1
      if hold_period < trim_periods
        echo "hold $&code $&offset $&held $&trim $&inside" >> detector_comparators.txt
      else
        echo "trim $&code $&offset $&held $&trim $&inside" >> detector_comparators.txt
        let hold_period = 0
        let decisions = decisions + 1
        if trim
          let code = code - bit
        end
        let bit = bit/2
        if bit >= 1
          let code = code + bit
        end
      end
    else
      echo "zero $&code $&offset $&held $&trim $&inside" >> detector_comparators.txt
      let window_next = 1
    end
  end
end

* walk records: one row a cycle, from the middle of the reference edge to the next. The measures
* print nothing, so the log carries no stray name = number lines.
echo "# fosc_hz $&fosc" > detector_cycles.txt
echo "# cycle phase_rad held_v charge_c" >> detector_cycles.txt
let k = 0
let width_sum = 0
while k < ncycles
  let tedge = tdelay + 50p + (nsettle + k)*tref
  let phase = phase_walk[k]
  let held = held_walk[k]
  let tstart = -1
  let tend = -1
  let charge = -1
  meas tran tstart when v(pul)=0.6 rise=1 from=$&tedge to=$&tedge+tref > /dev/null
  meas tran tend when v(pul)=0.6 fall=1 from=$&tedge to=$&tedge+tref > /dev/null
  meas tran charge integ i(vctrl) from=$&tedge to=$&tedge+tref > /dev/null
  if tstart < 0 | tend < tstart | charge = -1
    echo "detector: measurement missing in cycle $&k" >> detector_cycles.txt
  end
  echo "$&k $&phase $&held $&charge" >> detector_cycles.txt
  let width_sum = width_sum + tend - tstart
  let k = k + 1
end
let tau = width_sum/ncycles
echo "# tau_s $&tau" >> detector_cycles.txt

* ngspice's own user and system ticks ($$ is its process), for the post script
echo `cut -d" " -f14-15 /proc/$$/stat` > detector_cpu.txt
.endc
.end
