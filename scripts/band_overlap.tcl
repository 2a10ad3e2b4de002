#!/usr/bin/env tclsh
# Oscillator range, band overlap and mode shift from the waveforms of the osc bench

namespace eval band_overlap {
    variable bands 16
    # vctrl counts as held when within this of its end value
    variable hold_tolerance 1e-4
    # half width of the vctrl slice that gives a band's mid frequency
    variable mid_slice 0.05
    # mode shift windows (s): length, gap before the switch, settling after it
    variable mode_window 2e-9
    variable mode_guard 0.2e-9
    variable mode_settle 1e-9
    # settling after each supply step of the pushing run
    variable push_settle 40e-9
    variable push_window 10e-9
    # held runs: the deck's candidate bands, the control window and the frequency sought
    variable held_bands {5 6 7}
    variable window {0.35 0.85}
    variable target 6.4e9
    # a held level is a run of at least this many samples within hold_tolerance of each other
    variable level_samples 50
    # held levels must lie this close to even steps across the window
    variable level_spacing 1e-3
}

proc band_overlap::fail {message} {
    return -code error -errorcode {BAND_OVERLAP} $message
}

# Columns of a wrdata file (single scale, names on the first line) as a dict
proc band_overlap::read_columns {path wanted} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set index {}
    foreach name $wanted {
        set position [lsearch -exact $names $name]
        if {$position < 0} {
            fail "$path: no column '$name' in the header '$names'"
        }
        lappend index $position
    }

    set columns [dict create]
    foreach name $wanted {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            fail "$path line $row: [llength $fields] fields, expected [llength $names]"
        }
        foreach name $wanted position $index {
            set value [lindex $fields $position]
            if {![string is double -strict $value]} {
                fail "$path line $row: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $wanted 0]]] < 3} {
        fail "$path: too few rows"
    }
    return $columns
}

