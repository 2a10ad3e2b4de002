# Whole transistor loop and the two-run form at one corner, from preset codes and a phase error

set root [file normalize [file join [file dirname [info script]] ..]]
fconfigure stdout -buffering line
source [file join $root scripts crossings.tcl]
source [file join $root model azorel.tcl]

# An error ends the bench with a non-zero exit, unless it comes inside one of the parts below
proc fail {message} {
    return -code error "loop: $message"
}

# A part that breaks prints no figures and fails the bench at its end, after the other parts are judged
set broken {}
proc broken {part message} {
    puts stderr "loop: $part: $message"
    lappend ::broken $part
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set: run this bench through signoff (make lock)"
    }
}
set corner $::env(SIGNOFF_CORNER)
set dir $::env(SIGNOFF_DIR)
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
foreach file [list $header $netlist] {
    if {![file readable $file]} {
        fail "cannot read $file"
    }
}

# Whole transistor deck: by default at typical only, where it gives locked, power_mw and
# model_error_pct. LOOP_WHOLE_DECK=0 leaves it out for a quick run by hand, and LOOP_WHOLE_DECK=1 runs
# it at any corner (make lock CORNER=slow), so that its time can be measured there.
set whole_run [expr {$corner eq "tt"}]
if {[info exists ::env(LOOP_WHOLE_DECK)]} {
    if {$::env(LOOP_WHOLE_DECK) ni {0 1}} {
        fail "LOOP_WHOLE_DECK must be 0 or 1, not \"$::env(LOOP_WHOLE_DECK)\""
    }
    set whole_run $::env(LOOP_WHOLE_DECK)
}

# Presets standing in for the sequencer
set ref_period 5e-9
set target 6.4e9
set bench_start [clock milliseconds]

# Processor time. Each ngspice run of the bench's own is wrapped in /usr/bin/time; the fit's and the
# model's runs, started inside model/fit.tcl, are read from this process's reaped children in
# /proc/self/stat, which at the end also gives the bench's total.
if {![file executable /usr/bin/time]} {
    fail "/usr/bin/time is missing (Debian package time), so the bench cannot read its processor time"
}
set cpu_parts [dict create]
proc children_cpu {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double([exec getconf CLK_TCK])}]
}
proc add_cpu {part seconds} {
    if {[dict exists $::cpu_parts $part]} {
        set seconds [expr {[dict get $::cpu_parts $part] + $seconds}]
    }
    dict set ::cpu_parts $part $seconds
}
# "%U %S" from a time file; a non-zero exit puts a line of its own before it
proc time_file_cpu {path} {
    if {[catch {open $path} handle]} {
        fail "no processor time in $path"
    }
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set numbers [lindex $lines end]
    if {[llength $numbers] != 2 || ![string is double -strict [lindex $numbers 0]]
            || ![string is double -strict [lindex $numbers 1]]} {
        fail "no processor time in $path"
    }
    return [expr {[lindex $numbers 0] + [lindex $numbers 1]}]
}
proc minutes_since_start {} {
    expr {([clock milliseconds] - $::bench_start) / 60000.0}
}

# ngspice processes of this bench at once, the fit's two included: four at typical, where the fit and
# the detector walk run beside the first probe and the whole deck beside the settling run and the pair,
# and three elsewhere unless the whole deck runs there too. Every run waits for a free one.
set slots [expr {$corner eq "tt" || $whole_run ? 4 : 3}]
set running [dict create]
proc alive {pid} {
    if {[catch {open /proc/$pid/stat} handle]} {
        return 0
    }
    set text [read $handle]
    close $handle
    return [expr {[lindex [string range $text [expr {[string last ")" $text] + 2}] end] 0] ne "Z"}]
}
proc busy {} {
    set count 0
    dict for {name entry} $::running {
        lassign $entry pid weight
        if {[alive $pid]} {
            incr count $weight
        }
    }
    return $count
}
proc wait_slot {{needed 1}} {
    while {[busy] + $needed > $::slots} {
        after 3000
    }
}

# At typical the presets are fixed, because the probes start before anything is fitted; elsewhere the
# fit gives the band, control voltage and gain for the probes as soon as it has them, and the trim code
# for the pair and the settling run once it ends.
if {$corner eq "tt"} {
    set preset [dict create band 6 wcode 12 vctrl 0.60 kvco 280e6]
}
set cycles_run 10
set top azorel
set cycles_error 3e-12
set settle_error 15e-12
# The settling run's length comes from the model's own phase-step response at the corner: the first
# length whose last 20 cycles spread under half the 2 ps rule, and a margin, since the model and the
# settling run differ by about a quarter of the peak. 70 cycles, the most, kept the slow corner's tail
# (trim code 4) to a 1.09 ps spread in the local CI run on f491a93. The model is held against at least
# compared_min cycles after the first closed edge, through the step's zero crossing and undershoot, so
# a settling run has at least one cycle more. Over the first ten cycles alone a loop with a third of C1
# reads only about 8.5 % from the nominal one.
set compared_min 40
set settle_max 70
set settle_margin 5
set settle_spread 1e-12
set held_delay 1.5e-9
set flags {up_seen dn_seen slow_seen fast_seen vc_low vc_high win_out trim_cmp}
# The whole deck runs 45 cycles after closing, all of them held against the model. Its 25 ps step over
# 68 cycles (CI run on commit 6eedcac) undershot to -3.3 ps by cycle 35 and crept back 0.08 ps a cycle, a 1.4 ps spread over
# cycles 48 to 68; cycles 25 to 45 hold the undershoot's flat bottom. A smaller step does not serve the
# model's row: placed at 10 ps (loop bench at tt, 2026-12-21) the run started 6.0 ps off, moved
# 1.0 ps away over three cycles as the sampler path started, and its difference from the model was 35 %
# of that small peak.
set settle_cycles 45
set judged_cycles 20
set phase_error 25e-12
set edge_level 0.4
set probe_delay 1e-9
set probe_tolerance 0.3e6
set warm_window 10e-9
# The loop closes at the ninth reference edge (41 ns). The varactor gates sit behind about 27 kohm of
# rhigh, a recovery time constant near 10 ns after the tank's kick, so the frequency is read from 26 ns
# on and the loop closes after four time constants. Closing early also costs agreement: the receiver's
# coupling still moves the sampling edge by 4 ps after the third edge and 2.7 ps after the fifth
# (doc/failures/loop-model-settling.md, attempt 2). Every probe runs past the closing edge, since the
# placement takes its sampling and PFD delays there.
set enable_edge 8
set probe_stop 46e-9
set probe_from 26e-9

proc level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# The settling run's top level: azorel with the model's oscillator and dividers, fitted at the corner, in
# place of the vco, coil, div2 and div16 cells. The divider's fitted phase after a tank crossing, less the
# model's own 165 ps and taken modulo a tank cycle as the model bench does, is a digital buffer on its
# output.
proc settling_top {path divider_phase amplitude} {
    global root target
    set handle [open [file join $root netlist azorel.spice]]
    set text [read $handle]
    close $handle
    set period [expr {1.0 / $target}]
    set extra [expr {max(fmod($divider_phase - $model::model_divider_delay + 2 * $period, $period), 1e-12)}]
    set replacements [list \
        ".include coil.spice\n" "" \
        ".subckt azorel " ".subckt azorel_settling " \
        ".ends azorel" ".ends azorel_settling" \
        "xcoil tankp tankn ct vss coil\n" "" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd vss vco\n" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd vss vco_model\n+ f_top={osc_f_top}\
 step={osc_step} c1={osc_c1} c2={osc_c2} c3={osc_c3} d1={osc_d1} d2={osc_d2} d3={osc_d3}\
 amplitude=[format %.4f $amplitude]\n" \
        "xdiv2 tankp tankn halfp halfn ib_div2 vdd vss div2\n" "xdiv2 tankp tankn halfp halfn ib_div2 vdd vss div2_model\n" \
        "xdiv16 halfp halfn div_out vdd vss div16\n" [join [list \
            "xdiv16 halfp halfn div_model vdd vss div16_model" \
            "adiv_model \[div_model\] \[div_model_digital\] bridge_cmos" \
            "adiv_extra div_model_digital div_late divider_extra" \
            ".model divider_extra d_buffer(rise_delay=$extra fall_delay=$extra input_load=1f)" \
            "adiv_late \[div_late\] \[div_out\] drive_cmos" ""] \n]]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            fail "netlist/azorel.spice has no \"[string trim $old]\" to replace for the settling run"
        }
        set text [string map [list $old $new] $text]
    }
    set handle [open $path w]
    puts $handle "* Settling-run top level, written by benches/loop.tcl from netlist/azorel.spice"
    puts -nonewline $handle $text
    close $handle
}

