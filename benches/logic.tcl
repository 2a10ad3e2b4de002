# Logic bench: the controller RTL closed around the behavioural loop at typical, one check a case
#   tclsh benches/logic.tcl                  every case, two ngspice runs at once
#   tclsh benches/logic.tcl -case NAME       one case, in the folder given by -folder

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model cosim.tcl]
set cosim::niceness 10

# model parameters at typical
proc model_parameters {} {
    global root
    set handle [open [file join $root model params_tt.spice]]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+[a-zA-Z]*)} $text] {
        dict set result $name [spice_number $value]
    }
    foreach name {vco_f_top vco_step vco_c1 pfd_d_acq pfd_headroom} {
        if {![dict exists $result $name]} {
            error "logic: $name is missing from model/params_tt.spice"
        }
    }
    return $result
}

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "logic: unreadable number $text"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

set model [model_parameters]
set f_top [dict get $model vco_f_top]
set tuning_step [dict get $model vco_step]
set tuning_c1 [dict get $model vco_c1]
set d_acq [dict get $model pfd_d_acq]
set headroom [dict get $model pfd_headroom]
set vmid 0.6
set window {0.35 0.85}

# Time steps. The handover cases park the divider 3.5 ps inside D_acq. At a 50 ps step the divider's
# edge reaches the PFD 2.6 ps later on average and scatters over about 10 ps, which takes the park past
# D_acq on some edges, so these two keep the 8 ps step at which they were placed. The other cases run
# at the model bench's 50 ps: their margins to a dead zone are tens of picoseconds, and the sampling
# phase, which places the dead-path cases 8 ps inside the window, moves by less than 1 ps.
set fine_step 8p
set coarse_step 50p

# Cases that start in FLL only to reach a later event begin their first count 96 cycles in, so that
# it lasts 32 cycles (0.32 us) instead of 128. The flags are still clean at its start, since clr is
# held until the preset state is forced.
set count_skip 96

# The oscillator model's tuning: (f_top / f)^2 = 1 + step * band + c1 * (vctrl - vmid)
proc band_frequency {band vctrl} {
    global f_top tuning_step tuning_c1 vmid
    return [expr {$f_top / sqrt(1 + $tuning_step * $band + $tuning_c1 * ($vctrl - $vmid))}]
}

proc lock_vctrl {band f_ref} {
    global f_top tuning_step tuning_c1 vmid
    set load [expr {($f_top / (32.0 * $f_ref)) ** 2}]
    return [expr {$vmid + ($load - 1 - $tuning_step * $band) / $tuning_c1}]
}

# gain at band 8 and vmid, for small offsets from a lock point
set kvco [expr {-0.5 * $f_top * $tuning_c1 / (1 + 8 * $tuning_step) ** 1.5}]

proc band_holds {band target} {
    global window
    lassign $window low high
    return [expr {[band_frequency $band $low] <= $target && $target <= [band_frequency $band $high]}]
}

# Reference delay that puts the divider edge x seconds ahead of the reference edge (x < 0: behind),
# as the PFD's flip-flops see them at the 8 ps step. The constant was set for the flip-flop dividers.
# With the divider read from the oscillator's phase it left the divider 9 ps later than asked (the
# handover cases parked 57.5 and 75.1 ps from the reference edge for 66.5 ps), so it is 9 ps larger
# here, and the handover and dead-path cases take 9 ps off their extra divider delay to keep their
# sampling phase.
proc ref_delay_for {x phase vctrl band {extra 0}} {
    set f [band_frequency $band $vctrl]
    return [expr {(2 - $phase) / $f + $x + $extra - 32e-12}]
}

# the loop in lock at 200 MHz in band 8: the crossing 6.2 ps ahead of the sampling instant
proc locked_start {} {
    set vctrl [lock_vctrl 8 200e6]
    return [dict create f_ref 200e6 vctrl $vctrl phase 0.6 \
        ref_delay [expr {1.4 / [band_frequency 8 $vctrl] + 6.2e-12 - 50e-12}] \
        preset {PRESET_STATE 6 PRESET_BAND 8 PRESET_TRIM 6 PRESET_LOCK 1}]
}