# Times where the signal rises through zero, linearly interpolated
proc band_overlap::rising_crossings {times values} {
    set crossings {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous_value < 0 && $value >= 0} {
            set fraction [expr {-$previous_value / ($value - $previous_value)}]
            lappend crossings [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $crossings
}

# Linear interpolation of y(x) at the points asked, for x rising
proc band_overlap::interpolate {xs ys points} {
    set result {}
    set last [expr {[llength $xs] - 1}]
    set i 0
    foreach point $points {
        while {$i < $last - 1 && [lindex $xs [expr {$i + 1}]] < $point} {
            incr i
        }
        set x0 [lindex $xs $i]
        set x1 [lindex $xs [expr {$i + 1}]]
        set y0 [lindex $ys $i]
        set y1 [lindex $ys [expr {$i + 1}]]
        if {$x1 == $x0} {
            lappend result $y0
        } else {
            lappend result [expr {$y0 + ($y1 - $y0) * ($point - $x0) / ($x1 - $x0)}]
        }
    }
    return $result
}

# One {time frequency} pair for every full period, the time being the period's middle
proc band_overlap::periods {times values} {
    set crossings [rising_crossings $times $values]
    if {[llength $crossings] < 2} {
        fail "fewer than two rising zero crossings"
    }
    set result {}
    foreach start [lrange $crossings 0 end-1] stop [lrange $crossings 1 end] {
        lappend result [expr {0.5 * ($start + $stop)}] [expr {1.0 / ($stop - $start)}]
    }
    return $result
}

proc band_overlap::mean {values} {
    if {[llength $values] == 0} {
        fail "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Frequency against vctrl of one band: a list of {vctrl frequency} pairs
proc band_overlap::tuning_curve {path} {
    set columns [read_columns $path {time vd vc}]
    set times [dict get $columns time]
    if {[catch {periods $times [dict get $columns vd]} pairs]} {
        fail "$path: $pairs"
    }
    set middles {}
    set frequencies {}
    foreach {middle frequency} $pairs {
        lappend middles $middle
        lappend frequencies $frequency
    }
    set curve {}
    foreach vctrl [interpolate $times [dict get $columns vc] $middles] frequency $frequencies {
        lappend curve $vctrl $frequency
    }
    return $curve
}

# Low end, middle and high end frequency of one band's curve. The middle comes
# from a straight line through the ramp's periods near the middle of the window.
proc band_overlap::band_summary {curve {label band}} {
    variable hold_tolerance
    variable mid_slice
    set vctrls {}
    foreach {vctrl frequency} $curve {
        lappend vctrls $vctrl
    }
    set low [tcl::mathfunc::min {*}$vctrls]
    set high [tcl::mathfunc::max {*}$vctrls]
    set middle [expr {0.5 * ($low + $high)}]

    set held_low {}
    set held_high {}
    set around_middle {}
    foreach {vctrl frequency} $curve {
        if {abs($vctrl - $low) <= $hold_tolerance} {
            lappend held_low $frequency
        } elseif {abs($vctrl - $high) <= $hold_tolerance} {
            lappend held_high $frequency
        } elseif {abs($vctrl - $middle) <= $mid_slice} {
            lappend around_middle $vctrl $frequency
        }
    }
    foreach name {held_low held_high} count [list [llength $held_low] [llength $held_high]] {
        if {$count < 2} {
            fail "$label: fewer than two periods in the [string map {_ { }} $name] part of the run"
        }
    }
    if {[llength $around_middle] < 4} {
        fail "$label: fewer than two periods of the ramp near the middle of the window"
    }

    # the first half of each hold is left to settle
    set held_low [lrange $held_low [expr {[llength $held_low] / 2}] end]
    set held_high [lrange $held_high [expr {[llength $held_high] / 2}] end]
    return [list [mean $held_low] [line_at $around_middle $middle] [mean $held_high]]
}

# Least-squares straight line through {x y} pairs, evaluated at x
proc band_overlap::line_at {pairs x} {
    set xs {}
    set ys {}
    foreach {px py} $pairs {
        lappend xs $px
        lappend ys $py
    }
    set x_mean [mean $xs]
    set y_mean [mean $ys]
    set covariance 0.0
    set variance 0.0
    foreach px $xs py $ys {
        set covariance [expr {$covariance + ($px - $x_mean) * ($py - $y_mean)}]
        set variance [expr {$variance + ($px - $x_mean) ** 2}]
    }
    if {$variance == 0} {
        return $y_mean
    }
    return [expr {$y_mean + $covariance / $variance * ($x - $x_mean)}]
}

# Overlaps in % of the step for codes 0..n-1, each summary {low middle high}.
# A larger code sits lower, so code k+1 is the lower band of transition k.
proc band_overlap::overlaps {summaries} {
    set result {}
    for {set code 0} {$code < [llength $summaries] - 1} {incr code} {
        lassign [lindex $summaries $code] upper_low upper_middle
        lassign [lindex $summaries $code+1] lower_low lower_middle lower_high
        set step [expr {$upper_middle - $lower_middle}]
        if {$step <= 0} {
            fail "band order broken: code [expr {$code + 1}] is not below code $code"
        }
        lappend result [expr {100.0 * ($lower_high - $upper_low) / $step}]
    }
    return $result
}

# Smallest overlap and the code of the upper band of that transition
proc band_overlap::overlap_min {summaries} {
    set values [overlaps $summaries]
    set smallest [tcl::mathfunc::min {*}$values]
    return [list $smallest [lsearch -exact -real $values $smallest]]
}

# Frequencies in full rate, half rate and full rate again. The half input of
# outbuf rises once and falls once, and each window ends before the next edge.
proc band_overlap::mode_frequencies {path} {
    variable mode_window
    variable mode_guard
    variable mode_settle
    set columns [read_columns $path {time vd half}]
    set times [dict get $columns time]
    set halves [dict get $columns half]

    lassign [step_edges $path $times $halves half] rise fall
    set windows [list \
        [expr {$rise - $mode_guard - $mode_window}] [expr {$rise - $mode_guard}] \
        [expr {$rise + $mode_settle}] [expr {$rise + $mode_settle + $mode_window}] \
        [expr {$fall + $mode_settle}] [expr {$fall + $mode_settle + $mode_window}]]
    if {[lindex $windows 3] > $fall - $mode_guard + 1e-12} {
        fail "$path: half must stay high for [expr {($mode_settle + $mode_window + $mode_guard) * 1e9}] ns"
    }

    return [window_frequencies $path $times [dict get $columns vd] $windows]
}

# Mean frequency in each {start stop} window of a run
proc band_overlap::window_frequencies {path times vd windows} {
    if {[catch {periods $times $vd} pairs]} {
        fail "$path: $pairs"
    }
    set result {}
    foreach {start stop} $windows {
        set inside {}
        foreach {middle frequency} $pairs {
            if {$middle > $start && $middle < $stop} {
                lappend inside $frequency
            }
        }
        if {[llength $inside] < 5} {
            fail "$path: fewer than five periods between [expr {$start * 1e9}] and [expr {$stop * 1e9}] ns"
        }
        lappend result [mean $inside]
    }
    return $result
}

# Times of the single rise and the single fall of a stepped signal, at its mid level
proc band_overlap::step_edges {path times values name} {
    set threshold [expr {0.5 * ([tcl::mathfunc::min {*}$values] + [tcl::mathfunc::max {*}$values])}]
    set above [lmap value $values {expr {$value - $threshold}}]
    set rises [rising_crossings $times $above]
    set falls [rising_crossings $times [lmap value $above {expr {-$value}}]]
    if {[llength $rises] != 1 || [llength $falls] != 1 || [lindex $falls 0] < [lindex $rises 0]} {
        fail "$path: $name must rise once and then fall once"
    }
    return [list [lindex $rises 0] [lindex $falls 0]]
}

# Step between the modes. Taking the step up and the step back down cancels a
# linear drift of the oscillator over the three windows.
proc band_overlap::mode_shift {path} {
    lassign [mode_frequencies $path] full half again
    return [expr {abs($half - 0.5 * ($full + $again))}]
}

# Frequency change per volt of supply at fixed band and vctrl. The supply steps up and back
# down, and the up window is compared with the mean of the windows before and after, which
# cancels a linear drift.
proc band_overlap::pushing {path} {
    variable mode_guard
    variable push_settle
    variable push_window
    set columns [read_columns $path {time vd supply}]
    set times [dict get $columns time]
    set supplies [dict get $columns supply]
    lassign [step_edges $path $times $supplies supply] rise fall
    set windows [list \
        [expr {$rise - $mode_guard - $push_window}] [expr {$rise - $mode_guard}] \
        [expr {$rise + $push_settle}] [expr {$rise + $push_settle + $push_window}] \
        [expr {$fall + $push_settle}] [expr {$fall + $push_settle + $push_window}]]
    if {[lindex $windows 3] > $fall - $mode_guard + 1e-12} {
        fail "$path: the supply must stay up for [expr {($push_settle + $push_window + $mode_guard) * 1e9}] ns"
    }
    if {[lindex $windows 5] > [lindex $times end]} {
        fail "$path: the run ends before the window after the supply step"
    }

    set levels {}
    foreach {start stop} $windows {
        set inside {}
        foreach time $times supply $supplies {
            if {$time > $start && $time < $stop} {
                lappend inside $supply
            }
        }
        lappend levels [mean $inside]
    }
    lassign [window_frequencies $path $times [dict get $columns vd] $windows] before up after
    lassign $levels v_before v_up v_after
    set step [expr {$v_up - 0.5 * ($v_before + $v_after)}]
    if {abs($step) < 1e-3} {
        fail "$path: the supply step is only [format %.3g $step] V"
    }
    return [expr {($up - 0.5 * ($before + $after)) / $step}]
}

# Largest differential peak over the last half of the low hold
proc band_overlap::swing {path} {
    variable hold_tolerance
    set columns [read_columns $path {time vd vc}]
    set vcs [dict get $columns vc]
    set low [tcl::mathfunc::min {*}$vcs]
    set held {}
    foreach vd [dict get $columns vd] vc $vcs {
        if {abs($vc - $low) <= $hold_tolerance} {
            lappend held $vd
        }
    }
    return [tcl::mathfunc::max {*}[lrange $held [expr {[llength $held] / 2}] end]]
}

# Held levels of a stepped vctrl: {first last value} sample indices of every run of at
# least level_samples samples within hold_tolerance of the run's first sample
proc band_overlap::plateaus {values} {
    variable hold_tolerance
    variable level_samples
    set result {}
    set first 0
    set count [llength $values]
    for {set i 1} {$i <= $count} {incr i} {
        if {$i == $count || abs([lindex $values $i] - [lindex $values $first]) > $hold_tolerance} {
            if {$i - $first >= $level_samples} {
                lappend result [list $first [expr {$i - 1}] [lindex $values $first]]
            }
            set first $i
        }
    }
    return $result
}

# The levels must climb in even steps from one edge of the window to the other
proc band_overlap::check_staircase {path levels} {
    variable window
    variable level_spacing
    lassign $window low high
    set values [lmap level $levels {lindex $level 2}]
    if {[llength $values] < 3} {
        fail "$path: [llength $values] held levels of vctrl, at least 3 needed"
    }
    if {abs([lindex $values 0] - $low) > $level_spacing || abs([lindex $values end] - $high) > $level_spacing} {
        fail [format "%s: held levels run from %.4f to %.4f V, not from %.2f to %.2f V" $path \
                  [lindex $values 0] [lindex $values end] $low $high]
    }
    set step [expr {($high - $low) / ([llength $values] - 1)}]
    set index 0
    foreach value $values {
        if {abs($value - ($low + $index * $step)) > $level_spacing} {
            fail "$path: held levels [join [lmap value $values {format %.4f $value}] {, }] V are not evenly spaced"
        }
        incr index
    }
}

proc band_overlap::crossings_between {crossings start stop} {
    set inside {}
    foreach crossing $crossings {
        if {$crossing >= $start && $crossing <= $stop} {
            lappend inside $crossing
        }
    }
    return $inside
}

# Mean frequency from the rising crossings between start and stop
proc band_overlap::crossing_frequency {path crossings start stop} {
    set inside [crossings_between $crossings $start $stop]
    if {[llength $inside] < 6} {
        fail "$path: fewer than five periods between [expr {$start * 1e9}] and [expr {$stop * 1e9}] ns"
    }
    return [expr {([llength $inside] - 1) / ([lindex $inside end] - [lindex $inside 0])}]
}

# Mean of the positive peak of every full period
proc band_overlap::peak_mean {path values} {
    set peaks {}
    set peak {}
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$previous < 0 && $value >= 0} {
            if {$peak ne {}} {
                lappend peaks $peak
            }
            set peak $value
        } elseif {$peak ne {} && $value > $peak} {
            set peak $value
        }
        set previous $value
    }
    if {[llength $peaks] < 5} {
        fail "$path: fewer than five full periods for the amplitude"
    }
    return [mean $peaks]
}

# Time-weighted mean by the trapezoidal rule
proc band_overlap::time_mean {times values} {
    set area 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ([lindex $times end] - [lindex $times 0])}]
}