# One deck: the azorel top level (or the settling run's, when top is azorel_settling) with its external
# loads and sources
proc write_deck {name vctrl ref_delay enable stop columns saves} {
    global dir header netlist root preset ref_period warm top
    set band [dict get $preset band]
    set wcode [dict get $preset wcode]
    if {$top eq "azorel"} {
        set includes [list "$root/netlist/azorel.spice"]
    } else {
        set includes [list "$root/model/blocks.spice" "$dir/fitted.spice" "$dir/settling.spice"]
    }
    set lines [list "* azorel loop: $name" ".include \"$header\"" ".include \"$netlist\""]
    foreach file $includes {
        lappend lines ".include \"$file\""
    }
    # The reference is low until its first edge, and once the first probe has given the receiver's
    # settled cycle, the receiver's input starts where that edge finds it settled (receiver_start)
    set rx_start [receiver_start $ref_delay]
    lappend lines "" \
        "vsup vdd 0 {vdd}" \
        "vref ref_source 0 pulse(0 1.6 $ref_delay 100p 100p [expr {$ref_period / 2 - 100e-12}] $ref_period)" \
        "rref ref_source ref_in 50"

    # preset codes and enables
    foreach bit {3 2 1 0} {
        lappend lines "vband$bit band$bit 0 [level [expr {($band >> $bit) & 1}]]"
    }
    foreach bit {4 3 2 1 0} {
        lappend lines "vwcode$bit wcode$bit 0 [level [expr {($wcode >> $bit) & 1}]]"
    }
    lappend lines "ven en 0 {vdd}" "vhalf half 0 0" "vclamp clamp 0 0" "vdz dz_lock 0 {vdd}"

    # The sampler path and the pump come on together between two reference edges, as at handover, once
    # the receiver's AC coupling and the oscillator have settled. Flags are cleared until then.
    if {$enable eq ""} {
        lappend lines "vss_en ss_en 0 0" "vfll fll_en 0 0" "vclr clr 0 {vdd}"
    } else {
        set ramp [expr {$enable + 100e-12}]
        lappend lines "vss_en ss_en 0 pwl(0 0 $enable 0 $ramp {vdd})" \
            "vfll fll_en 0 pwl(0 0 $enable 0 $ramp {vdd})" \
            "vclr clr 0 pwl(0 {vdd} $enable {vdd} $ramp 0)"
    }

    lappend lines "xtop ref_in outp outn half en ss_en fll_en dz_lock clamp clr band3 band2 band1 band0" \
        "+ wcode4 wcode3 wcode2 wcode1 wcode0 [join $::flags] clk100 vdd 0 $top"

    # 300 um of output wire and 50 fF of receiver a side; flags and clk100 into the logic
    lappend lines "cload_p outp 0 95f" "cload_n outn 0 95f"
    foreach flag [concat $::flags clk100] {
        lappend lines "cload_$flag $flag 0 35f"
    }

    # Loop filter at the preset control voltage. The tank gets a 100 mV kick about its common mode, and
    # the dividers a state, because from their symmetric operating points the start depends on each
    # run's time steps, and the open-loop run must predict the closed run's oscillator and divider
    # phases. A kick about any other common mode steps the bank, varactor and buffer bias nodes through
    # their coupling capacitors, and the frequency moves by some MHz while they recover. The first run
    # takes 0.6 V and gives the settled common mode to the later ones. The model's oscillator starts 0.6
    # of a cycle into its sine, and its dividers start at zero.
    if {$rx_start ne ""} {
        lappend lines [format ".ic v(xtop.xpulser.rx_in)=%.4f" $rx_start]
    }
    if {$top eq "azorel"} {
        set cm [expr {[dict exists $warm tank_cm] ? [dict get $warm tank_cm] : 0.6}]
        lappend lines [format ".ic v(xtop.vctrl)=%s v(xtop.xlpf.vzero)=%s v(xtop.tankp)=%.4f v(xtop.tankn)=%.4f" \
                $vctrl $vctrl [expr {$cm + 0.05}] [expr {$cm - 0.05}]] \
            "+ v(xtop.halfp)=1.1 v(xtop.halfn)=0.7 v(xtop.xdiv2.masterp)=1.1 v(xtop.xdiv2.mastern)=0.7" \
            "+ v(xtop.xdiv16.clk4)=0 v(xtop.xdiv16.clk8)=0 v(xtop.xdiv16.clk16)=0 v(xtop.xdiv16.clk32)=0"
    } else {
        lappend lines ".ic v(xtop.vctrl)=$vctrl v(xtop.xlpf.vzero)=$vctrl v(xtop.xvco.phase)=0.6"
    }

    # Without a hint the operating point fails: gmin and source stepping leave the beta multiplier
    # near its zero-current state, where the comparators' latches do not converge (op_hints)
    lappend lines {*}[lindex $::op_hints $::op_hint]
    lappend lines ".control"
    if {$top ne "azorel"} {
        lappend lines "pre_osdi [file join $root build model vco.osdi]"
    }
    # The transistor tank needs a 3 ps step limit. The settling run's oscillator is the model's, whose
    # phase the step does not warp: at 6 ps the slow corner's settling run of 57 cycles followed the 3 ps
    # run within 0.09 ps at every edge (spread 0.44 against 0.45 ps) on two thirds of the processor time.
    set limit [expr {$top eq "azorel" ? "3p" : "6p"}]
    lappend lines "set num_threads=1"
    # A trial whose stepping fails would go on to ngspice's transient operating point, 10 us of the whole
    # deck, which took over 10 processor minutes at tt and counts as failed anyway (op_failures). Its
    # transient is cut to 50 steps, so the next hint is tried at once.
    if {[string match *_op $name]} {
        lappend lines "optran 1 1 1 1p 2p 0"
    }
    lappend lines "save [join $saves]" \
        "tran 1p $stop 0 $limit" "wrdata [file join $dir $name.data] [join $columns]" "rusage all" ".endc" ".end"

    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The receiver's input at time zero, with the reference low until its first edge at ref_delay. A start
# at the first probe's mean coupling voltage leaves the receiver a state that depends on the delay, and
# the sampling edge then drifts by up to 20 ps over the first closed cycles behind the 15 ns coupling
# (doc/failures/model-settling-agreement.md). So the input starts where the settled cycle has it
# ref_delay before a rising edge: on the cycle itself for up to 2.3 ns of its 2.4 ns low phase, and
# beyond that on the low phase's mean slope back from there. rx_offset moves it where the operating
# point needs it (converges). A reference train from before time zero gives the same start, but with the
# reference high at time zero the operating point of the whole deck at tt found no solution in 20
# trials.
set rx_offset 0
set rx_reach 2.3e-9
proc receiver_start {ref_delay} {
    global warm ref_period rx_offset rx_reach
    if {![dict exists $warm rx_cycle]} {
        return ""
    }
    set cycle [dict get $warm rx_cycle]
    set reach [expr {min($ref_delay, $rx_reach)}]
    set rx [cycle_value $cycle [expr {1.0 - $reach / $ref_period}]]
    if {$ref_delay > $rx_reach} {
        set low_start [expr {1.0 - $rx_reach / $ref_period}]
        set slope [expr {([cycle_value $cycle 0.998] - [cycle_value $cycle $low_start]) / ((0.998 - $low_start) * $ref_period)}]
        set rx [expr {$rx - $slope * ($ref_delay - $rx_reach)}]
    }
    return [format %.4f [expr {$rx + $rx_offset}]]
}

# A cycle's value at a fraction of the reference period from the start of its rising edge
proc cycle_value {cycle fraction} {
    set count [llength $cycle]
    set position [expr {$fraction * $count}]
    set index [expr {int(floor($position))}]
    set part [expr {$position - $index}]
    return [expr {(1 - $part) * [lindex $cycle [expr {$index % $count}]]
        + $part * [lindex $cycle [expr {($index + 1) % $count}]]}]
}

# Hints for the operating point. The trim comparator's latch is active while the reference is low, so
# the operating point has two solutions there, and which side Newton's method can reach changes with the
# kick, the control voltage and the taps: at tt with vref_trim at 0.20 V the first probe converged only
# with repbig high and the second only with it low. Each run takes the first hint, from the last one that
# worked, with which a 10 ps trial of the same deck converges.
set op_hints {
    {".nodeset v(xtop.xbias.ng)=0.52 v(xtop.xbias.pg)=0.57 v(xtop.xgm.repbig)=1.2 v(xtop.xgm.repsmall)=0"}
    {".nodeset v(xtop.xbias.ng)=0.52 v(xtop.xbias.pg)=0.57 v(xtop.xgm.repbig)=0 v(xtop.xgm.repsmall)=1.2"}
    {".nodeset v(xtop.xbias.ng)=0.52 v(xtop.xbias.pg)=0.57" ".option rshunt=1e12"}
    {".nodeset v(xtop.xbias.ng)=0.52 v(xtop.xbias.pg)=0.57 v(xtop.xgm.repbig)=0 v(xtop.xgm.repsmall)=1.2"
        ".option rshunt=1e12"}
}
set op_hint 0

# The receiver's start moves the operating point too: at tt a probe's converged with the receiver's
# input at 0.22, 0.24 and 0.30 V and failed at 0.18 V and from 0.256 to 0.28 V with the same hint. Where
# no hint converges, the start moves by 10 and then 20 mV either way; 20 mV moves the sampling edge by
# about 7 ps at time zero, and the receiver's 15 ns coupling takes that down by e every three periods.
set rx_offsets {0 -0.01 0.01 -0.02 0.02}

# An operating point that ngspice reaches only by its transient fallback leaves the .ic values unset: the
# whole deck at tt started with vctrl at 0.199 V against its 0.477 V and lost lock. Such a trial counts as
# failed, as does one that fails outright.
set op_failures {op failed|Timestep too small|simulation\(s\) aborted|Transient op started}

# A deck's operating point depends on its top level, control voltage, settled start and the reference's
# level and receiver at time zero (the enables are low then), so a start that has converged once needs
# no trial.
set converged [dict create]
proc converges {name args} {
    global dir op_hints op_hint converged rx_offsets rx_offset warm ref_period
    set ref_delay [lindex $args 1]
    set key [list $::top [lindex $args 0] $warm $ref_delay]
    if {[dict exists $converged $key]} {
        lassign [dict get $converged $key] op_hint rx_offset
        return
    }
    set trial ${name}_op
    set first $op_hint
    foreach rx_offset $rx_offsets {
        for {set k 0} {$k < [llength $op_hints]} {incr k} {
            set op_hint [expr {($first + $k) % [llength $op_hints]}]
            set arguments [lreplace $args 3 3 10e-12]
            set deck [write_deck $trial {*}$arguments]
            catch {exec /usr/bin/time -f "%U %S" -o [file join $dir $trial.time] ngspice -b $deck \
                > [file join $dir $trial.log] 2>@1}
            add_cpu trials [time_file_cpu [file join $dir $trial.time]]
            set handle [open [file join $dir $trial.log]]
            set log [read $handle]
            close $handle
            if {[regexp {Total analysis time} $log] && ![regexp $::op_failures $log]} {
                if {$rx_offset != 0} {
                    puts [format "%s: the receiver's input starts %+.0f mV from its settled cycle" $name \
                        [expr {$rx_offset * 1e3}]]
                }
                dict set converged $key [list $op_hint $rx_offset]
                return
            }
        }
        if {![dict exists $warm rx_cycle]} {
            break
        }
    }
    fail "$name: no operating point with any of the [llength $op_hints] hints (see $dir/$trial.log)"
}

# A run goes on as its own ngspice process, once a slot is free, so the runs go on side by side. part
# names the run's share of the processor time. The pair's runs end long before the settling run and the
# whole deck, one of which ends the bench, so they yield their cores to them.
proc launch {part name args} {
    global dir
    wait_slot
    converges $name {*}$args
    set deck [write_deck $name {*}$args]
    set niceness [expr {$part eq "pair" ? 5 : 0}]
    set channel [open |[list /usr/bin/time -f "%U %S" -o [file join $dir $name.time] nice -n $niceness \
        ngspice -b $deck >& [file join $dir $name.log]] w]
    dict set ::running $name [list [lindex [pid $channel] 0] 1]
    return [list $name $channel $part]
}

proc finish {run} {
    global dir
    lassign $run name channel part
    if {[catch {close $channel}]} {
        # ngspice returns non-zero on some warnings, so the log decides
    }
    dict unset ::running $name
    add_cpu $part [time_file_cpu [file join $dir $name.time]]
    set handle [open [file join $dir $name.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted|Transient op started} $log problem]} {
        fail "$name: ngspice: $problem (see $dir/$name.log)"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log]} {
        fail "$name: ngspice printed no analysis time, so the run did not finish (see $dir/$name.log)"
    }
    return [file join $dir $name.data]
}

