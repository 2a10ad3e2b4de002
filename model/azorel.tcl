# Model bench: fit the blocks at the corner, then the loop's rows on the fitted model

set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root model fit.tcl]
source [file join $model_root model linear.tcl]
source [file join $model_root model cosim.tcl]

namespace eval model {
    variable root $::model_root
    variable reference_period 5e-9
    variable target 6.4e9
    variable vctrl_wire 45e-15
    variable bandwidth_limits {3e6 8e6}

    # The model's maximum time step. The adc_bridges of the dividers and the PFD add up to one step of
    # timing jitter, and 3 ps is well inside the dead zones (50 to 450 ps) and 1/50 of an oscillator
    # cycle (156 ps). The bench's own 500 ns check takes about 30 processor seconds.
    variable max_step 3e-12
    variable step_cycles 150

    # The model settles with the crossing about 6 ps ahead of the edge (the sampler's turn-off and time
    # constant), so a start at 16 ps is a step of about 10 ps, well inside the sine's linear part.
    variable check_error 16e-12
    variable check_limit_pct 20
    variable check_cycles 100

    # Logic cases: the cold starts run until lock or CALFAIL, the mode change 2.5 us from a preset lock
    # with half rate written on at 0.5 us and off at 1.5 us, counted from just before the first write.
    # Step limit 50 ps: the divider is read from the oscillator's phase and the sampler conducts only
    # near its sampling edge, so the time points gather at the reference edges. A recorded cold-start
    # deck at tt locked at 11.664 us with vctrl 0.69449 V at both 20 and 50 ps (12.98 us at 100 ps).
    variable case_step 50p
    variable cold_references {195.3e6 204.7e6}
    variable cold_limit 21e-6

    # The cold-start sweep (MODEL_COLD_SWEEP=1) takes nine references, 1.175 MHz or about a quarter of a
    # band step apart at the oscillator, so that some targets lie near a window edge of their band
    variable sweep [expr {[info exists ::env(MODEL_COLD_SWEEP)] && $::env(MODEL_COLD_SWEEP) eq "1"}]
    variable sweep_points 9
    variable mode_writes {{100 3} {300 1}}
    variable mode_from 0.45e-6
    variable settled_phase 7e-12
    variable mode_stop 2.5e-6
    variable reset_release 2e-9

    # The band search ends in a band whose frequency at vmid lies within a band step of the target
    # (no slip in its window), and the FLL starts there. The worst of those is the one the FLL must move
    # most often, and the cold start is measured from it.
    variable search_margin 1.0
    variable pump_headroom 0.1

    # The sampler model opens t_open after clk_s rises and must settle its 5 ps time constant before
    # the sampling edge, so a reference low for less than this leaves it holding a stale value.
    # 0.25 ns is 50 time constants; 204.7 MHz at half duty is low for 2.443 ns against 2.40.
    variable sampler_settle 0.25e-9

    # The model's divider, read from the oscillator's phase, puts div_out at the fitted phase after a
    # tank crossing, taken 165 to 321 ps after it (the flip-flops it stands for took about 165 ps).
    variable model_divider_delay 165e-12

    # Noise budget at typical. The reference's density is the specification's. The g_m stage's output
    # noise is taken as 4kT·g_m, the figure of the architecture's jitter budget, since no bench runs
    # .noise on it yet.
    variable divide_ratio 32
    variable reference_noise_dbc_hz -150
    variable gm_noise_factor 1.0
    variable noise_points_per_decade 100
}

proc model::fail {message} {
    return -code error -errorcode {MODEL FAIL} "model: $message"
}

# Linear loop at a band's operating point with the pulse-width code the trim chooses
proc model::loop {parameters kvco} {
    variable reference_period
    variable vctrl_wire
    set code [dict get $parameters trim_code]
    set width [expr {[dict get $parameters width0_s] + $code * [dict get $parameters width_step_s]}]
    set charge [expr {[dict get $parameters gm_s] * [dict get $parameters a_v] * $width}]
    return [dict create kd [expr {$charge / $reference_period}] kvco $kvco \
        r [dict get $parameters r_ohm] c1 [dict get $parameters c1_f] \
        c2 [expr {[dict get $parameters c2_f] + $vctrl_wire}] \
        delay [expr {[dict get $parameters lead_s] + $width / 2}] f_osc $model::target]
}

# Bandwidth and margin in every 0.1 V slice of the band in use and at the lock point. Returns the
# records {name kvco bandwidth margin} and linear::worst's answer on them.
proc model::loop_rows {parameters} {
    variable bandwidth_limits
    foreach name {kvco_slices vctrl_lock_v kvco_lock_hz_per_v} {
        if {![dict exists $parameters $name]} {
            fail "the fit gives no $name"
        }
    }
    if {![llength [dict get $parameters kvco_slices]]} {
        fail "the fit gives no K_VCO slice"
    }
    set points {}
    foreach slice [dict get $parameters kvco_slices] {
        if {[llength $slice] != 3 || ![string is double -strict [lindex $slice 0]] \
                || ![string is double -strict [lindex $slice 1]]} {
            fail "unreadable K_VCO slice: $slice"
        }
        lassign $slice from to kvco
        lappend points [list [format "%.2f-%.2f V" $from $to] $kvco]
    }
    lappend points [list [format "lock %.3f V" [dict get $parameters vctrl_lock_v]] \
        [dict get $parameters kvco_lock_hz_per_v]]

    set records {}
    foreach point $points {
        lassign $point name kvco
        set loop [loop $parameters $kvco]
        lassign [linear::margin $loop] crossover margin
        lappend records [list $name $kvco [linear::bandwidth $loop] $margin]
    }
    set judged [lmap record $records {lreplace $record 1 1}]
    return [list $records {*}[linear::worst $judged {*}$bandwidth_limits]]
}