# ---------------------------------------------------------------- event helpers

proc value_at {events name time} {
    set value ""
    foreach event $events {
        lassign $event t n v
        if {$t > $time} break
        if {$n eq $name} {set value [lindex $v 0]}
    }
    if {$value eq ""} {
        error "logic: no value of $name by [format %.4g $time] s"
    }
    return $value
}

proc first_event {events name value {after 0}} {
    foreach event $events {
        lassign $event t n v
        if {$t >= $after && $n eq $name && [lindex $v 0] == $value} {
            return $t
        }
    }
    return ""
}

proc count_events {events names from to} {
    set count 0
    foreach event $events {
        lassign $event t n v
        if {$t >= $from && $t <= $to && $n in $names} {incr count}
    }
    return $count
}

proc us {time} {
    return [format %.3f [expr {$time * 1e6}]]
}

# ---------------------------------------------------------------- cases
# Each case gives its deck options and a check that returns {pass|fail text}.

proc case_band {f_ref sense} {
    global vmid
    # BAND from the start; the divider a quarter period ahead of or behind the reference at the
    # start of the first slip window, 16 logic cycles after BAND is entered
    set t_window [expr {25e-9 + 16 * 2 / $f_ref}]
    set f_band [band_frequency 8 $vmid]
    set t_div0 [expr {0.4 / $f_band + 165e-12}]
    set div_period [expr {32 / $f_band}]
    set period [expr {1 / $f_ref}]
    set t_div [expr {$t_div0 + round(($t_window - $t_div0) / $div_period) * $div_period}]
    set shift [expr {$sense eq "lead" ? $period / 4 : -$period / 4}]
    set delay [expr {fmod($t_div + $shift - 50e-12, $period)}]
    while {$delay < 0.2e-9} {set delay [expr {$delay + $period}]}
    return [dict create title "band search at [expr {$f_ref / 1e6}] MHz, divider ${sense}ing" \
        f_ref $f_ref ref_delay $delay vctrl $vmid stop 3.5e-6 preset {PRESET_STATE 2} \
        stop_when {fll_en rise 0} time_step $::coarse_step]
}

proc check_band {f_ref events} {
    set target [expr {32 * $f_ref}]
    set entry [first_event $events state 3]
    if {$entry eq ""} {
        return [list fail "BAND did not end within the run"]
    }
    set band [value_at $events band [expr {$entry + 15e-9}]]
    set steps [count_events $events band 30e-9 $entry]
    set text "band $band after $steps moves at [us $entry] us"
    if {![band_holds $band $target]} {
        return [list fail "$text, whose window range does not hold [format %.4f [expr {$target / 1e9}]] GHz"]
    }
    return [list pass "$text holds [format %.4f [expr {$target / 1e9}]] GHz inside the control window"]
}

# A reference for which band 7 locks at vctrl 0.33 V, below the window, and band 8 near vmid, so the FLL
# must move to band 8
set window_band_ref [expr {[band_frequency 7 0.33] / 32}]

# The pump's first pulses hold vctrl above the window's lower edge until about 0.37 us, so the first
# count starts 64 cycles in and ends at 0.67 us.
proc case_window_band {} {
    set f_ref $::window_band_ref
    set vctrl [lock_vctrl 7 $f_ref]
    return [dict create title "first band's lock voltage below the window" f_ref $f_ref vctrl $vctrl \
        stop 8e-6 preset {PRESET_STATE 3 PRESET_BAND 7 PRESET_TRIM 6 PRESET_TIMER 64} \
        stop_when {lock rise 0.1e-6} time_step $::coarse_step]
}