proc simulate {part name args} {
    return [finish [launch $part $name {*}$args]]
}

# Least-squares line through crossing times against their index: start time and period
proc fit_period {crossings} {
    set count [llength $crossings]
    if {$count < 10} {
        fail "the oscillator made only $count cycles; it did not start"
    }
    set sum_index 0.0
    set sum_time 0.0
    set sum_index2 0.0
    set sum_product 0.0
    set index 0
    foreach time $crossings {
        set sum_index [expr {$sum_index + $index}]
        set sum_time [expr {$sum_time + $time}]
        set sum_index2 [expr {$sum_index2 + $index * $index}]
        set sum_product [expr {$sum_product + $index * $time}]
        incr index
    }
    set period [expr {($count * $sum_product - $sum_index * $sum_time) / ($count * $sum_index2 - $sum_index * $sum_index)}]
    set start [expr {($sum_time - $period * $sum_index) / $count}]
    return [list $start $period]
}

proc after_time {times limit} {
    set result {}
    foreach time $times {
        if {$time >= $limit} {
            lappend result $time
        }
    }
    return $result
}

proc first_after {times limit what} {
    set later [after_time $times $limit]
    if {![llength $later]} {
        fail "no $what after [format %.3g $limit] s"
    }
    return [lindex $later 0]
}

# Open loop: frequency at a control voltage, and the delays that place the first sampling edge
set probe_saves {v(xtop.tankp) v(xtop.tankn) v(xtop.isop) v(xtop.ison) v(ref_in) v(xtop.clk_s) v(xtop.ref_cmos)
    v(xtop.div_out) v(xtop.xpulser.rx_in)}
set probe_columns {
    osc {v(xtop.tankp)-v(xtop.tankn)}
    iso {v(xtop.isop)-v(xtop.ison)}
    ref v(ref_in)
    clk_s v(xtop.clk_s)
    ref_cmos v(xtop.ref_cmos)
    div v(xtop.div_out)
}

# Settled values that later runs start from: the tank's common mode, and the reference receiver's input
# over one reference period (from the voltage across its coupling capacitor)
set warm_nodes [dict create tank_cm {(v(xtop.tankp)+v(xtop.tankn))/2} rx_cap {v(ref_in)-v(xtop.xpulser.rx_in)}]
set warm [dict create]

# The receiver's coupling capacitor: what its mean over a reference period has still to move at the end
# of a run
proc receiver_settling {times values stop} {
    global probe_delay ref_period
    set means {}
    for {set k 0} {$probe_delay + ($k + 1) * $ref_period <= $stop + 1e-15} {incr k} {
        set from [expr {$probe_delay + $k * $ref_period}]
        lappend means [crossings::mean_between $times $values $from [expr {$from + $ref_period}]]
    }
    if {[catch {crossings::series_rest $means} remaining]} {
        fail "the receiver's coupling capacitor over the first probe: $remaining"
    }
    puts [format "the receiver's coupling capacitor moves %.2f mV a period at the first probe's end, %.1f mV still to go" \
        [expr {([lindex $means end] - [lindex $means end-1]) * 1e3}] [expr {$remaining * 1e3}]]
    return $remaining
}