proc model::tuning {parameters} {
    set tuning [dict create f_top [dict get $parameters f_top_hz]]
    foreach name {step c1 d1 c2 d2 c3 d3} {
        dict set tuning $name [dict get $parameters $name]
    }
    return $tuning
}

# Model decks run in their own folder, where .spiceinit loads the oscillator's OSDI
proc model::write_params {dir parameters} {
    set path [file join $dir fitted.spice]
    set handle [open $path w]
    puts -nonewline $handle [fit::model_params $parameters]
    close $handle
    return $path
}

# Behavioural loop started near lock: the sampler sees the oscillator's crossing phase_error (s)
# before the reference edge, with vctrl and the filter's inner node at the given voltages.
# The dead zone is D_lock and the sampler path is on, as after handover.
proc model::phase_step_deck {dir name parameters start cycles} {
    variable root
    variable reference_period
    variable max_step
    set band [dict get $parameters band]
    set vctrl [dict get $start vctrl]
    set vfilter [dict get $start vfilter]
    set error [dict get $start phase_error]
    set frequency [fit::band_frequency [tuning $parameters] $band $vctrl]

    # The first reference edge samples the second crossing (phase 2 from a start at phase 0.6), so the
    # divider's edge from the first crossing lands near it; ref_in passes 0.4 V 50 ps into its rise.
    set phase0 0.6
    set ref_delay [expr {(2 - $phase0) / $frequency + $error - 50e-12}]
    set stop [expr {$ref_delay + ($cycles + 0.5) * $reference_period}]
    set lines [list "* model: phase step $name" ".include \"[file join $root model blocks.spice]\"" \
        ".include \"[file join $dir fitted.spice]\"" ".param vdd=$::env(SIGNOFF_VDD)" \
        "vdd vdd 0 {vdd}" "vmid vmid 0 {vdd/2}"]
    foreach bit {3 2 1 0} {
        lappend lines "vband$bit band$bit 0 [fit::level [expr {($band >> $bit) & 1}]]"
    }
    lappend lines "ven en 0 {vdd}" "vss_en ss_en 0 {vdd}" "vfll fll_en 0 {vdd}" "vdz dz_lock 0 {vdd}" \
        "vclamp clamp 0 0" "vclr clr 0 0" "vhalf half 0 0" "vref_lo vref_lo 0 0.35" "vref_hi vref_hi 0 0.85"
    set code [dict get $parameters trim_code]
    foreach bit {4 3 2 1 0} {
        lappend lines "vwcode$bit wcode$bit 0 [fit::level [expr {($code >> $bit) & 1}]]"
    }
    lappend lines \
        "vref ref_source 0 pulse(0 1.6 $ref_delay 100p 100p [expr {$reference_period / 2 - 100e-12}] $reference_period)" \
        "rref ref_source ref_in 50" "cref ref_in 0 15f" \
        "xvco outp outn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco_model" \
        "+ f_top={osc_f_top} step={osc_step} c1={osc_c1} c2={osc_c2} c3={osc_c3} d1={osc_d1} d2={osc_d2} d3={osc_d3}" \
        "xmode half xvco.phase vdd 0 mode_step_model shift={osc_mode_shift}" \
        "xiso outp outn samp_p samp_n ib_iso vdd 0 isobuf_model gain={iso_gain}" \
        "xsampler samp_p samp_n clk_s clk_sb vsp vsn vdd 0 sampler_model" \
        "xpulser ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd 0 pulser_model" \
        "+ lead={pulser_lead}" \
        "xgm vsp vsn pul clk_s vctrl ib_gm vref_win vref_trim win_out trim_cmp vdd 0 gm_model" \
        "+ gm={gm_scaled} window={gm_window} tau_target={gm_tau_target}" \
        "xlpf vctrl 0 lpf_model r={lpf_r} c1={lpf_c1} c2={lpf_c2}" "cvctrl vctrl 0 45f" \
        "xdiv xvco.phase div_out vdd 0 divider_phase_model delay=[divider_delay $parameters]" \
        "xpfd ref_cmos div_out fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen" \
        "+ vc_low vc_high clr ib_pfd vdd 0 pfd_cp_model icp={pfd_icp} d_acq={pfd_d_acq} d_lock={pfd_d_lock}" \
        ".ic v(vctrl)=$vctrl v(xlpf.mid)=$vfilter v(xvco.phase)=$phase0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(outp) v(outn) v(ref_in) v(up_seen) v(dn_seen) v(vctrl)" \
        "tran 1p $stop 0 $max_step" \
        "wrdata [file join $dir $name.data] v(outp)-v(outn) v(ref_in) v(up_seen) v(dn_seen) v(vctrl)" \
        "rusage all" ".endc" ".end"
    check_reference [join $lines \n]
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Phase-step response of the behavioural loop at the corner. parameters is fit::characterise's dict
# with trim_code and window_v present (model::main puts stand-ins where the fit has none), start holds
# vctrl and vfilter (V) and phase_error (s), the sampling phase at the first edge, positive when the
# oscillator crosses first. Returns a dict: times (reference edges, s), phases (s, same sign, not yet
# relative to the settled phase), pump_pulses and cpu_s.
proc model::phase_step_response {dir parameters start {cycles {}}} {
    variable step_cycles
    if {$cycles eq ""} {
        set cycles $step_cycles
    }
    lassign [phase_step_start $dir $parameters $start $cycles] deck name
    set before $fit::cpu_seconds
    fit::run_decks [list $deck]
    return [dict merge [phase_step_read $dir $name $cycles] [dict create cpu_s [expr {$fit::cpu_seconds - $before}]]]
}

# The phase-step deck, written to run with others: its path and its name
proc model::phase_step_start {dir parameters start cycles} {
    foreach name {vctrl vfilter phase_error} {
        if {![dict exists $start $name] || ![string is double -strict [dict get $start $name]]} {
            fail "the start has no number for $name"
        }
    }
    file mkdir $dir
    write_params $dir $parameters
    set name step[incr ::model::runs]
    return [list [phase_step_deck $dir $name $parameters $start $cycles] $name]
}

# The reference edges of a phase-step run that has ended, their phases and the pump's pulses
proc model::phase_step_read {dir name cycles} {
    set data [crossings::read_wrdata [file join $dir $name.data] {2 3 4 5}]
    set times [dict get $data time]
    set oscillator [crossings::edges $times [dict get $data 2] 0.0]
    set edges [crossings::edges $times [dict get $data 3] 0.4]
    if {[llength $edges] < $cycles} {
        fail "$name: [llength $edges] reference edges of $cycles"
    }
    set phases {}
    foreach edge $edges {
        lappend phases [crossings::offset $edge $oscillator]
    }
    set pulses 0
    foreach column {4 5} {
        incr pulses [crossings::events $times [dict get $data $column] [expr {$::env(SIGNOFF_VDD) / 2}] 0.0]
    }
    return [dict create times $edges phases $phases pump_pulses $pulses]
}

# One case of the behavioural loop with the controller, written by cosim::deck and completed here:
# the fitted parameters (after the plan's, so that they win), the corner's supply, the filter's fitted
# values, the fitted divider phase, the mode step on the oscillator's phase node, and a
# stop at the first lock where asked.
proc model::case_deck {folder parameters options {stop_at_lock 0}} {
    variable case_step
    file mkdir $folder
    write_params $folder $parameters
    set defines {}
    if {[dict exists $options preset]} {
        set defines [dict get $options preset]
    }
    cosim::compile $folder $defines
    set cosim::max_step $case_step
    set options [dict merge [dict create \
        vco "f_top={osc_f_top} step={osc_step} c1={osc_c1} c2={osc_c2} c3={osc_c3} d1={osc_d1} d2={osc_d2} d3={osc_d3}" \
        gm "gm={gm_scaled} window={gm_window} tau_target={gm_tau_target}" \
        pfd "icp={pfd_icp} d_acq={pfd_d_acq} d_lock={pfd_d_lock} headroom={pfd_headroom}" \
        pulser "lead={pulser_lead}"] $options]
    set cosim::divider_delay [divider_delay $parameters]
    set deck [cosim::deck $folder $options]
    set text [fit::read_file $deck]
    set replacements [list ".param vdd=1.2\n" ".param vdd=$::env(SIGNOFF_VDD)\n" \
        "Xlpf vctrl 0 lpf_model\n" "Xlpf vctrl 0 lpf_model r={lpf_r} c1={lpf_c1} c2={lpf_c2}\nXmode half xvco.phase vdd 0 mode_step_model shift={osc_mode_shift}\n" \
        "params_tt.spice\n" "params_tt.spice\n.include [file join $folder fitted.spice]\n"]
    if {$stop_at_lock} {
        lappend replacements "\nsave vctrl\n" "\nsave vctrl lock cal_fail\n" \
            "\ntran " "\nstop when v(lock) > 0.6\nstop when v(cal_fail) > 0.6\ntran "
    }
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            fail "the case deck has no line \"[string trim $old]\" to complete"
        }
        set text [string map [list $old $new] $text]
    }

    # A run stopped at lock or CALFAIL has no end value for a measure of the end, so such a line goes
    if {$stop_at_lock} {
        regsub -line {^meas tran vctrl_end .*$} $text "" text
    }
    check_reference $text
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# Delay of the model's divider from a tank crossing to div_out: the fitted divider phase, which is
# known modulo a tank cycle, taken between model_divider_delay and a cycle more
proc model::divider_delay {parameters} {
    variable model_divider_delay
    variable target
    set period [expr {1.0 / $target}]
    set extra [expr {fmod([dict get $parameters divider_phase_s] - $model_divider_delay + 2 * $period, $period)}]
    return [format %.4ep [expr {($model_divider_delay + $extra) * 1e12}]]
}