proc check_window_band {events log} {
    set move [first_event $events band 8 0.1e-6]
    set lock [first_event $events lock 1]
    if {$move eq ""} {
        return [list fail "band 7 was kept, lock voltage [format %.3f [lock_vctrl 7 $::window_band_ref]] V"]
    }
    if {$lock eq ""} {
        return [list fail "band moved to 8 at [us $move] us, but lock did not rise"]
    }
    set band [value_at $events band $lock]
    if {![regexp -line {^vctrl_end = ([-0-9.eE+]+)} $log -> vctrl]} {
        return [list fail "no vctrl at the end of the run"]
    }
    if {$band != 8 || $vctrl < 0.35 || $vctrl > 0.85} {
        return [list fail "lock in band $band with vctrl [format %.3f $vctrl] V"]
    }
    return [list pass "band 7 to 8 at [us $move] us, lock at [us $lock] us with vctrl [format %.3f $vctrl] V"]
}

proc case_handover {sign} {
    global d_acq
    # Parked at 0.95 D_acq. The extra divider delay moves the divider edges against the oscillator's
    # crossings so that the crossing the sampler pulls to lies about 60 ps further out (59.9 and 60.3 ps
    # at the 8 ps step, to 126 ps from the reference edge). The count is cut to 32 cycles, so handover
    # comes at 0.35 us and LOCKED at 0.85 us, and the run keeps its 0.6 us in LOCKED.
    set x [expr {$sign * 0.95 * $d_acq}]
    set extra [expr {$sign > 0 ? 7e-12 : 104e-12}]
    set vctrl [lock_vctrl 8 200e6]
    return [dict create title "handover parked at [expr {$sign > 0 ? "+" : "-"}]0.95 D_acq" f_ref 200e6 \
        vctrl $vctrl ref_delay [ref_delay_for $x 0.6 $vctrl 8 [expr {$extra + 11e-12}]] div_delay $extra \
        stop 1.44e-6 preset [list PRESET_STATE 3 PRESET_BAND 8 PRESET_TRIM 6 PRESET_TIMER $::count_skip] \
        time_step $::fine_step]
}

proc check_handover {events} {
    set handover [first_event $events state 4]
    if {$handover eq ""} {
        return [list fail "no silent count, so no handover"]
    }
    set locked [first_event $events state 6 $handover]
    if {$locked eq ""} {
        return [list fail "handover at [us $handover] us did not reach LOCKED"]
    }
    set end $::run_end
    set pulses [count_events $events {up_seen dn_seen} $handover $end]
    set losses [count_events $events lol $handover $end]
    if {$pulses || $losses} {
        return [list fail "$pulses pump pulses and $losses lol changes after handover at [us $handover] us"]
    }
    return [list pass "handover at [us $handover] us, no pump pulse and no loss of lock to [us $end] us"]
}

proc case_slip {} {
    # a 90 ps step of the reference moves the nearest crossing to the next oscillator cycle
    return [dict merge [locked_start] [dict create title "one sampler slip in lock" stop 0.8e-6 \
        ref_step {0.2e-6 90e-12} stop_when {lol rise 0} time_step $::coarse_step]]
}

proc check_slip {events} {
    set lol [first_event $events lol 1]
    if {$lol eq "" || $lol < 0.2e-6} {
        return [list fail "lol did not rise after the slip at 0.2 us"]
    }
    set pulses [count_events $events {up_seen dn_seen} 0.1e-6 $lol]
    return [list pass "lol at [us $lol] us, $pulses pump pulses before it"]
}

proc case_phase_step {} {
    return [dict merge [locked_start] [dict create title "reference phase step in lock" stop 8e-6 \
        ref_step {0.2e-6 1e-9} stop_when {lock rise 1e-6} time_step $::coarse_step]]
}

proc check_phase_step {events} {
    set lol [first_event $events lol 1]
    if {$lol eq ""} {
        return [list fail "lol did not rise after the 1 ns step"]
    }
    set lock [first_event $events lock 1 $lol]
    if {$lock eq ""} {
        return [list fail "lol at [us $lol] us, no lock again"]
    }
    set moves [count_events $events {band wcode} 0.1e-6 $lock]
    if {$moves} {
        return [list fail "lock again at [us $lock] us, but $moves code changes"]
    }
    return [list pass "lol at [us $lol] us, lock again at [us $lock] us with band 8 and code 6 kept"]
}