# One dict a held level: vctrl, the frequency over the level's second half, the creep
# (the last quarter's frequency less the third's), and the tank's peak and the
# oscillator's supply current over the same half
proc band_overlap::held_points {path} {
    set columns [read_columns $path {time vd vc ivco}]
    set times [dict get $columns time]
    set vds [dict get $columns vd]
    set currents [dict get $columns ivco]
    set levels [plateaus [dict get $columns vc]]
    check_staircase $path $levels
    set crossings [rising_crossings $times $vds]

    set points {}
    foreach level $levels {
        lassign $level first last vctrl
        set start [lindex $times $first]
        set stop [lindex $times $last]
        set middle [expr {0.5 * ($start + $stop)}]
        set quarter [expr {0.5 * ($middle + $stop)}]
        set frequency [crossing_frequency $path $crossings $middle $stop]
        set early [crossing_frequency $path $crossings $middle $quarter]
        set late [crossing_frequency $path $crossings $quarter $stop]
        set half_first $first
        while {[lindex $times $half_first] < $middle} {
            incr half_first
        }

        # the current is averaged over whole periods, so its ripple drops out
        set inside [crossings_between $crossings $middle $stop]
        set period_first $half_first
        while {$period_first < $last && [lindex $times $period_first] < [lindex $inside 0]} {
            incr period_first
        }
        set period_last $last
        while {$period_last > $period_first && [lindex $times $period_last] > [lindex $inside end]} {
            incr period_last -1
        }

        lappend points [dict create vctrl $vctrl frequency $frequency \
            creep [expr {$late - $early}] \
            amplitude [peak_mean $path [lrange $vds $half_first $last]] \
            current [time_mean [lrange $times $period_first $period_last] [lrange $currents $period_first $period_last]]]
    }
    return $points
}