# Integer constants of the controller RTL (localparam int NAME = value)
proc model::controller_constants {{path {}}} {
    variable root
    if {$path eq ""} {
        set path [file join $root rtl azorel_ctrl.sv]
    }
    set constants [dict create]
    foreach {line name value} [regexp -all -inline -line {^\s*localparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;} \
            [fit::read_file $path]] {
        dict set constants $name $value
    }
    foreach name {BIAS_CYCLES SETTLE_CYCLES SLIP_CYCLES SEARCH_STEPS MOVES_MAX COUNT_CYCLES} {
        if {![dict exists $constants $name]} {
            fail "$path has no localparam int $name"
        }
    }
    return $constants
}

# Longest time from the bias state to FLL: the bias count and every search step to the end of its
# slip window, in cycles of clk100 (half the reference)
proc model::search_time {constants f_ref} {
    dict with constants {}
    return [expr {($BIAS_CYCLES + $SEARCH_STEPS * ($SETTLE_CYCLES + $SLIP_CYCLES)) * 2.0 / $f_ref}]
}

# Band moves the FLL makes from a first band: each count reads a slip when the target lies beyond the
# pump's reach (low to high) and vc_low or vc_high when its control voltage lies outside the window,
# and moves one band toward it. Returns the number of moves, or {} where more than moves_max are needed.
proc model::fll_moves {tuning band target window reach moves_max} {
    lassign $window low high
    lassign $reach bottom top
    for {set moves 0} {$moves <= $moves_max} {incr moves} {
        if {$band < 0 || $band > 15} {
            return {}
        }
        set vctrl [fit::band_voltage $tuning $band $target $bottom $top]
        if {$vctrl eq ""} {
            set higher [expr {$target > [fit::band_frequency $tuning $band $top]}]
        } elseif {$vctrl < $low || $vctrl > $high} {
            set higher [expr {$vctrl > $high}]
        } else {
            return $moves
        }
        # a band higher in frequency has the lower code
        incr band [expr {$higher ? -1 : 1}]
    }
    return {}
}