# A probe is started, and read once it has run, so that it can run beside other runs. A start that fails
# (no operating point) is kept as that error, for its end to raise.
proc probe_start {name vctrl stop from {part probes}} {
    global probe_saves probe_columns probe_delay warm_nodes top
    set saves $probe_saves
    set columns [dict values $probe_columns]
    set nodes [expr {$top eq "azorel" ? $warm_nodes : {}}]
    dict for {node expression} $nodes {
        lappend columns $expression
    }
    if {[catch {launch $part $name $vctrl $probe_delay "" $stop $columns $saves} run]} {
        return [list error $run]
    }
    return [list run $run $name $nodes $columns $stop $from]
}

proc probe {args} {
    return [probe_end [probe_start {*}$args]]
}

proc probe_end {started} {
    global edge_level probe_delay enable_edge warm_window ref_period
    if {[lindex $started 0] eq "error"} {
        return -code error [lindex $started 1]
    }
    lassign $started - run name nodes columns stop from
    set vdd $::env(SIGNOFF_VDD)
    set file [finish $run]
    set numbers {}
    for {set column 2} {$column <= 2 * [llength $columns]} {incr column 2} {
        lappend numbers $column
    }
    set data [crossings::read_wrdata $file $numbers]
    set times [dict get $data time]
    set result [dict create]
    dict set result osc [after_time [crossings::edges $times [dict get $data 2] 0.0] $from]
    dict set result iso [after_time [crossings::edges $times [dict get $data 4] 0.0] $from]
    set reference [crossings::edges $times [dict get $data 6] $edge_level]
    if {[llength $reference] <= $enable_edge} {
        fail "$name: only [llength $reference] reference edges"
    }
    set edge [lindex $reference $enable_edge]
    dict set result edge $edge
    set sampling [crossings::edges $times [dict get $data 8] [expr {$vdd / 2}] fall]
    dict set result sample_delay [expr {[first_after $sampling $edge "falling clk_s"] - $edge}]
    set delays {}
    foreach reference_edge $reference {
        if {![catch {first_after $sampling $reference_edge "falling clk_s"} falling]} {
            lappend delays [format %.1f [expr {($falling - $reference_edge) * 1e12}]]
        }
    }
    dict set result sample_delays $delays
    dict set result pfd_delay [expr {[first_after [crossings::edges $times [dict get $data 10] [expr {$vdd / 2}]] \
        $edge "rising ref_cmos"] - $edge}]
    dict set result div [after_time [crossings::edges $times [dict get $data 12] [expr {$vdd / 2}]] $from]
    lassign [fit_period [dict get $result osc]] start period
    dict set result frequency [expr {1.0 / $period}]
    set peak 0.0
    foreach time $times value [dict get $data 2] {
        if {$time >= $from} {
            set peak [expr {max($peak, abs($value))}]
        }
    }
    dict set result amplitude $peak

    # frequency over each half of the window, to show what is left of the settling
    set middle [expr {($from + $stop) / 2}]
    lassign [fit_period [after_time [dict get $result osc] $middle]] - late_period
    set early {}
    foreach time [dict get $result osc] {
        if {$time < $middle} {
            lappend early $time
        }
    }
    lassign [fit_period $early] - early_period
    dict set result drift [expr {1.0 / $late_period - 1.0 / $early_period}]

    set settled [dict create]
    set column 14
    foreach node [dict keys $nodes] {
        dict set settled $node [crossings::mean_between $times [dict get $data $column] [expr {$stop - $warm_window}]]
        if {$node eq "rx_cap"} {
            set capacitor [dict get $data $column]
        }
        incr column 2
    }

    # The receiver's input (ref_in less the coupling capacitor's voltage) at 500 points of the reference
    # period from the start of its rising edge, each at its last time in the run. The capacitor's mean
    # over a period still moves by 0.7 to 0.75 of its last step each period at the end of a 60 ns probe
    # (8 mV at tt and 17 mV at slow from where it settles, 3 to 6 ps of the sampling edge), so the cycle
    # is moved to the mean that the last three periods extrapolate to.
    if {[info exists capacitor] && ![dict exists $::warm rx_cycle]} {
        set count 500
        set shift [receiver_settling $times $capacitor $stop]
        set cycle {}
        for {set k 0} {$k < $count} {incr k} {
            set phase [expr {$k * $ref_period / $count}]
            set time [expr {$probe_delay + $phase + floor(($stop - $probe_delay - $phase) / $ref_period) * $ref_period}]
            lappend cycle [format %.5f [expr {[crossings::value_at $times [dict get $data 6] $time]
                - [crossings::value_at $times $capacitor $time] - $shift}]]
        }
        dict set settled rx_cycle $cycle
    }
    dict set result settled $settled
    return $result
}

proc place {result phase_error} {
    global ref_period probe_delay
    lassign [fit_period [dict get $result iso]] iso_start period
    set edge [dict get $result edge]
    set sample_delay [dict get $result sample_delay]
    set pfd_delay [dict get $result pfd_delay]
    set divider [dict get $result div]
    set best {}
    for {set index 0} {$index < 1000} {incr index} {
        set shift [expr {$iso_start + $index * $period + $phase_error - $sample_delay - $edge}]
        if {$shift < 0} {
            continue
        }
        if {$shift >= $ref_period} {
            break
        }
        set pfd_edge [expr {$edge + $shift + $pfd_delay}]
        set misalignment [crossings::wrap [expr {$pfd_edge - [lindex $divider [crossings::nearest $pfd_edge $divider]]}] \
            $ref_period]
        if {![llength $best] || abs($misalignment) < abs([lindex $best 1])} {
            set best [list $shift $misalignment]
        }
    }
    if {![llength $best]} {
        fail "no placement of the reference found"
    }
    lassign $best shift misalignment
    set ref_delay [expr {$probe_delay + $shift}]
    set enable [expr {$edge + $shift - $ref_period / 2}]
    puts [format "reference delay %.4f ns, enabled at %.3f ns: sampling %.1f ps after the crossing, PFD edges %.1f ps apart" \
        [expr {$ref_delay * 1e9}] [expr {$enable * 1e9}] [expr {$phase_error * 1e12}] [expr {$misalignment * 1e12}]]
    return [list $ref_delay $enable]
}

# The model's phase-step response, one ngspice process in model/fit.tcl, in a slot of the bench's
proc model_step {folder parameters start cycles} {
    wait_slot
    set before [children_cpu]
    set response [model::phase_step_response $folder $parameters $start $cycles]
    add_cpu model [expr {[children_cpu] - $before}]
    return $response
}

# Settling run's length: the model's response from the settling run's error, and the first length whose
# last judged cycles spread under settle_spread, with settle_margin cycles more, at most settle_max. A
# run of N cycles may end on its last edge, so it has N edges for certain, and at least compared_min + 1
# cycles are run.
proc settle_length {parameters} {
    global dir settle_error settle_max settle_margin settle_spread judged_cycles compared_min
    set start [dict create vctrl [dict get $parameters vctrl_lock_v] vfilter [dict get $parameters vctrl_lock_v] \
        phase_error [expr {$model::settled_phase + $settle_error}]]
    set phases [dict get [model_step [file join $dir model_length] $parameters $start $settle_max] phases]
    for {set length $judged_cycles} {$length < [llength $phases]} {incr length} {
        lassign [crossings::extremes [lrange $phases [expr {$length - $judged_cycles}] $length]] low high
        if {$high - $low < $settle_spread} {
            puts [format "settling length: the model's cycles %d to %d spread %.2f ps" \
                [expr {$length - $judged_cycles}] $length [expr {($high - $low) * 1e12}]]
            return [expr {max(min($length + $settle_margin, $settle_max), $compared_min + 1)}]
        }
    }
    puts "settling length: the model does not settle within $settle_max cycles"
    return $settle_max
}