# Slope between each pair of adjacent held points: {vctrl_low vctrl_high slope}
proc band_overlap::slopes {points} {
    set result {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set v0 [dict get $low vctrl]
        set v1 [dict get $high vctrl]
        lappend result [list $v0 $v1 [expr {([dict get $high frequency] - [dict get $low frequency]) / ($v1 - $v0)}]]
    }
    return $result
}

# vctrl at which a band's held points pass the target, nearest the window's middle,
# or {} where they never do
proc band_overlap::target_vctrl {points} {
    variable window
    variable target
    set middle [expr {0.5 * ([lindex $window 0] + [lindex $window 1])}]
    set best {}
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        set f0 [dict get $low frequency]
        set f1 [dict get $high frequency]
        if {($f0 - $target) * ($f1 - $target) > 0 || $f0 == $f1} {
            continue
        }
        set v0 [dict get $low vctrl]
        set vctrl [expr {$v0 + ($target - $f0) * ([dict get $high vctrl] - $v0) / ($f1 - $f0)}]
        if {$best eq {} || abs($vctrl - $middle) < abs($best - $middle)} {
            set best $vctrl
        }
    }
    return $best
}

# The band that holds the target nearest the window's middle, from a dict of each
# band's held points; returns {band vctrl}
proc band_overlap::choose_band {held} {
    variable window
    variable target
    set middle [expr {0.5 * ([lindex $window 0] + [lindex $window 1])}]
    set chosen {}
    dict for {band points} $held {
        set vctrl [target_vctrl $points]
        if {$vctrl ne {} && ($chosen eq {} || abs($vctrl - $middle) < abs([lindex $chosen 1] - $middle))} {
            set chosen [list $band $vctrl]
        }
    }
    if {$chosen eq {}} {
        fail [format "no held band (%s) reaches %.3f GHz in the window" [join [dict keys $held] {, }] [expr {$target * 1e-9}]]
    }
    return $chosen
}