# The first bands of FLL for a reference: every band whose frequency at vmid lies within margin band
# steps of the target, as {band moves distance}, moves {} where the FLL cannot reach lock
proc model::first_bands {tuning f_ref vmid window reach moves_max margin} {
    set target [expr {32.0 * $f_ref}]
    set bands {}
    for {set band 0} {$band < 16} {incr band} {
        set frequency [fit::band_frequency $tuning $band $vmid]
        set neighbour [fit::band_frequency $tuning [expr {$band < 15 ? $band + 1 : $band - 1}] $vmid]
        set distance [expr {abs($frequency - $target)}]
        if {$distance > $margin * abs($frequency - $neighbour)} continue
        lappend bands [list $band [fll_moves $tuning $band $target $window $reach $moves_max] $distance]
    }
    if {![llength $bands]} {
        fail [format "no band lies within a band step of %.4f GHz at vmid" [expr {$target / 1e9}]]
    }
    return $bands
}

# The worst of those: the one that needs the most moves, and of equals the one farthest from the
# target at vmid. Returns {band moves}.
proc model::worst_first_band {tuning f_ref vmid window reach moves_max margin} {
    set worst {}
    foreach start [first_bands $tuning $f_ref $vmid $window $reach $moves_max $margin] {
        lassign $start band moves distance
        set rank [expr {$moves eq "" ? $moves_max + 1 : $moves}]
        if {![llength $worst] || $rank > [lindex $worst 2] || $rank == [lindex $worst 2] && $distance > [lindex $worst 3]} {
            set worst [list $band $moves $rank $distance]
        }
    }
    return [lrange $worst 0 1]
}

# References of the cold-start sweep: count points evenly over the range, both ends included
proc model::sweep_references {low high count} {
    if {$count < 2 || $high <= $low} {
        fail "a sweep needs two points or more over a rising range"
    }
    set references {}
    for {set point 0} {$point < $count} {incr point} {
        lappend references [expr {$low + ($high - $low) * $point / ($count - 1)}]
    }
    return $references
}

# A SPICE number with its scale suffix (100p, 2.5n, 4meg), or {} where it is none
proc model::spice_number {token} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $token -> value suffix]} {
        return {}
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $suffix]]
    return [expr {$value * $scale}]
}

# Shortest low phase of the reference in a deck's text, between the 0.4 V crossings at ref_in (the
# middle of each ramp): each PULSE source on a ref_ node, and across a switch from one to another
# (Bref ref_source ... time < T ? v(ref_a) : v(ref_b)).
proc model::reference_low_phase {text} {
    set number $fit::number
    set sources [dict create]
    foreach {line node values} [regexp -all -inline -line -nocase "^v\\S*\\s+(ref_\\w+)\\s+0\\s+pulse\\s*\\((\[^)\]*)\\)" $text] {
        set fields [lmap token [regexp -all -inline {\S+} $values] {spice_number $token}]
        if {[llength $fields] != 7 || "" in $fields} {
            fail "unreadable reference pulse: [string trim $line]"
        }
        dict set sources [string tolower $node] $fields
    }
    if {![dict size $sources]} {
        fail "the deck has no reference pulse"
    }
    set shortest Inf
    dict for {node fields} $sources {
        lassign $fields low high delay rise fall width period
        set shortest [expr {min($shortest, $period - $rise / 2 - $width - $fall / 2)}]
    }
    if {[regexp -line -nocase "^b\\S*\\s+ref_source\\s+0\\s+v\\s*=\\s*time\\s*<\\s*($number)\\s*\\?\\s*v\\((\\w+)\\)\\s*:\\s*v\\((\\w+)\\)" \
            $text -> swap before after]} {
        foreach node [list $before $after] {
            if {![dict exists $sources [string tolower $node]]} {
                fail "the reference switches to $node, which has no pulse"
            }
        }
        set crossings {}
        foreach node [list $before $after] {
            lassign [dict get $sources [string tolower $node]] - - delay rise fall width period
            set last_rise [expr {$delay + $rise / 2 + floor(($swap - $delay - $rise / 2) / $period) * $period}]
            set last_fall [expr {$last_rise + $rise / 2 + $width + $fall / 2}]
            if {$last_fall > $swap} {
                fail "the reference switches from $before to $after while $node is high"
            }
            lappend crossings $last_fall [expr {$last_rise + $period}]
        }
        set shortest [expr {min($shortest, [lindex $crossings 3] - [lindex $crossings 0])}]
    }
    return $shortest
}

# Fails where a deck's reference is low too briefly for the sampler model to settle after it opens
proc model::check_reference {text} {
    variable sampler_settle
    variable root
    if {![regexp -line {^\.subckt sampler_model .*t_open=([0-9.]+)} [fit::read_file [file join $root model blocks.spice]] -> opening]} {
        fail "blocks.spice gives the sampler model no t_open"
    }
    set needed [expr {$opening * 1e-9 + $sampler_settle}]
    set low [reference_low_phase $text]
    if {$low < $needed} {
        fail [format "the reference is low for %.3f ns, and the sampler model, open from %.2f ns after clk_s rises,\
            needs %.2f ns to hold a settled value" [expr {$low * 1e9}] $opening [expr {$needed * 1e9}]]
    }
    return $low
}