proc case_registers {} {
    set start [locked_start]
    set bus {}
    foreach {n we addr wdata} {
        30 1 0 3   70 1 0 1   90 1 5 165   94 0 5 0   98 1 1 3   102 0 1 0
        106 1 2 20   110 0 2 0   114 0 3 0   130 1 0 5
    } {
        lappend bus [cosim::access $start $n $we $addr $wdata]
    }
    return [dict merge $start [dict create title "mode, registers and recalibrate" stop 0.75e-6 bus $bus \
        time_step $::coarse_step]]
}

proc check_mode {events} {
    set on [first_event $events half 1]
    set off [first_event $events half 0 0.1e-6]
    if {$on eq "" || $off eq ""} {
        return [list fail "half did not follow the mode writes"]
    }
    set moves [count_events $events {band wcode} 0.1e-6 0.6e-6]
    set drops [count_events $events {lock lol} 0.1e-6 0.6e-6]
    if {$moves || $drops} {
        return [list fail "$moves code changes and $drops lock flag changes across the mode writes"]
    }
    return [list pass "half on at [us $on] us and off at [us $off] us, no code moved, lock held"]
}

proc check_registers {events} {
    set problems {}
    foreach {addr expected} {5 0 1 8 2 6 3 97} {
        set read [first_event $events read $addr]
        if {$read eq ""} {
            lappend problems "no read of address $addr"
            continue
        }
        set value [value_at $events rdata [expr {$read + 1e-12}]]
        if {$value != $expected} {
            lappend problems "address $addr read $value, not $expected"
        }
    }
    set changes [count_events $events {band wcode state} 0.44e-6 0.6e-6]
    if {$changes} {
        lappend problems "$changes changes after the writes to addresses 5, 1 and 2"
    }
    if {[llength $problems]} {
        return [list fail [join $problems ", "]]
    }
    return [list pass "unused address and automatic-mode BAND and TRIM writes changed nothing, reads 0, 8, 6, 0x61"]
}

proc check_restart {events name at} {
    set time [expr {$at + 40e-9}]
    set expected {state 1 lock 0 lol 0 cal_fail 0 band 8 wcode 16 ss_en 0 dz_lock 0 clamp 1 en 1}
    set problems {}
    foreach {signal value} $expected {
        set actual [value_at $events $signal $time]
        if {$actual != $value} {lappend problems "$signal $actual"}
    }
    if {[llength $problems]} {
        return [list fail "after $name: [join $problems {, }]"]
    }
    return [list pass "after $name at [us $at] us: BIAS with default codes, flags low, vctrl clamped"]
}

proc case_reset {} {
    # reset edges halfway between reference edges, as the bus accesses
    set start [locked_start]
    set from [lindex [cosim::access $start 40 0 0 0] 0 0]
    set to [lindex [cosim::access $start 44 0 0 0] 0 0]
    return [dict merge $start [dict create title "reset in lock" stop 0.4e-6 reset_at [list $from $to] \
        time_step $::coarse_step]]
}

proc check_reset {events} {
    set start [locked_start]
    set from [lindex [cosim::access $start 40 0 0 0] 0 0]
    set to [lindex [cosim::access $start 44 0 0 0] 0 0]
    set en [value_at $events en [expr {$from + 5e-9}]]
    set lock [value_at $events lock [expr {$from + 5e-9}]]
    if {$en != 0 || $lock != 0} {
        return [list fail "in reset en $en and lock $lock"]
    }
    lassign [check_restart $events "reset" $to] verdict text
    return [list $verdict "analog off in reset; $text"]
}