# The held point nearest the target frequency
proc band_overlap::nearest_point {points} {
    variable target
    set best {}
    foreach point $points {
        if {$best eq {} || abs([dict get $point frequency] - $target) < abs([dict get $best frequency] - $target)} {
            set best $point
        }
    }
    return $best
}

# Held figures of the band in use as a dict: every band's points, the band chosen and its
# vctrl at the target, its slices, the creep, and amplitude and current near the target
proc band_overlap::held_figures {folder} {
    variable held_bands
    set held [dict create]
    foreach band $held_bands {
        dict set held $band [held_points [file join $folder [format held_%02d.dat $band]]]
    }

    lassign [choose_band $held] band vctrl
    set points [dict get $held $band]
    set slices [slopes $points]
    set values [lmap slice $slices {lindex $slice 2}]
    set creeps [lmap point $points {expr {abs([dict get $point creep])}}]
    set point [nearest_point $points]
    if {[dict get $point current] <= 0} {
        fail [format "band %d at %.2f V: the oscillator's supply current reads %.3g A" $band [dict get $point vctrl] \
                  [dict get $point current]]
    }
    return [dict create held $held band $band vctrl $vctrl slices $slices \
                kvco_min [tcl::mathfunc::min {*}$values] kvco_max [tcl::mathfunc::max {*}$values] \
                creep [tcl::mathfunc::max {*}$creeps] point $point]
}