# The controller's events of a finished case
proc model::case_events {folder} {
    if {![file exists [file join $folder ctrl_events.log]]} {
        fail "the controller wrote no event log in $folder"
    }
    return [cosim::events $folder]
}

# Cold start: reset release to the lock flag, or {} without lock; and the last state
proc model::lock_time {events} {
    variable reset_release
    set state {}
    foreach event $events {
        lassign $event time name value
        if {$name eq "state"} {
            set state $value
        }
        if {$name eq "lock" && $value eq "1"} {
            return [list [expr {$time - $reset_release}] $state]
        }
    }
    return [list {} $state]
}

# Band moves of a case started in FLL from the band first: band changes after the controller first reads
# FLL, less the preset's own change to first, which the controller's output takes a cycle later. Each
# move is a slip where a slow or fast slip was flagged within the count (count_time) that ends at it,
# and a window move otherwise.
proc model::move_kinds {events first count_time} {
    set start {}
    set slips {}
    set kinds {}
    set preset 1
    foreach event $events {
        lassign $event time name value
        if {$name in {slow_seen fast_seen} && $value eq "1"} {
            lappend slips $time
        }
        if {$start eq "" && $name eq "state" && $value eq "3"} {
            set start $time
        } elseif {$start ne "" && $name eq "band" && $time >= $start} {
            if {$preset && $value eq $first} {
                set preset 0
                continue
            }
            set preset 0
            set kind window
            foreach slip $slips {
                if {$slip > $time - $count_time && $slip <= $time} {
                    set kind slip
                }
            }
            lappend kinds $kind
        }
    }
    return $kinds
}

proc model::band_moves {events first} {
    return [llength [move_kinds $events $first 0]]
}

# Mode change: band and trim code moves, lock drops and register writes after from, and the lock flag
# at from
proc model::mode_counts {events from} {
    set moves 0
    set drops 0
    set writes 0
    set locked 0
    foreach event $events {
        lassign $event time name value
        if {$time < $from} {
            if {$name eq "lock"} {
                set locked [expr {$value eq "1"}]
            }
            continue
        }
        switch -- $name {
            band - wcode {incr moves}
            lock {if {$value eq "0"} {incr drops}}
            write {incr writes}
        }
    }
    return [list $moves $drops $writes $locked]
}

# Largest difference between two responses relative to a final value, as a share of the peak of the
# second, in percent
proc model::difference_pct {first second first_final second_final} {
    set peak 0.0
    set worst 0.0
    foreach a $first b $second {
        if {$a eq "" || $b eq ""} break
        set a [expr {$a - $first_final}]
        set b [expr {$b - $second_final}]
        set peak [expr {max($peak, abs($b))}]
        set worst [expr {max($worst, abs($a - $b))}]
    }
    if {$peak == 0} {
        fail "the reference response has no step"
    }
    return [expr {100 * $worst / $peak}]
}

# The lines between the first line matching opener and the next matching closer (case-insensitive)
proc model::spice_block {text opener closer} {
    set inside 0
    set body {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$inside} {
            if {[regexp -nocase $closer $line]} {
                return [join $body \n]
            }
            lappend body $line
        } elseif {[regexp -nocase $opener $line]} {
            set inside 1
        }
    }
    return {}
}

# The sampling capacitor C_s from the sampler's own cap_cmim on vsp in the netlist, with the kit's
# area and edge capacitance at the header's corner
proc model::sampler_capacitance {netlist header} {
    set handle [open $netlist]
    set text [regsub -all {\n\+} [read $handle] " "]
    close $handle
    set body [spice_block $text {^\.subckt\s+sampler\s} {^\.ends}]
    if {$body eq ""} {
        fail "$netlist has no sampler subcircuit"
    }
    set found [regexp -all -inline -line -nocase {^x\S*\s+vsp\s+\S+\s+cap_cmim\s+(.*)$} $body]
    if {[llength $found] != 2} {
        fail "the sampler in $netlist has [expr {[llength $found] / 2}] cap_cmim on vsp, not one"
    }
    set sizes [dict create m 1]
    foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} [lindex $found 1]] {
        dict set sizes [string tolower $name] [spice_number $value]
    }
    foreach name {w l m} {
        if {![dict exists $sizes $name] || [dict get $sizes $name] eq ""} {
            fail "the sampler's cap_cmim has no number for $name: [lindex $found 1]"
        }
    }

    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)} $text -> library section]} {
        fail "$header loads no cornerCAP.lib section"
    }
    set library [file join [file dirname $header] $library]
    set handle [open $library]
    set text [read $handle]
    close $handle
    set body [spice_block $text "^\\.lib\\s+[string map {. \\.} $section]\\s*\$" {^\.endl}]
    if {![regexp -nocase -line {^\.param\s+cap_carea\s*=\s*([0-9.eE+*/ -]+)$} $body -> area]} {
        fail "$library has no cap_carea in section $section"
    }
    set area [expr [string trim $area]]
    if {![regexp -nocase -line {^\.include\s+(\S*capacitors_mod\S*\.lib)} $body -> models]} {
        fail "section $section of $library includes no capacitor models"
    }
    set handle [open [file join [file dirname $library] $models]]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.model\s+cmim_core\s+C\s+\((.*)\)} $text -> model]
            || ![regexp -nocase {\mCJ\s*=\s*cap_carea\M} $model]
            || ![regexp -nocase {\mCJSW\s*=\s*(\S+)} $model -> edge]
            || [spice_number $edge] eq ""} {
        fail "the kit's cmim_core model is not CJ=cap_carea with a CJSW"
    }

    # CJ per square micrometre and CJSW per micrometre of edge, as the kit gives w and l to the model
    set width [expr {[dict get $sizes w] * 1e6}]
    set length [expr {[dict get $sizes l] * 1e6}]
    return [expr {[dict get $sizes m] * ($area * $width * $length + 2 * [spice_number $edge] * ($width + $length))}]
}