# The model's response from the same error against its own settled phase, as a run's phases from the
# first edge after closing. One correction run makes the model's first error equal the run's.
proc compare {name file enable verdict} {
    global dir parameters target compared_min
    set phases [edge_phases $file $enable [expr {[dict get $verdict phase_final_ps] * 1e-12}]]
    if {[llength $phases] - 1 < $compared_min} {
        fail "$name: [llength $phases] reference edges after closing, and the model needs $compared_min cycles"
    }
    set final [expr {[dict get $verdict phase_final_ps] * 1e-12}]
    set initial [expr {[lindex $phases 0] - $final}]
    set start [dict create vctrl [dict get $parameters vctrl_lock_v] vfilter [dict get $parameters vctrl_lock_v] \
        phase_error [expr {$model::settled_phase + $initial}]]
    for {set attempt 1} {$attempt <= 2} {incr attempt} {
        set response [model_step [file join $dir model_$name] $parameters $start [llength $phases]]
        set model_phases [dict get $response phases]
        set model_final [lindex $model_phases end]
        set model_initial [expr {[lindex $model_phases 0] - $model_final}]
        dict set start phase_error [expr {[dict get $start phase_error] + $initial - $model_initial}]
    }
    set compared [expr {min([llength $model_phases], [llength $phases]) - 1}]
    if {$compared < $compared_min} {
        fail "$name: the model gave [llength $model_phases] reference edges of [llength $phases]"
    }
    set error [model::difference_pct $model_phases $phases $model_final $final]
    puts [format "%s against the model: first error %.2f ps and %.2f ps, %d reference cycles compared after\
 the first closed edge, model pump pulses %d" $name [expr {$initial * 1e12}] [expr {$model_initial * 1e12}] $compared \
        [dict get $response pump_pulses]]
    return $error
}

# Where the model's oscillator meets the transistor blocks, against the fit: the held swing A from the held
# samples' slope against the phase, the filter's charge per radian in a reference cycle from its two
# capacitors' voltages, the divider's edge after the tank's crossing and its distance from ref_cmos.
# The held column is followed by the filter's inner node, the divider and ref_cmos. The first six cycles
# are left out of the slopes, because the held sample starts about 0.2 V off when the sampler path
# comes on and loses a third of that a cycle, in step with the phase.
proc detector_figures {label file enable phases final held_column} {
    global target parameters held_delay
    set omega [expr {2 * acos(-1) * $target}]
    set vdd $::env(SIGNOFF_VDD)
    set zero_column [expr {$held_column + 2}]
    set divider_column [expr {$held_column + 4}]
    set ref_column [expr {$held_column + 6}]
    set data [crossings::read_wrdata $file [list 2 4 12 $held_column $zero_column $divider_column $ref_column]]
    set times [dict get $data time]
    set edges {}
    foreach edge [crossings::edges $times [dict get $data 4] 0.4] {
        if {$edge > $enable} {
            lappend edges $edge
        }
    }
    set c1 [expr {[dict exists $parameters c1_f] ? [dict get $parameters c1_f] : 60e-12}]
    set c2 [expr {[dict exists $parameters c2_f] ? [dict get $parameters c2_f] : 3e-12}]
    set angles {}
    set held {}
    set charges {}
    set count [expr {min([llength $edges], [llength $phases]) - 1}]
    foreach edge [lrange $edges 6 $count-1] next [lrange $edges 7 $count] phase [lrange $phases 6 $count-1] {
        lappend angles [expr {$omega * ($phase - $final)}]
        lappend held [crossings::value_at $times [dict get $data $held_column] [expr {$edge + $held_delay}]]
        set charge 0.0
        foreach column [list $zero_column 12] capacitance [list $c1 $c2] {
            set values [dict get $data $column]
            set charge [expr {$charge + $capacitance * ([crossings::value_at $times $values $next]
                - [crossings::value_at $times $values $edge])}]
        }
        lappend charges $charge
    }
    set swing [slope $angles $held]
    set per_radian [slope $angles $charges]

    # divider edges, folded into one tank period after the crossing, and against ref_cmos
    set tank [crossings::edges $times [dict get $data 2] 0.0]
    set period [expr {1.0 / $target}]
    set after_tank {}
    set after_ref {}
    set references [crossings::edges $times [dict get $data $ref_column] [expr {$vdd / 2}]]
    foreach edge [crossings::edges $times [dict get $data $divider_column] [expr {$vdd / 2}]] {
        if {$edge <= $enable} {
            continue
        }
        set delay [crossings::wrap [crossings::offset $edge $tank] $period]
        lappend after_tank [expr {$delay < 0 ? $delay + $period : $delay}]
        if {[llength $references]} {
            lappend after_ref [crossings::wrap [crossings::offset $edge $references] 5e-9]
        }
    }
    if {![llength $after_tank] || ![llength $after_ref]} {
        fail "$label: no divider or ref_cmos edge after the loop closed"
    }
    set divider_model [expr {fmod([dict get $parameters divider_phase_s], $period)}]
    set charge_model [expr {[dict get $parameters gm_s] * [dict get $parameters a_v]
        * ([dict get $parameters width0_s] + [dict get $parameters trim_code] * [dict get $parameters width_step_s])}]
    puts [format "%s: held swing %.3f V (fit %.3f V), charge %.1f fC/rad (fit %.1f fC/rad), divider %.1f ps after the\
tank's crossing (fit %.1f ps), %.1f ps from ref_cmos" $label [expr {abs($swing)}] [dict get $parameters a_v] \
        [expr {abs($per_radian) * 1e15}] [expr {$charge_model * 1e15}] [expr {[fit::mean $after_tank] * 1e12}] \
        [expr {$divider_model * 1e12}] [expr {[fit::mean $after_ref] * 1e12}]]
}

proc slope {xs ys} {
    set mean_x [fit::mean $xs]
    set mean_y [fit::mean $ys]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    if {$variance == 0} {
        fail "no phase change to fit a slope to"
    }
    return [expr {$covariance / $variance}]
}

# Processor time of every run, the fit's included, and at typical the whole deck's alone
proc report_cpu {} {
    global cpu_parts corner
    set parts {}
    dict for {part seconds} $cpu_parts {
        lappend parts [format "%s %.2f" $part [expr {$seconds / 60}]]
    }
    puts "processor minutes by part: [join $parts {, }]"
    if {[dict exists $cpu_parts whole]} {
        puts [format "whole_cpu_minutes = %.2f" [expr {[dict get $cpu_parts whole] / 60}]]
    }
    puts [format "cpu_minutes = %.2f" [expr {[children_cpu] / 60}]]
}

# The held samples and the sampling edges of the pair's runs after the loop closes
proc pair_starts {pair_files pair pair_enables} {
    global edge_level
    foreach run $pair_files held [list [dict get $pair held_first] [dict get $pair held_second]] {
        set data [crossings::read_wrdata $run {4 16}]
        set times [dict get $data time]
        set sampling [crossings::edges $times [dict get $data 16] [expr {$::env(SIGNOFF_VDD) / 2}] fall]
        set delays {}
        foreach edge [crossings::edges $times [dict get $data 4] $edge_level] {
            if {$edge > [tcl::mathfunc::min {*}$pair_enables] && ![catch {first_after $sampling $edge "falling clk_s"} falling]} {
                lappend delays [format %.1f [expr {($falling - $edge) * 1e12}]]
            }
        }
        set samples {}
        foreach value $held {
            lappend samples [format %.3f $value]
        }
        puts "[file rootname [file tail $run]]: held samples (V) $samples; falling clk_s after the pad's edges (ps) $delays"
    }
}

# The reference-rate component of vctrl, averaged over each oscillator period, over whole reference
# periods from start, as {real imaginary} (V)
proc vctrl_ripple {file tank vctrl start cycles} {
    global ref_period
    set data [crossings::read_wrdata $file [list $tank $vctrl]]
    set times [dict get $data time]
    return [crossings::ripple $times [dict get $data $vctrl] [crossings::edges $times [dict get $data $tank] 0.0] \
        $start $ref_period $cycles]
}

# Mean supply power of a run between two times, from its supply current's column
proc supply_power {file column from to} {
    set data [crossings::read_wrdata $file [list $column]]
    return [crossings::supply_power [dict get $data time] [dict get $data $column] $from $to $::env(SIGNOFF_VDD)]
}