proc case_reach {side} {
    global headroom kvco
    # target 0.5 MHz beyond what band 8 reaches with the pump at its rail, vctrl starting there
    set rail [expr {$side eq "high" ? 1.2 - $headroom : $headroom}]
    set target [expr {[band_frequency 8 $rail] + ($side eq "high" ? 0.5e6 : -0.5e6)}]
    return [dict create title "target 0.5 MHz beyond the pump's reach, $side edge" f_ref [expr {$target / 32}] \
        vctrl $rail stop 1.6e-6 preset {PRESET_STATE 3 PRESET_BAND 8 PRESET_TRIM 6} time_step $::coarse_step \
        stop_when [list [expr {$side eq "high" ? "band3" : "band0"}] [expr {$side eq "high" ? "fall" : "rise"}] 0.1e-6]]
}

proc check_reach {side events} {
    set entry [first_event $events state 3]
    set expected [expr {$side eq "high" ? 7 : 9}]
    set move [first_event $events band $expected]
    if {$entry eq "" || $move eq ""} {
        return [list fail "band 8 not moved to $expected"]
    }
    set slips [count_events $events {slow_seen fast_seen} $entry $move]
    set pulses [count_events $events {up_seen dn_seen} $entry $move]
    if {$move - $entry > 1.4e-6} {
        return [list fail "band moved [us [expr {$move - $entry}]] us after FLL entry, later than one count"]
    }
    return [list pass "band 8 to $expected at [us $move] us, [us [expr {$move - $entry}]] us after FLL entry, $pulses pump and $slips slip flags before it"]
}

proc case_div_step {direction} {
    # the later path is selected before the step for the earlier case
    return [dict merge [locked_start] [dict create title "divider delay stepped 50 ps $direction" stop 1.0e-6 \
        div_step [list 0.2e-6 $direction] time_step $::coarse_step]]
}

proc check_div_step {events} {
    set pulses [count_events $events {up_seen dn_seen} 0.1e-6 1e-6]
    set lol [first_event $events lol 1]
    if {$pulses || $lol ne ""} {
        return [list fail "$pulses pump pulses, lol [expr {$lol eq "" ? "low" : "at [us $lol] us"}]"]
    }
    return [list pass "no pump pulse and lock held to [us $::run_end] us"]
}

proc case_dead {fraction losses} {
    global d_acq
    # Sampler path dead (g_m 0). The FLL is left with a frequency error, and the divider edge starts
    # inside D_acq so that the first count is silent. The divider's extra delay puts the sampling
    # phase 8 ps inside the lower edge of the window when LOCKED is entered, so the phase walks out of
    # the window during the lock count. The first count is cut to 32 cycles, so LOCKED comes at about
    # 0.85 us instead of 1.81 us, and the phase at entry is taken 0.96 us earlier.
    set bound [expr {2 * $d_acq * 6.4e9 / 1.28e-6}]
    set error [expr {$fraction * $bound}]
    set rate [expr {$error / 6.4e9}]
    set walk [expr {$rate * 1.28e-6}]
    set x0 [expr {-min($walk / 2, 0.85 * $d_acq)}]
    set x_entry [expr {$x0 + $rate * (1.78e-6 - $::count_skip * 10e-9)}]
    set offset [expr {fmod(-8e-12 - ($x_entry + 2.8e-12), 78e-12)}]
    if {$offset < 0} {set offset [expr {$offset + 78e-12}]}
    set extra [expr {max($offset - 20e-12, 1e-12)}]
    if {$offset < 20e-12} {set extra [expr {$offset + 78e-12 - 20e-12}]}
    set vctrl [expr {[lock_vctrl 8 200e6] + $error / $::kvco}]
    set preset [dict create PRESET_STATE 3 PRESET_BAND 8 PRESET_TRIM 6 PRESET_TIMER $::count_skip]
    if {$losses} {dict set preset PRESET_LOSSES $losses}
    return [dict create title "dead sampler path, [format %.0f [expr {$error / 1e3}]] kHz left" f_ref 200e6 \
        vctrl $vctrl ref_delay [ref_delay_for $x0 0.6 $vctrl 8 [expr {$extra + 11e-12}]] div_delay $extra \
        gm {gm=0 window={gm_window} tau_target={gm_tau_target}} \
        stop 3.5e-6 preset $preset stop_when [list [expr {$losses ? "cal_fail" : "lol"}] rise 0] \
        time_step $::coarse_step]
}