proc model::corner_temperature {header} {
    set handle [open $header]
    set text [read $handle]
    close $handle
    if {![regexp -nocase -line {^\.temp\s+(\S+)} $text -> temperature] || ![string is double -strict $temperature]} {
        fail "$header sets no .temp"
    }
    return $temperature
}

# The noise budget's input: the detector's figures after trim, the oscillator's noise by source and
# the linear loop's transfers at the lock point, 10 kHz to 100 MHz
proc model::noise_input {path parameters osc c_s temperature} {
    variable reference_period
    variable divide_ratio
    variable reference_noise_dbc_hz
    variable gm_noise_factor
    variable noise_points_per_decade
    if {![dict exists $osc sources] || ![llength [dict get $osc sources]]} {
        fail "the oscillator's noise has no source"
    }
    set width [expr {[dict get $parameters width0_s] + [dict get $parameters trim_code] * [dict get $parameters width_step_s]}]
    set lines [list \
        [format "f_ref_hz = %.8g" [expr {1.0 / $reference_period}]] \
        "n = $divide_ratio" \
        "ref_dbc_hz = $reference_noise_dbc_hz" \
        [format "gm_s = %.6g" [dict get $parameters gm_s]] \
        [format "a_v = %.6g" [dict get $parameters a_v]] \
        [format "tau_s = %.6g" $width] \
        "gm_noise_factor = $gm_noise_factor" \
        [format "c_s_f = %.6g" $c_s] \
        "temperature_c = $temperature"]
    foreach source [dict get $osc sources] {
        if {[llength $source] != 3} {
            fail "an oscillator source is not {name l1m_dbc l10m_dbc}: $source"
        }
        lappend lines "osc_source = [join $source]"
    }

    set loop [loop $parameters [dict get $parameters kvco_lock_hz_per_v]]
    lappend lines "" transfer "# f_hz |H|² |1-H|²"
    set count [expr {4 * $noise_points_per_decade}]
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {10e3 * 10 ** (4.0 * $k / $count)}]
        lassign [linear::transfer $loop [expr {2 * $linear::pi * $frequency}]] through error
        lappend lines [format "%.10g %.8g %.8g" $frequency $through $error]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# Runs the budget on the oscillator's noise (a dict as osc_noise::measure gives it). Returns its term
# lines and jitter_ps; the densities for the plot go to densities.dat beside the input.
proc model::noise_budget {dir parameters osc c_s temperature} {
    variable root
    file mkdir $dir
    set input [file join $dir budget.txt]
    noise_input $input $parameters $osc $c_s $temperature
    if {[catch {exec python3 [file join $root model noise_budget.py] $input \
            --densities [file join $dir densities.dat] 2>@1} output]} {
        fail "the noise budget failed: $output"
    }
    set lines [split [string trim $output] \n]
    set figures [lsearch -all -inline -regexp $lines {^jitter_ps = }]
    if {[llength $figures] != 1 || ![regexp {^jitter_ps = (\S+)$} [lindex $figures 0] -> jitter]
            || ![string is double -strict $jitter]} {
        fail "the noise budget printed no jitter_ps: $output"
    }
    return [dict create lines [lsearch -all -inline -not -regexp $lines {^jitter_ps = }] jitter_ps $jitter]
}