proc band_overlap::held_report {folder} {
    variable held_bands
    variable target
    set figures [held_figures $folder]
    set held [dict get $figures held]
    set band [dict get $figures band]

    puts [format "%4s %s" held [join [lmap point [dict get $held [lindex $held_bands 0]] {
        format "%9.2f V" [dict get $point vctrl]}] {}]]
    dict for {code points} $held {
        puts [format "%4d %s" $code [join [lmap point $points {
            format "%7.4f GHz" [expr {[dict get $point frequency] * 1e-9}]}] {}]]
    }
    puts [format "%.3f GHz held by band %d at %.3f V" [expr {$target * 1e-9}] $band [dict get $figures vctrl]]
    puts [format "%8s %10s %10s %10s %10s" vctrl_v f_ghz creep_mhz peak_v i_ma]
    foreach point [dict get $held $band] {
        puts [format "%8.3f %10.4f %10.3f %10.3f %10.3f" [dict get $point vctrl] [expr {[dict get $point frequency] * 1e-9}] \
                  [expr {[dict get $point creep] * 1e-6}] [dict get $point amplitude] [expr {[dict get $point current] * 1e3}]]
    }

    puts "band $band K_VCO by slice: [join [lmap slice [dict get $figures slices] {
        lassign $slice v0 v1 slope
        format {%.2f-%.2f V %.1f MHz/V} $v0 $v1 [expr {$slope * 1e-6}]}] {, }]"
    puts [format "kvco_min_mhz_v = %.1f" [expr {[dict get $figures kvco_min] * 1e-6}]]
    puts [format "kvco_max_mhz_v = %.1f" [expr {[dict get $figures kvco_max] * 1e-6}]]
    puts [format "held_creep_mhz = %.3f" [expr {[dict get $figures creep] * 1e-6}]]

    set point [dict get $figures point]
    puts [format "tank amplitude and current at band %d, %.2f V" $band [dict get $point vctrl]]
    puts [format "tank_amplitude_v = %.3f" [dict get $point amplitude]]
    puts [format "vco_current_ma = %.3f" [expr {[dict get $point current] * 1e3}]]
}

# Processor seconds of the ngspice run, from the user and system ticks that the deck copied
# from its own /proc entry
proc band_overlap::cpu_seconds {path ticks_per_second} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {^([0-9]+)\s+([0-9]+)$} $text -> user system]} {
        fail "$path does not hold two tick counts: $text"
    }
    if {![string is integer -strict $ticks_per_second] || $ticks_per_second <= 0} {
        fail "no clock tick rate: $ticks_per_second"
    }
    return [expr {($user + $system) / double($ticks_per_second)}]
}

proc band_overlap::report {folder} {
    variable bands
    set summaries {}
    set swings {}
    puts [format "%4s %10s %10s %10s %10s" band f_low f_mid f_high swing]
    for {set code 0} {$code < $bands} {incr code} {
        set path [file join $folder [format band_%02d.dat $code]]
        set summary [band_summary [tuning_curve $path] $path]
        lappend summaries $summary
        lassign $summary low middle high
        set peak [swing $path]
        lappend swings $peak
        puts [format "%4d %10.4f %10.4f %10.4f %10.3f" $code [expr {$low * 1e-9}] [expr {$middle * 1e-9}] \
                  [expr {$high * 1e-9}] $peak]
    }

    set lows [lmap summary $summaries {lindex $summary 0}]
    set highs [lmap summary $summaries {lindex $summary 2}]
    puts [format "f_min_ghz = %.4f" [expr {[tcl::mathfunc::min {*}$lows] * 1e-9}]]
    puts [format "f_max_ghz = %.4f" [expr {[tcl::mathfunc::max {*}$highs] * 1e-9}]]
    lassign [overlap_min $summaries] smallest code
    puts [format "smallest overlap between codes %d and %d" $code [expr {$code + 1}]]
    puts [format "overlap_min_pct = %.2f" $smallest]
    puts [format "swing_min_v = %.3f" [tcl::mathfunc::min {*}$swings]]

    puts [format "mode_shift_mhz = %.4f" [expr {[mode_shift [file join $folder mode.dat]] * 1e-6}]]
    puts [format "pushing_mhz_per_v = %.2f" [expr {[pushing [file join $folder push.dat]] * 1e-6}]]

    held_report $folder

    if {[catch {exec getconf CLK_TCK} ticks_per_second]} {
        fail "getconf CLK_TCK failed: $ticks_per_second"
    }
    set held_start [cpu_seconds [file join $folder held_cpu_start.txt] $ticks_per_second]
    set held_stop [cpu_seconds [file join $folder held_cpu_stop.txt] $ticks_per_second]
    puts [format "held_cpu_s = %.1f" [expr {$held_stop - $held_start}]]
    puts [format "cpu_s = %.1f" [cpu_seconds [file join $folder osc_cpu.txt] $ticks_per_second]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: band_overlap.tcl ?folder? (default \$SIGNOFF_DIR)"
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr "band_overlap: no folder given and SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {band_overlap::report $folder} message]} {
        puts stderr "band_overlap: $message"
        exit 1
    }
}