proc check_dead {events losses} {
    set lock [first_event $events lock 1]
    set lol [first_event $events lol 1]
    set fail [first_event $events cal_fail 1]
    if {$lol eq "" && $fail eq ""} {
        return [list fail "no loss of lock in the run"]
    }
    set loss [expr {$lol eq "" ? $fail : $lol}]
    if {$lock ne "" && $lock < $loss} {
        return [list fail "lock rose at [us $lock] us before the loss at [us $loss] us"]
    }
    if {$losses} {
        if {$fail eq ""} {
            return [list fail "loss of lock at [us $loss] us after two within 100 us, but no CALFAIL"]
        }
        return [list pass "lock never rose; the third loss within 100 us at [us $fail] us ended in CALFAIL"]
    }
    return [list pass "lock never rose; loss of lock at [us $loss] us"]
}

proc case_trim_stuck {} {
    # the replica flags every code as too long, so the search ends at code 0
    set start [locked_start]
    set bus {}
    foreach {n addr} {290 1 294 2 298 3} {
        lappend bus [cosim::access $start $n 0 $addr 0]
    }
    return [dict merge $start [dict create title "calibration that cannot succeed" stop 1.55e-6 \
        preset {PRESET_STATE 4 PRESET_BAND 8} gm {gm={gm_gm} window={gm_window} tau_target=0} bus $bus \
        time_step $::coarse_step]]
}

proc check_trim_stuck {events} {
    set fail [first_event $events cal_fail 1]
    if {$fail eq ""} {
        return [list fail "cal_fail did not rise"]
    }
    set band [value_at $events band $fail]
    set code [value_at $events wcode $fail]
    set end [lindex $events end 0]
    set moves [count_events $events {band wcode} [expr {$fail + 1e-12}] $end]
    set problems {}
    if {$moves} {lappend problems "$moves code changes after CALFAIL"}
    foreach {addr expected} [list 1 $band 2 $code 3 [expr {0x70 | 0x04}]] {
        set read [first_event $events read $addr $fail]
        if {$read eq ""} {
            lappend problems "no read of address $addr"
        } elseif {[set value [value_at $events rdata [expr {$read + 1e-12}]]] != $expected} {
            lappend problems "address $addr read $value, not $expected"
        }
    }
    if {[llength $problems]} {
        return [list fail "cal_fail at [us $fail] us, [join $problems {, }]"]
    }
    return [list pass "cal_fail at [us $fail] us with band $band and code $code held and read back"]
}

# name, options and checks of every case
set cases {
    band_195_lead   {case_band 195.3e6 lead}  {search {check_band 195.3e6 $events}}
    band_195_lag    {case_band 195.3e6 lag}   {search {check_band 195.3e6 $events}}
    band_205_lead   {case_band 204.7e6 lead}  {search {check_band 204.7e6 $events}}
    band_205_lag    {case_band 204.7e6 lag}   {search {check_band 204.7e6 $events}}
    window_band     {case_window_band}        {window {check_window_band $events $log}}
    handover_plus   {case_handover 1}         {handover {check_handover $events}}
    handover_minus  {case_handover -1}        {handover {check_handover $events}}
    slip            {case_slip}               {lol {check_slip $events}}
    phase_step      {case_phase_step}         {relock {check_phase_step $events}}
    registers       {case_registers}          {mode {check_mode $events} registers {check_registers $events}
                                               recalibrate {check_restart $events recalibrate [lindex [cosim::access [locked_start] 130 1 0 5] 0 0]}}
    reset           {case_reset}              {reset {check_reset $events}}
    reach_high      {case_reach high}         {move {check_reach high $events}}
    reach_low       {case_reach low}          {move {check_reach low $events}}
    div_later       {case_div_step later}     {quiet {check_div_step $events}}
    div_earlier     {case_div_step earlier}   {quiet {check_div_step $events}}
    dead_quarter    {case_dead 0.25 0}        {no_lock {check_dead $events 0}}
    dead_bound      {case_dead 0.8 2}         {calfail {check_dead $events 2}}
    trim_stuck      {case_trim_stuck}         {calfail {check_trim_stuck $events}}
}