# The oscillator's noise comes from osc_noise::measure (its ISF and .noise at the corner)
proc model::jitter_estimate {dir parameters} {
    variable root
    set script [file join $root scripts osc_noise.tcl]
    if {![file exists $script]} {
        fail "scripts/osc_noise.tcl is missing, so the oscillator's noise was not measured"
    }
    uplevel #0 [list source $script]
    file mkdir $dir
    set osc [osc_noise::measure [file join $dir osc] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    set c_s [sampler_capacitance $::env(SIGNOFF_NETLIST) $::env(SIGNOFF_HEADER)]
    set temperature [corner_temperature $::env(SIGNOFF_HEADER)]
    return [noise_budget $dir $parameters $osc $c_s $temperature]
}

proc model::main {} {
    variable reference_period
    variable bandwidth_limits
    variable check_error
    variable check_limit_pct
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail "$name is not set: run this bench through signoff"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set osdi [file join $model::root build model vco.osdi]
    if {![file exists $osdi]} {
        fail "$osdi is missing: run make model first"
    }

    # characterisation
    set parameters [fit::characterise [file join $dir fit]]
    set fit_cpu [dict get $parameters cpu_s]
    foreach name {f_top_hz step c1 d1 c2 d2 c3 d3 tuning_rms_hz tuning_worst_hz band vctrl_lock_v
            kvco_lock_hz_per_v mode_shift_hz div2_delay_s divider_phase_s a_v gm_s
            width0_s width_step_s lead_s charge_per_rad held_zero_s zero_held_v search_held_v receiver_v tank_swing_v tank_cm_v
            detector_tank_v d_acq_s d_lock_s i_cp_a r_ohm c1_f c2_f} {
        puts [format "fit %s: %.6g" $name [dict get $parameters $name]]
    }
    foreach point [dict get $parameters held_points] {
        puts [format "fit band %d held at %.3f V: %.2f MHz" [dict get $parameters held_band] {*}[lreplace $point 1 1 \
            [expr {[lindex $point 1] / 1e6}]]]
    }
    puts [format "fit cpu: %.1f processor seconds" $fit_cpu]

    # Without a working comparator the model runs on stand-ins so that the rest can be seen, and the
    # bench fails at the end: the walk's code for the trim, A/2 for the window.
    set missing {}
    if {[dict exists $parameters trim_error]} {
        puts "trim: [dict get $parameters trim_error]"
        puts "trim: the model runs at code $fit::detector_code in its place, and bw_mhz and pm_deg are not printed"
        dict set parameters trim_code $fit::detector_code
        lappend missing "the trim code ([dict get $parameters trim_error])"
    } else {
        puts [format "fit trim_code: %d (charges equal at %.2f; codes %s; %d holds read the other way before their end)" \
            [dict get $parameters trim_code] [dict get $parameters trim_crossing] [dict get $parameters trim_codes] \
            [dict get $parameters trim_unsettled]]
    }
    if {[dict exists $parameters window_error]} {
        puts "window: [dict get $parameters window_error]"
        puts "window: the model runs with the window at A/2 in its place"
        dict set parameters window_v [expr {[dict get $parameters a_v] / 2}]
        lappend missing "the window threshold ([dict get $parameters window_error])"
    } else {
        puts [format "fit window_v: %.4g" [dict get $parameters window_v]]
    }

    # bandwidth and margin after trim, every slice and the lock point
    lassign [loop_rows $parameters] records worst_bandwidth worst_margin ratio
    puts [format "loop at code %d: %-14s %12s %15s %11s" [dict get $parameters trim_code] slice "K_VCO MHz/V" \
        "bandwidth MHz" "margin deg"]
    foreach record $records {
        lassign $record name kvco bandwidth margin
        puts [format "loop at code %d: %-14s %12.1f %15.3f %11.1f" [dict get $parameters trim_code] $name \
            [expr {$kvco / 1e6}] [expr {$bandwidth / 1e6}] $margin]
    }
    lassign $bandwidth_limits low high
    puts [format "loop worst bandwidth: %s, %.3f MHz (ratio %.3f to the nearer limit, %.0f MHz)" \
        [lindex $worst_bandwidth 0] [expr {[lindex $worst_bandwidth 1] / 1e6}] $ratio \
        [expr {([lindex $worst_bandwidth 1] < sqrt($low * $high) ? $low : $high) / 1e6}]]
    puts [format "loop worst margin: %s, %.1f deg" [lindex $worst_margin 0] [lindex $worst_margin 2]]
    set worst [list [lindex $worst_bandwidth 1] [lindex $worst_margin 2]]

    # phase-step check of the behavioural loop against the linear loop at its operating point, run
    # beside the logic cases below
    set step_dir [file join $dir model]
    set vctrl [dict get $parameters vctrl_lock_v]
    lassign [phase_step_start $step_dir $parameters [dict create vctrl $vctrl vfilter $vctrl phase_error $check_error] \
        $model::check_cycles] step_deck step_name

    # Logic cases: a cold start at each end of the reference range and the mode change, side by side.
    # Each cold start begins in FLL in its worst first band, with vctrl at vmid as the clamp leaves it,
    # and the bias and a band search of every step at full length are added to its lock time. The
    # sweep (make cold-starts) starts in every band the search can leave, over the whole range.
    set constants [controller_constants]
    set vdd $::env(SIGNOFF_VDD)
    set tuning [tuning $parameters]
    set window [list $fit::window_low $fit::window_high]
    set reach [list $model::pump_headroom [expr {$vdd - $model::pump_headroom}]]
    set references $model::cold_references
    if {$model::sweep} {
        set references [sweep_references {*}$model::cold_references $model::sweep_points]
    }
    set decks {}
    set starts {}
    foreach reference $references {
        if {$model::sweep} {
            set firsts [lmap start [first_bands $tuning $reference [expr {$vdd / 2}] $window $reach \
                [dict get $constants MOVES_MAX] $model::search_margin] {lrange $start 0 1}]
        } else {
            set firsts [list [worst_first_band $tuning $reference [expr {$vdd / 2}] $window $reach \
                [dict get $constants MOVES_MAX] $model::search_margin]]
        }
        foreach start $firsts {
            lassign $start first moves
            set folder [file join $dir cold_[expr {round($reference / 1e5)}]]
            if {$model::sweep} {
                append folder _$first
            }
            lappend starts [list $reference $folder $first $moves]
            lappend decks [case_deck $folder $parameters [dict create title "cold start at $reference Hz from band $first" \
                f_ref $reference vctrl [expr {$vdd / 2}] preset [dict create PRESET_STATE 3 PRESET_BAND $first] \
                stop [expr {$model::cold_limit - [search_time $constants $reference]}]] 1]
        }
    }
    # The mode case starts in lock in the fitted band, at its control voltage for 6.4 GHz. The model sees
    # the preset band and code from time zero (PRESET_OUTPUTS); the controller itself takes them about
    # 30 ns after reset. The first reference edge samples the second crossing at the model's settled phase.
    set band [dict get $parameters band]
    set code [dict get $parameters trim_code]
    set mode_frequency $model::target
    set mode_vctrl [dict get $parameters vctrl_lock_v]
    set mode_case 1
    set mode_reference [expr {$mode_frequency / 32}]
    set options [dict create title "mode change in lock" f_ref $mode_reference stop $model::mode_stop vctrl $mode_vctrl \
        ref_delay [expr {(2 - 0.6) / $mode_frequency + $model::settled_phase - 50e-12}] \
        preset [dict create PRESET_STATE 6 PRESET_BAND $band PRESET_TRIM $code PRESET_LOCK 1 PRESET_OUTPUTS 1]]
    set bus {}
    foreach write $model::mode_writes {
        lassign $write cycle value
        lappend bus [cosim::access [dict merge $cosim::defaults $options] $cycle 1 0 $value]
    }
    dict set options bus $bus
    if {$mode_case} {
        lappend decks [case_deck [file join $dir mode] $parameters $options]
    }
    fit::run_decks [linsert $decks 0 $step_deck]

    set response [phase_step_read $step_dir $step_name $model::check_cycles]
    set phases [dict get $response phases]
    set final [lindex $phases end]
    set loop [loop $parameters [dict get $parameters kvco_lock_hz_per_v]]
    set expected [linear::step_response $loop $reference_period [expr {[lindex $phases 0] - $final}] [llength $phases]]
    set difference [difference_pct $phases $expected $final 0.0]
    puts [format "phase step: %.2f ps at the first edge, final %.2f ps, %d pump pulses, %.1f %% from the linear loop" \
        [expr {[lindex $phases 0] * 1e12}] [expr {$final * 1e12}] [dict get $response pump_pulses] $difference]
    if {$difference > $check_limit_pct} {
        fail [format "the behavioural loop's phase step is %.1f %% from the linear loop (at most %d %%)" \
            $difference $check_limit_pct]
    }
    if {[dict get $response pump_pulses]} {
        fail "the pump fired during the phase step"
    }

    # A start that ends without lock (CALFAIL stops the run, as lock does) leaves lock_us unprinted
    set worst_lock 0.0
    set worst_start {}
    set kinds_made {}
    foreach start $starts {
        lassign $start reference folder first moves
        set events [case_events $folder]
        lassign [lock_time $events] time state
        set search [search_time $constants $reference]
        set predicted [expr {$moves eq "" ? "no lock" : "$moves band moves"}]
        set count_time [expr {[dict get $constants COUNT_CYCLES] * 2.0 / $reference}]
        set kinds [move_kinds $events $first $count_time]
        lappend kinds_made {*}$kinds
        set made [expr {[llength $kinds] ? "[llength $kinds] made ([join $kinds {, }])" : "0 made"}]
        if {$time eq ""} {
            set end [lindex $events end 0]
            puts [format "cold start at %.2f MHz from band %d (%s predicted, %s): no lock, state %s (7 is CALFAIL) at %.2f us" \
                [expr {$reference / 1e6}] $first $predicted $made $state [expr {$end * 1e6}]]
            lappend missing [format "a lock time at %.2f MHz from band %d" [expr {$reference / 1e6}] $first]
            set worst_lock {}
        } else {
            set total [expr {$time + $search}]
            puts [format "cold start at %.2f MHz from band %d (%s predicted, %s): lock %.3f us after FLL began,\
                %.3f us with the bias and the whole band search" [expr {$reference / 1e6}] $first $predicted \
                $made [expr {$time * 1e6}] [expr {$total * 1e6}]]
            if {$worst_lock ne "" && $total > $worst_lock} {
                set worst_lock $total
                set worst_start [format "%.2f MHz from band %d" [expr {$reference / 1e6}] $first]
            }
        }
    }
    if {$model::sweep} {
        puts [format "sweep: %d starts at %d references, %d slip and %d window moves made, longest lock %s" \
            [llength $starts] [llength $references] [llength [lsearch -all $kinds_made slip]] \
            [llength [lsearch -all $kinds_made window]] [expr {$worst_lock eq "" ? "none (a start did not lock)" : \
            [format "%.3f us at %s" [expr {$worst_lock * 1e6}] $worst_start]}]]
    }
    if {$mode_case} {
        lassign [mode_counts [case_events [file join $dir mode]] $model::mode_from] moves drops writes locked
        if {$writes != [llength $model::mode_writes]} {
            fail "the mode case made $writes register writes of [llength $model::mode_writes]"
        }
        if {!$locked} {
            puts "mode change: the case lost its preset lock before the first write"
            lappend missing "the mode change (lock lost before the first write)"
            set mode_case 0
        } else {
            puts [format "mode change: band %d at %.3f V with a %.2f MHz reference, half rate on and off in lock,\
                %d code moves and %d lock drops" $band $mode_vctrl [expr {$mode_reference / 1e6}] $moves $drops]
        }
    }

    # The row is judged at typical alone. Without the oscillator's noise no estimate is printed, and the
    # row fails as unmeasured while the other figures stand.
    set jitter {}
    if {$::env(SIGNOFF_CORNER) eq "tt"} {
        if {[dict exists $parameters trim_error]} {
            puts "jitter: the trim code is a stand-in, so jitter_ps is not printed"
        } elseif {[catch {jitter_estimate [file join $dir noise] $parameters} result]} {
            puts "jitter: $result"
            puts "jitter: the estimate could not run, so jitter_ps is not printed"
        } else {
            foreach line [dict get $result lines] {
                puts "jitter: $line"
            }
            set jitter [dict get $result jitter_ps]
        }
    }

    if {![dict exists $parameters trim_error]} {
        puts [format "bw_mhz = %.4f" [expr {[lindex $worst 0] / 1e6}]]
        puts [format "pm_deg = %.3f" [lindex $worst 1]]
    }
    if {$worst_lock ne ""} {
        puts [format "lock_us = %.3f" [expr {$worst_lock * 1e6}]]
    }
    if {$jitter ne ""} {
        puts "jitter_ps = $jitter"
    }
    if {$mode_case} {
        puts "mode_code_changes = $moves"
        puts "mode_lock_drops = $drops"
    }
    puts [format "cpu_s = %.1f" $fit::cpu_seconds]
    if {[llength $missing]} {
        fail "no figure for [join $missing {, nor }]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # The whole transistor deck of the loop bench is the longest run of a CI run. At nice 10 our runs
    # give it its core whenever more runs than cores are waiting, and take the same processor time.
    set fit::niceness 10
    if {$model::sweep} {
        # make cold-starts runs the three corners side by side and nothing else
        set fit::niceness 0
        set fit::jobs 3
    }
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