# Phases at the reference edges after enable, each folded into one oscillator period about final
proc edge_phases {file enable final} {
    global target
    set data [crossings::read_wrdata $file {2 4}]
    set times [dict get $data time]
    set oscillator [crossings::edges $times [dict get $data 2] 0.0]
    set phases {}
    foreach edge [crossings::edges $times [dict get $data 4] 0.4] {
        if {$edge > $enable} {
            lappend phases [expr {$final + [crossings::wrap [expr {[crossings::offset $edge $oscillator] - $final}] \
                [expr {1.0 / $target}]]}]
        }
    }
    if {![llength $phases]} {
        fail "$file: no reference edge after [format %.4g $enable] s"
    }
    return $phases
}

# The fit runs as its own process (model/fit_run.tcl) at every corner, beside the first probe. At
# typical the probes start from the fixed presets, and the detector walk that places every run runs
# beside them too. Elsewhere the fit first gives the band, its control voltage for 6.4 GHz and its gain,
# the probes start from them, and the trim code and the held zero come when the fit ends. The first
# probe runs at the fit's own walk code until then. The code sets the pulser's width and so the sampling
# edge, but the first probe gives only the settled start, the frequency and the amplitude; the sampling
# delay that places every run comes from a later probe, which runs at the fit's code.
set fit_result [file join $dir fit.result]
set fit_progress [file join $dir fit.progress]
file delete -force $fit_result $fit_progress
set fit_command [list tclsh [file join $root model fit_run.tcl] [file join $dir fit] $fit_result]
if {$corner ne "tt"} {
    lappend fit_command $fit_progress
}
set fit_run [open |[list /usr/bin/time -f "%U %S" -o [file join $dir fit.time] {*}$fit_command \
    >& [file join $dir fit.log]] w]
dict set running fit [list [lindex [pid $fit_run] 0] $fit::jobs]

# "ok" and a dict, or "error" and a message, from a file that fit_run.tcl writes whole
proc fit_answer {path} {
    set handle [open $path]
    set answer [read $handle]
    close $handle
    lassign [lindex [split [string trim $answer] \n] 0] status value
    if {$status ne "ok"} {
        error "characterisation: $value (see [file join $::dir fit.log])"
    }
    return $value
}

# The fit's end: its dict, or an error with its message
proc fit_end {} {
    global fit_run fit_result dir
    catch {close $fit_run}
    dict unset ::running fit
    add_cpu fit [time_file_cpu [file join $dir fit.time]]
    if {![file exists $fit_result]} {
        error "characterisation: the fit wrote no result (see [file join $dir fit.log])"
    }
    return [fit_answer $fit_result]
}

if {$corner eq "tt"} {
    set zero_dir [file join $dir zero]
    file mkdir $zero_dir
    set zero_edges [fit::walk_edges]
    set zero_codes [lrepeat [llength $zero_edges] [dict get $preset wcode]]
    set zero_deck [fit::detector_deck $zero_dir walk $zero_edges $zero_codes]
    fit::write_spiceinit $zero_dir
    set zero_run [open |[list sh -c {cd "$1" && exec /usr/bin/time -f "%U %S" -o "$4" ngspice -b "$2" > "$3" 2>&1} \
        sh $zero_dir $zero_deck [file join $zero_dir walk.log] [file join $zero_dir walk.time]] r]
    dict set running walk [list [lindex [pid $zero_run] 0] 1]
} else {
    while {![file exists $fit_progress]} {
        if {![alive [lindex [dict get $running fit] 0]]} {
            if {[catch {fit_end} message]} {
                fail $message
            }
            fail "characterisation: the fit ended without giving its band first (see [file join $dir fit.log])"
        }
        after 2000
    }
    if {[catch {fit_answer $fit_progress} partial]} {
        fail $partial
    }
    foreach name {band vctrl_lock_v kvco_lock_hz_per_v} {
        if {![dict exists $partial $name]} {
            fail "the fit at $corner gives no $name"
        }
    }
    set preset [dict create band [dict get $partial band] wcode $fit::detector_code \
        vctrl [dict get $partial vctrl_lock_v] kvco [dict get $partial kvco_lock_hz_per_v]]
    puts [format "fit at %s, %.1f minutes into the bench: band %d, %.4f V for 6.4 GHz, K_VCO %.0f MHz/V" $corner \
        [minutes_since_start] [dict get $preset band] [dict get $preset vctrl] [expr {[dict get $preset kvco] / 1e6}]]
}

# Control voltage for the target frequency. The first run is long enough for the bias nodes to settle
# and gives the tank's common mode; every later run starts its kick there, so its frequency is the
# settled one.
set vctrl [dict get $preset vctrl]
set gain [dict get $preset kvco]
set previous {}
proc probe_report {attempt result} {
    global vctrl
    puts [format "probe %d: vctrl %.4f V gives %.4f GHz, %+.2f MHz from the first half of its window to the second" \
        $attempt $vctrl [expr {[dict get $result frequency] / 1e9}] [expr {[dict get $result drift] / 1e6}]]
    puts "probe $attempt: falling clk_s after each reference edge (ps): [dict get $result sample_delays]"
}
# The next control voltage from a probe's frequency, with the gain of the last two probes once they
# differ
proc probe_next {result} {
    global vctrl previous gain target preset
    set frequency [dict get $result frequency]
    if {[llength $previous] && abs($vctrl - [lindex $previous 0]) > 1e-3} {
        set gain [expr {($frequency - [lindex $previous 1]) / ($vctrl - [lindex $previous 0])}]
        if {$gain <= 0} {
            fail "the oscillator's frequency does not rise with vctrl ([format %.3g $gain] Hz/V)"
        }
    }
    set previous [list $vctrl $frequency]
    set vctrl [expr {$vctrl + ($target - $frequency) / $gain}]
    if {$vctrl < 0.35 || $vctrl > 0.85} {
        fail [format "band %d needs vctrl %.3f V for %.3f GHz, outside 0.35 to 0.85 V" [dict get $preset band] \
            $vctrl [expr {$target / 1e9}]]
    }
}
set result [probe probe1 $vctrl $probe_stop $probe_from]
set warm [dict get $result settled]
probe_report 1 $result
probe_next $result

# The fit's end. At typical a fit that fails leaves the probes and the pair to be judged at the preset
# code; elsewhere the pair needs its trim code, so the bench ends.
if {$corner eq "tt"} {
    if {[catch {fit_end} parameters]} {
        broken "characterisation" $parameters
        set parameters {}
    } elseif {![dict exists $parameters trim_code] || [dict get $parameters trim_code] != [dict get $preset wcode]} {
        # the decks run at the preset code, so the model they are held against does too
        puts "the fit's code search ends at [expr {[dict exists $parameters trim_code] ? [dict get $parameters trim_code] : "no code"}];\
            the model runs at the preset code [dict get $preset wcode], as the decks do"
        dict unset parameters trim_error
        dict set parameters trim_code [dict get $preset wcode]
    }
    catch {close $zero_run}
    dict unset running walk
    fit::check_log [file join $zero_dir walk.log]
    add_cpu probes [time_file_cpu [file join $zero_dir walk.time]]
    set walk [fit::detector [fit::detector_measure $zero_dir walk $zero_edges $zero_codes]]
} else {
    if {[catch {fit_end} parameters]} {
        fail $parameters
    }
    if {[dict exists $parameters trim_error]} {
        puts "the fit found no trim code ([dict get $parameters trim_error]); code $fit::detector_code stands in"
        dict set parameters trim_code $fit::detector_code
    }
    if {[dict get $parameters band] != [dict get $preset band]} {
        fail "the fit's band changed from [dict get $preset band] to [dict get $parameters band] after it gave it"
    }
    dict set preset wcode [dict get $parameters trim_code]
    puts [format "fit at %s: band %d, trim code %d, %.4f V for 6.4 GHz, K_VCO %.0f MHz/V" $corner \
        [dict get $preset band] [dict get $preset wcode] [dict get $parameters vctrl_lock_v] \
        [expr {[dict get $parameters kvco_lock_hz_per_v] / 1e6}]]
    set walk $parameters
}
set held_zero [dict get $walk held_zero_s]
puts [format "held zero: %.2f ps after the isolation buffer's crossing (detector walk at %s)" \
    [expr {$held_zero * 1e12}] $corner]

# The second probe starts now, and the settling run's chain (its length from the model, its probe and
# the run itself) goes on beside it, since it needs only the fit and the first probe's settled receiver
# and amplitude: the probes' amplitudes differ by well under 1 % (0.8510 and 0.8515 V at slow).
set pending [probe_start probe2 $vctrl $probe_stop $probe_from]
set amplitude [dict get $result amplitude]