set table [dict create]
foreach {name maker checks} $cases {
    dict set table $name [list $maker $checks]
}

# ---------------------------------------------------------------- one case

proc run_case {name folder} {
    global table
    if {![dict exists $table $name]} {
        puts "error $name unknown case"
        exit 1
    }
    lassign [dict get $table $name] maker checks
    set options [eval $maker]
    if {[catch {cosim::run $folder $options} log]} {
        puts "error $name [string map {\n { }} $log]"
        exit 1
    }
    set events [cosim::events $folder]
    puts "cpu $name [cosim::cpu_seconds $log]"
    if {![regexp -line {^tran_end = ([-0-9.eE+]+)} $log -> ::run_end]} {
        puts "error $name no end time in the log"
        exit 1
    }
    foreach {label check} $checks {
        if {[catch {eval $check} result]} {
            set result [list fail "check could not run: $result"]
        }
        lassign $result verdict text
        puts "check $name $label $verdict $text"
    }
    if {$name eq "trim_stuck"} {
        puts "flagged [expr {[first_event $events cal_fail 1] ne ""}]"
    }
}

# the tests source this file for its checks alone
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[lindex $argv 0] eq "-case"} {
    run_case [lindex $argv 1] [lindex $argv 3]
    exit 0
}

# ---------------------------------------------------------------- every case, a few at once

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic]}]

# Two ngspice runs at once, always. signoff runs eight of its own beside this bench, so the bench's
# runs come on top of them, and a fixed count keeps the load it adds known.
set jobs 2
foreach tool {ngspice iverilog} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "logic: $tool is not on the PATH"
        exit 1
    }
}
file mkdir $folder

# the longest cases first, so that the two runs end close together
set queue [list phase_step window_band dead_quarter handover_minus handover_plus dead_bound]
foreach name [dict keys $table] {
    if {$name ni $queue} {lappend queue $name}
}
set running 0
set failures 0
set broken {}
set cpu 0.0
set flagged 0
set outputs [dict create]

proc start_next {} {
    global queue running folder root
    if {![llength $queue]} return
    set name [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set channel [open "|[list [info nameofexecutable] [file join $root benches logic.tcl] -case $name -folder [file join $folder $name]] 2>@1"]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $name $channel]
    incr running
}

proc collect {name channel} {
    global outputs running
    if {[gets $channel line] >= 0} {
        dict lappend outputs $name $line
        return
    }
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        dict lappend outputs $name "error $name the case exited with an error"
    }
    incr running -1
    start_next
    if {!$running} {set ::done 1}
}

for {set i 0} {$i < $jobs} {incr i} {start_next}
vwait done

foreach name [dict keys $table] {
    set lines [expr {[dict exists $outputs $name] ? [dict get $outputs $name] : {}}]
    set checked 0
    foreach line $lines {
        switch -- [lindex $line 0] {
            check {
                set text [lrange $line 4 end]
                puts [format "%-5s %-16s %-12s %s" [lindex $line 3] $name [lindex $line 2] [join $text]]
                if {[lindex $line 3] ne "pass"} {incr failures}
                incr checked
            }
            cpu {
                puts [format "cpu   %-16s %.1f s" $name [lindex $line 2]]
                set cpu [expr {$cpu + [lindex $line 2]}]
            }
            flagged {set flagged [lindex $line 1]}
            error {
                puts "error $name: [join [lrange $line 2 end]]"
                lappend broken $name
            }
            default {puts "$name: $line"}
        }
    }
    if {!$checked && $name ni $broken} {
        puts "error $name: no check ran"
        lappend broken $name
    }
}

incr failures [llength $broken]
puts "failures = $failures"
puts "cal_fail_flagged = $flagged"
puts "cpu_s = [format %.0f $cpu]"
if {[llength $broken]} {
    puts stderr "logic: cases that could not run: $broken"
    exit 1
}