# The held sample, the filter's inner node, the divider and ref_cmos are kept for the comparison with
# the model.
set main_saves {v(xtop.tankp) v(xtop.tankn) v(ref_in) v(up_seen) v(dn_seen) v(win_out) v(xtop.vctrl) vsup#branch}
set main_columns {{v(xtop.tankp)-v(xtop.tankn)} v(ref_in) v(up_seen) v(dn_seen) v(win_out) v(xtop.vctrl) i(vsup)}
set extra_saves {v(xtop.vsp) v(xtop.vsn) v(xtop.xlpf.vzero) v(xtop.div_out) v(xtop.ref_cmos)}
set extra_columns {{v(xtop.vsp)-v(xtop.vsn)} v(xtop.xlpf.vzero) v(xtop.div_out) v(xtop.ref_cmos)}

# Model and settling run: the model's oscillator and dividers, every other block as transistors, from
# the model's control voltage for 6.4 GHz and a phase error. A failure here leaves the rest to be
# judged, and the bench still fails at its end.
set settle_launched 0
if {[llength $parameters] && [catch {
    if {[dict exists $parameters trim_error]} {
        puts "the fit found no trim code ([dict get $parameters trim_error]); the model runs at code $fit::detector_code"
        dict set parameters trim_code $fit::detector_code
    }
    if {[dict exists $parameters window_error]} {
        puts "the fit found no window threshold ([dict get $parameters window_error]); the model takes A/2"
        dict set parameters window_v [expr {[dict get $parameters a_v] / 2}]
    }

    # the model runs in the deck's band, at its own control voltage for 6.4 GHz there
    if {[dict get $parameters band] != [dict get $preset band]} {
        set tuning [model::tuning $parameters]
        set band [dict get $preset band]
        set model_vctrl 0.6
        for {set step 0} {$step < 20} {incr step} {
            set model_vctrl [expr {$model_vctrl + ($target - [fit::band_frequency $tuning $band $model_vctrl]) \
                / [fit::band_gain $tuning $band $model_vctrl]}]
        }
        puts [format "the fit's band for 6.4 GHz is %d; the model runs in band %d at %.4f V" \
            [dict get $parameters band] $band $model_vctrl]
        dict set parameters band $band
        dict set parameters vctrl_lock_v $model_vctrl
        dict set parameters kvco_lock_hz_per_v [fit::band_gain $tuning $band $model_vctrl]
    }
    model::write_params $dir $parameters
    set settle_run [settle_length $parameters]
    puts "settle_cycles_run = $settle_run"

    settling_top [file join $dir settling.spice] [dict get $parameters divider_phase_s] $amplitude
    set top azorel_settling
    set settle_vctrl [dict get $parameters vctrl_lock_v]
    for {set attempt 1} {1} {incr attempt} {
        set settle_probe [probe settle_probe$attempt $settle_vctrl $probe_stop $probe_from settling]
        set settle_frequency [dict get $settle_probe frequency]
        puts [format "settling probe %d: vctrl %.4f V gives %.4f GHz" $attempt $settle_vctrl \
            [expr {$settle_frequency / 1e9}]]
        if {abs($settle_frequency - $target) < $probe_tolerance} {
            break
        }
        if {$attempt == 3} {
            fail [format "the model's oscillator gives %.4f GHz at %.4f V after three probes" \
                [expr {$settle_frequency / 1e9}] $settle_vctrl]
        }
        set settle_vctrl [expr {$settle_vctrl + ($target - $settle_frequency) / [dict get $parameters kvco_lock_hz_per_v]}]
    }
    lassign [place $settle_probe [expr {$held_zero + $settle_error}]] settle_delay settle_enable
    set settle_stop [expr {$settle_enable + ($settle_run + 0.5) * $ref_period}]
    set settle_launch [launch settling settling $settle_vctrl $settle_delay $settle_enable $settle_stop \
        [concat [lrange $main_columns 0 5] $extra_columns] [concat [lrange $main_saves 0 6] $extra_saves]]
    set settle_launched 1
    set top azorel
    puts [format "settling run launched %.1f minutes into the bench" [minutes_since_start]]
} message]} {
    set top azorel
    broken "settling run" $message
}
if {![llength $parameters]} {
    broken "settling run" "not run, because the characterisation failed"
}

# The probes go on from the second until one is within the tolerance. An operating point that fails to
# converge with the kick about the settled common mode is tried again 10 mV higher, twice at most; every
# later run then takes the common mode that converged.
for {set attempt 2} {1} {incr attempt} {
    for {set nudge 0} {1} {incr nudge} {
        if {$attempt == 2 && $nudge == 0} {
            set status [catch {probe_end $pending} result]
        } else {
            set status [catch {probe probe$attempt $vctrl $probe_stop $probe_from} result]
        }
        if {!$status} {
            break
        }
        if {$nudge == 2 || ![string match "*operating point*" $result] && ![string match "*op failed*" $result]} {
            fail $result
        }
        puts "probe $attempt: $result; the kick moves 10 mV up"
        dict set warm tank_cm [expr {[dict get $warm tank_cm] + 0.01}]
    }
    set frequency [dict get $result frequency]
    probe_report $attempt $result
    if {abs($frequency - $target) < $probe_tolerance} {
        break
    }
    if {$attempt == 5} {
        fail [format "no control voltage near %.4f V gives %.3f GHz in band %d (last %.4f GHz)" \
            $vctrl [expr {$target / 1e9}] [dict get $preset band] [expr {$frequency / 1e9}]]
    }
    probe_next $result
}

# The whole deck starts now, and the pair runs beside it and the settling run.
if {$whole_run && [catch {
    lassign [place $result [expr {$held_zero + $phase_error}]] ref_delay enable
    set stop [expr {$enable + ($settle_cycles + 0.5) * $ref_period}]
    set whole_deck [launch whole loop $vctrl $ref_delay $enable $stop [concat $main_columns $extra_columns] \
        [concat $main_saves $extra_saves]]
    puts [format "whole deck launched %.1f minutes into the bench" [minutes_since_start]]
} message]} {
    broken "whole deck" $message
}

# The ten-cycle pair: two runs on transistors alone from the probe's start, placed 3 ps either side of
# the detector walk's held zero (doc/failures/loop-ten-cycles-start.md), not of the phase the loop
# settles to, and judged on half their difference and half their sum.
set pair_runs {}
set pair_enables {}
if {[catch {
    foreach {side sign} {plus 1 minus -1} {
        lassign [place $result [expr {$held_zero + $sign * $cycles_error}]] delay enable
        set pair_stop [expr {$enable + ($cycles_run + 0.5) * $ref_period + $held_delay + 0.1e-9}]
        lappend pair_runs [launch pair cycles_$side $vctrl $delay $enable $pair_stop \
            [concat [lrange $main_columns 0 4] {{v(xtop.vsp)-v(xtop.vsn)}} v(xtop.vctrl) v(xtop.clk_s) i(vsup)] \
            [concat [lrange $main_saves 0 6] v(xtop.vsp) v(xtop.vsn) v(xtop.clk_s) vsup#branch]]
        lappend pair_enables $enable
    }
} message]} {
    broken "ten cycles" $message
}

# The settling run's verdict, its model agreement and its detector figures
if {$settle_launched && [catch {
    set settle_file [finish $settle_launch]
    set settle_verdict [crossings::verdict $settle_file -cycles $judged_cycles -expect 32 -spread_ps 2.0 -osc 2 -ref 4 \
        -ref_threshold $edge_level -flags {6 8} -window {10} -flag_threshold [expr {$::env(SIGNOFF_VDD) / 2}]]
    puts "settle_locked = [dict get $settle_verdict locked]"
    puts "fll_pulses = [dict get $settle_verdict pump_pulses]"
    foreach name {cycles_min cycles_max window_drops} {
        puts "settle_$name = [dict get $settle_verdict $name]"
    }
    foreach name {phase_spread_ps phase_final_ps} {
        puts [format "settle_%s = %.3f" $name [dict get $settle_verdict $name]]
    }
    set final [expr {[dict get $settle_verdict phase_final_ps] * 1e-12}]
    set settled_error [expr {$held_zero + $settle_error + $final - [lindex [edge_phases $settle_file $settle_enable $final] 0]}]
    puts [format "settled phase: %.2f ps after the crossing in the placement's terms" [expr {$settled_error * 1e12}]]
    set settle_phases [edge_phases $settle_file $settle_enable $final]
    set handle [open [file join $dir settling.start] w]
    puts $handle [format "%.4f %.3f" [expr {$settle_enable * 1e9}] [expr {([lindex $settle_phases 0] - $final) * 1e12}]]
    close $handle
    puts [format "settle_model_error_pct = %.2f" [compare settling $settle_file $settle_enable $settle_verdict]]
    if {[catch {detector_figures settling $settle_file $settle_enable $settle_phases $final 14} message]} {
        puts stderr "loop: settling run's detector figures: $message"
    }
} message]} {
    broken "settling run" $message
}

# The pair's verdict. At slow the trim's code 4 leaves a weak loop, which may not make the correction.
if {[llength $pair_runs] == 2 && [catch {
    set pair_files {}
    foreach run $pair_runs {
        lappend pair_files [finish $run]
    }
    set pair [crossings::pair {*}$pair_files -cycles $cycles_run -expect 32 -osc 2 -ref 4 \
        -ref_threshold $edge_level -held 12 -held_delay $held_delay -start [tcl::mathfunc::min {*}$pair_enables] \
        -offset_ps [expr {$cycles_error * 1e12}] -flags {6 8} -window {10} \
        -flag_threshold [expr {$::env(SIGNOFF_VDD) / 2}]]
    puts "cycles_locked = [dict get $pair locked]"
    foreach name {cycles_min cycles_max pump_pulses window_drops} {
        puts "cycles_[string map {cycles_ {}} $name] = [dict get $pair $name]"
    }
    foreach name {correction_start_ps correction_end_ps correction_share drift_ps drift_end_ps} {
        puts [format "cycles_%s = %.3f" $name [dict get $pair $name]]
    }

    # The pair starts about the held zero but settles toward the lock point, so a half-sum that ends near
    # the lock point's offset from the held zero is that offset, not a common drift. Both are positive for
    # a later sample.
    if {[dict exists $walk lock_offset_s]} {
        set lock_offset [format "%+.2f ps from the held zero" [expr {[dict get $walk lock_offset_s] * 1e12}]]
        puts [format "lock_offset_ps = %.3f" [expr {[dict get $walk lock_offset_s] * 1e12}]]
    } else {
        set lock_offset "not given, since the walk's charge per cycle never crosses zero"
    }
    puts [format "ten-cycle pair: half-sum at the last edge %+.2f ps from the first; lock point on transistors %s\
 (zero of the charge per cycle in the detector walk at %s)" [dict get $pair drift_end_ps] $lock_offset $corner]
    foreach name {corrections_ps drifts_ps} {
        set values {}
        foreach value [dict get $pair $name] {
            lappend values [format %.2f $value]
        }
        puts "ten-cycle pair, [string map {_ps {}} $name] by reference edge (ps): $values"
    }

    # The held sample at the first edges and the sampling edge's delay after the pad's edge: the sampler
    # path's start and the receiver both move the pair's common phase.
    if {[catch {pair_starts $pair_files $pair $pair_enables} message]} {
        puts stderr "loop: the pair's start figures: $message"
    }

    # Supply power of the pair's runs over their ten closed cycles, the mean of the two
    set pair_power 0.0
    foreach run $pair_files enable $pair_enables {
        set pair_power [expr {$pair_power + [supply_power $run 18 [expr {$enable + $ref_period / 2}] \
            [expr {$enable + ($cycles_run + 0.5) * $ref_period}]] / 2}]
    }
    puts [format "cycles_power_mw = %.3f" [expr {$pair_power * 1e3}]]
} message]} {
    broken "ten cycles" $message
} elseif {[llength $pair_runs] != 2} {
    broken "ten cycles" "the pair did not start"
}

# Ripple on vctrl at the reference rate over the same cycles. In the mean of the two runs' components the
# corrections, of opposite sign, cancel, and what stays is the ripple at lock.
if {[info exists pair_power] && [catch {
    set ripple {0.0 0.0}
    set amplitudes {}
    foreach run $pair_files enable $pair_enables {
        set component [vctrl_ripple $run 2 14 [expr {$enable + $ref_period / 2}] $cycles_run]
        lappend amplitudes [format %.1f [expr {hypot([lindex $component 0], [lindex $component 1]) * 1e6}]]
        set ripple [lmap total $ripple part $component {expr {$total + $part / 2}}]
    }
    puts "ten-cycle pair, vctrl ripple at the reference rate in each run (uV): $amplitudes"
    puts [format "ripple_uv = %.1f" [expr {hypot([lindex $ripple 0], [lindex $ripple 1]) * 1e6}]]
} message]} {
    broken "ripple" $message
}

if {![info exists whole_deck]} {
    report_cpu
    exit [expr {[llength $broken] > 0}]
}

# Whole deck
set file [finish $whole_deck]
puts [format "whole deck ended %.1f minutes into the bench" [minutes_since_start]]

if {[catch {crossings::verdict $file -cycles $judged_cycles -expect 32 -spread_ps 2.0 -osc 2 -ref 4 \
        -ref_threshold $edge_level -flags {6 8} -window {10} -flag_threshold [expr {$::env(SIGNOFF_VDD) / 2}]} verdict]} {
    fail "lock verdict: $verdict"
}

# Supply power over the judged cycles. wrdata's last time point can round below the run's stop, so
# the judged cycles end a femtosecond early (the ripple at fast found no sample at the stop).
set stop [expr {$stop - 1e-15}]
set start [expr {$stop - $judged_cycles * $ref_period}]
set power [supply_power $file 14 $start $stop]

foreach name {locked cycles_min cycles_max pump_pulses window_drops} {
    puts "$name = [dict get $verdict $name]"
}
foreach name {phase_spread_ps phase_final_ps} {
    puts [format "%s = %.3f" $name [dict get $verdict $name]]
}

# Errors when the loop closed: the phase against the phase it settled to, folded into one oscillator
# period, and the open-loop frequency at the preset against the target
set data [crossings::read_wrdata $file {2 4 12}]
set times [dict get $data time]
set oscillator [crossings::edges $times [dict get $data 2] 0.0]
set first [first_after [crossings::edges $times [dict get $data 4] $edge_level] $enable "reference edge"]
set initial [crossings::wrap [expr {[crossings::offset $first $oscillator] - [dict get $verdict phase_final_ps] * 1e-12}] \
    [expr {1.0 / $target}]]
set control_sum 0.0
set control_count 0
foreach time $times value [dict get $data 12] {
    if {$time >= $start} {
        set control_sum [expr {$control_sum + $value}]
        incr control_count
    }
}
set vctrl_final [expr {$control_sum / $control_count}]

set handle [open [file join $dir loop.start] w]
puts $handle [format "%.4f %.3f" [expr {$enable * 1e9}] [expr {$initial * 1e12}]]
close $handle

puts [format "initial_error_ps = %.3f" [expr {$initial * 1e12}]]
puts [format "initial_frequency_error_mhz = %.3f" [expr {($frequency - $target) / 1e6}]]
puts [format "vctrl_preset = %.4f" $vctrl]
puts [format "vctrl_final = %.4f" $vctrl_final]
puts [format "power_mw = %.3f" [expr {$power * 1e3}]]
if {[catch {vctrl_ripple $file 2 12 $start $judged_cycles} component]} {
    broken "ripple" $component
} else {
    puts [format "whole_ripple_uv = %.1f" [expr {hypot([lindex $component 0], [lindex $component 1]) * 1e6}]]
}
if {![llength $parameters]} {
    broken "model agreement" "no fit to run the model from"
} elseif {[catch {compare whole $file $enable $verdict} error]} {
    broken "model agreement" $error
} else {
    puts [format "model_error_pct = %.2f" $error]
}
if {[catch {
    set final [expr {[dict get $verdict phase_final_ps] * 1e-12}]
    detector_figures "whole deck" $file $enable [edge_phases $file $enable $final] $final 16
} message]} {
    puts stderr "loop: whole deck's detector figures: $message"
}
report_cpu
exit [expr {[llength $broken] > 0}]
