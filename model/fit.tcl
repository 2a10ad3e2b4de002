# Block characterisation at one corner and the fit of the behavioural model's parameters

namespace eval fit {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # Parallel ngspice processes of the fit and of the model bench's cases
    variable jobs 2
    # Priority of the runs (nice). The model bench and the fit beside the loop bench's probes raise it to
    # 10, so that the whole transistor deck, the longest run of a CI run, keeps its core when the machine
    # is oversubscribed.
    variable niceness 0
    # processor seconds (user and system) of every ngspice process run here
    variable cpu_seconds 0.0

    # Oscillator runs. The bank's end bands are held at four control voltages, which fixes the tuning
    # fit over the bank. The band that holds 6.4 GHz then starts below the window and steps up through
    # it in equal steps, edges included, and takes the mode step at its top. After a step the frequency
    # creeps on by 10 to 20 % of the step over a few nanoseconds (the varactors' bias behind their
    # coupling capacitors), so each level is measured after the fastest part of that, and equal steps
    # leave every held point about the same lag, which the slopes between them do not see.
    variable bands {0 15}
    variable band_levels {0.35 0.5 0.7 0.85}
    variable held_levels {0.25 0.35 0.45 0.55 0.65 0.75 0.85}
    variable window_low 0.35
    variable window_high 0.85
    variable osc_first 2.5e-9
    variable osc_first_from 1.6e-9
    # The held band's first level is long, and measured over its second half: its varactor gates are
    # biased through about 27 kohm behind 0.1 to 0.3 pF of coupling and recover from the start-up kick
    # with a time constant near 10 ns, so the steps start from a settled bias.
    variable held_first 30e-9
    variable level_time 1.3e-9
    variable held_time 1.5e-9
    variable level_settle 0.3e-9
    variable held_settle 0.6e-9
    variable mode_time 1.5e-9
    variable mode_settle 0.6e-9
    variable end_step 3e-12
    variable osc_step 2e-12
    # The held band's points weigh this much more than the end bands' in the tuning fit, so that the
    # model follows the measured band where the loop runs.
    variable held_weight 10.0

    # Detector runs on a tank driven at 6.4 GHz with the oscillator's own swing and common mode at the
    # corner, with the figures of a 6 ps step limit (below): against 3 ps, A, g_m, the held zero and the
    # trim comparator's inputs move by under 0.4 %, 0.02 ps and 0.01 mV. The reference
    # receiver starts in the state it settles to (from a run of the pulser alone), so the sampling edge
    # does not drift and one settling period serves the walk. The walk steps the sampling phase through
    # one cycle in 8 periods at code 12 (A, g_m, the held sine's rising zero). At the walk's zero a
    # sample that stays at one phase holds about 0.035 V (tt), since it differs from one that steps 45
    # degrees a period, so a short run there places the lock point, where it holds zero. The trim
    # comparator is read there by the controller's 5-step successive approximation, after four settling
    # periods. As in the sequencer, each code is held for 32 periods and trim_cmp is read at the end of
    # the hold: in the first period after a change of code the comparator can read the other way. The
    # window comparator is read in a last run, after
    # one settling period, about where a sample at a fixed phase holds 0.04, 0.11, 0.18 and 0.25 V either
    # side of zero, placed from A and the search's held voltage. The samples land up to 0.05 V farther
    # out than placed, the run's phase stepping from one to the next, and the threshold comes from what
    # they hold. At tt the comparator flips near -0.11 and +0.18 V. The walk's own window readings are no
    # use for it: after each 45 degree step the comparator read outside at 0.14 V (tt).
    variable detector_fosc 6.4e9
    # At a 9 ps step limit the trapezoidal rule warps the tank's answer to the 6.4 GHz drive (it answers
    # as the circuit would at tan(pi f h) / (pi h)), which cut A by 0.8 % against 6 ps (tt). The tank's L
    # and C are scaled so that it answers as at the 6 ps step the figures were set at: against 6 ps, A,
    # g_m and the held zero move by 0.1 %, 0.1 % and 0.11 ps (tt), and the runs take a third fewer steps.
    # At 12 ps the held zero moved by 0.23 ps.
    variable detector_step 9e-12
    variable detector_warp 6e-12
    # A run ends this long after its last reference edge: its last record reads the trim and window
    # comparators 4.5 ns after that period's pulse starts, about 4.95 ns after the edge.
    variable detector_tail 5.3e-9
    # settling periods of a walk whose receiver starts unsettled, as the loop bench's own
    variable detector_settle 5
    variable walk_settle 1
    variable trim_settle 4
    variable detector_points 8
    variable detector_code 12
    variable trim_steps 5
    # reference periods a code is held in the search: the sequencer's 16 clk100 cycles
    variable trim_hold 32
    variable fixed_periods 4
    # Differential peak (V) and common mode (V) of the test tank that drives the isolation buffer.
    # characterise sets them to the oscillator's own at the band in use and its lock voltage; 2.43 mA
    # a side gives 1.0 V with the buffer on the tank, and the drive scales with the swing.
    variable tank_swing 1.0
    variable tank_cm 0.6
    variable window_held {0.04 0.11 0.18 0.25}
    variable receiver_periods 12

    # Dead-zone walks: dz_lock, first error, step a period, periods, and the side. D_acq is walked up and
    # D_lock down, so each pump direction is seen once. The ranges cover 30 to 225 ps and 180 to 660 ps,
    # which leaves five periods beyond D_lock at slow and cold too, where only three were left at 600 ps.
    variable zone_walks {acq {0 30e-12 15e-12 14 1} lock {1 180e-12 30e-12 17 -1}}
    variable zone_min_charge 2e-15
    # Against a 20 ps step limit, 50 ps moves D_acq by 0.4 ps, D_lock by 8 ps and the pump current by 3 %
    # at tt, and takes 40 % fewer iterations.
    variable zone_step 50e-12
    # First reference edge of a dead-zone walk; at 4 ns in place of 10 ns the zones and the pump current
    # are the same to 1e-9 (tt).
    variable zone_start 4e-9

    variable reference_period 5e-9
}

proc fit::fail {code message} {
    return -code error -errorcode [list FIT $code] "fit: $message"
}

source [file join $fit::root scripts crossings.tcl]

# Linear least squares

# Solves the normal equations of rows (lists of regressors) against values. Gaussian elimination with
# partial pivoting; a singular system means the data cannot fix every coefficient. Each regressor is
# scaled to a largest magnitude of 1 first, so that the test for a singular system does not depend on
# its unit (seconds against 1 in a line through errors of 100 ps).
proc fit::least_squares {rows values} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        fail SHORT "[llength $rows] points for $count coefficients"
    }
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $j]))}]
        }
        if {$largest == 0.0} {
            fail SINGULAR "the points do not fix coefficient $j"
        }
        lappend scales $largest
    }
    set rows [lmap row $rows {lmap value $row scale $scales {expr {double($value) / $scale}}}]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j <= $count} {incr j} {
            set matrix($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        for {set i 0} {$i < $count} {incr i} {
            set xi [lindex $row $i]
            for {set j 0} {$j < $count} {incr j} {
                set matrix($i,$j) [expr {$matrix($i,$j) + $xi * [lindex $row $j]}]
            }
            set matrix($i,$count) [expr {$matrix($i,$count) + $xi * $value}]
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set pivot $i
        for {set k [expr {$i + 1}]} {$k < $count} {incr k} {
            if {abs($matrix($k,$i)) > abs($matrix($pivot,$i))} {
                set pivot $k
            }
        }
        set scale 0.0
        for {set k 0} {$k < $count} {incr k} {
            set scale [expr {max($scale, abs($matrix($k,$i)))}]
        }
        if {$scale == 0.0 || abs($matrix($pivot,$i)) < 1e-12 * $scale} {
            fail SINGULAR "the points do not fix coefficient $i"
        }
        for {set j 0} {$j <= $count} {incr j} {
            set swap $matrix($i,$j)
            set matrix($i,$j) $matrix($pivot,$j)
            set matrix($pivot,$j) $swap
        }
        for {set k 0} {$k < $count} {incr k} {
            if {$k == $i} continue
            set factor [expr {$matrix($k,$i) / $matrix($i,$i)}]
            for {set j $i} {$j <= $count} {incr j} {
                set matrix($k,$j) [expr {$matrix($k,$j) - $factor * $matrix($i,$j)}]
            }
        }
    }
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$matrix($i,$count) / $matrix($i,$i) / [lindex $scales $i]}]
    }
    return $result
}

# Oscillator

# Frequency of a band from the tuning fit. The bank and the varactor add capacitance, so we fit
#   (f_top / f)^2 = 1 + step * code + (c1 + d1 * code) * dv + (c2 + d2 * code) * dv^2 + (c3 + d3 * code) * dv^3
# with dv = vctrl - 0.6 V over every measured band at once, and the same constants give the bands we
# did not run. The d terms carry the varactor's share of the tank, which falls as the bank grows.
proc fit::tuning_load {tuning code vctrl} {
    set dv [expr {$vctrl - 0.6}]
    set load [expr {1.0 + [dict get $tuning step] * $code}]
    set slope 0.0
    foreach power {1 2 3} {
        set coefficient [expr {[dict get $tuning c$power] + [dict get $tuning d$power] * $code}]
        set load [expr {$load + $coefficient * pow($dv, $power)}]
        set slope [expr {$slope + $power * $coefficient * pow($dv, $power - 1)}]
    }
    return [list $load $slope]
}

proc fit::band_frequency {tuning code vctrl} {
    lassign [tuning_load $tuning $code $vctrl] load
    if {$load <= 0} {
        fail RANGE "the tuning fit has no frequency at band $code and [format %.3f $vctrl] V"
    }
    return [expr {[dict get $tuning f_top] / sqrt($load)}]
}

# Gain in Hz/V, from the derivative of the fit
proc fit::band_gain {tuning code vctrl} {
    lassign [tuning_load $tuning $code $vctrl] load slope
    if {$load <= 0} {
        fail RANGE "the tuning fit has no frequency at band $code and [format %.3f $vctrl] V"
    }
    return [expr {-0.5 * [dict get $tuning f_top] * $slope / pow($load, 1.5)}]
}

# points: dict of band code -> list of {vctrl frequency}; weights: dict of band code -> weight of its
# points (1 where absent)
proc fit::tuning {points {weights {}}} {
    set rows {}
    set values {}
    set codes [dict keys $points]
    if {[llength $codes] < 2} {
        fail SHORT "the tuning fit needs at least two bands, got [llength $codes]"
    }
    dict for {code list} $points {
        if {[llength $list] < 4} {
            fail SHORT "band $code has [llength $list] points, too few to fit"
        }
        set weight [expr {[dict exists $weights $code] ? [dict get $weights $code] : 1.0}]
        foreach point $list {
            lassign $point vctrl frequency
            if {![string is double -strict $vctrl] || ![string is double -strict $frequency] || $frequency <= 0} {
                fail GARBLED "band $code: bad point \"$point\""
            }
            set dv [expr {$vctrl - 0.6}]
            set row [list 1.0 $code]
            foreach power {1 2 3} {
                lappend row [expr {pow($dv, $power)}] [expr {$code * pow($dv, $power)}]
            }
            lappend rows [lmap value $row {expr {$weight * $value}}]
            lappend values [expr {$weight * 1e18 / ($frequency * $frequency)}]
        }
    }
    lassign [least_squares $rows $values] a b c1 d1 c2 d2 c3 d3
    if {$a <= 0} {
        fail RANGE "the tuning fit gives no band 0 frequency"
    }
    set tuning [dict create f_top [expr {1e9 / sqrt($a)}] step [expr {$b / $a}]]
    foreach name {c1 d1 c2 d2 c3 d3} {
        dict set tuning $name [expr {[set $name] / $a}]
    }

    set sum 0.0
    set count 0
    set worst 0.0
    dict for {code list} $points {
        foreach point $list {
            lassign $point vctrl frequency
            set error [expr {[band_frequency $tuning $code $vctrl] - $frequency}]
            set sum [expr {$sum + $error * $error}]
            set worst [expr {max($worst, abs($error))}]
            incr count
        }
    }
    dict set tuning rms_hz [expr {sqrt($sum / $count)}]
    dict set tuning worst_hz $worst
    return $tuning
}

# Gain in every slice between neighbouring held points {vctrl frequency} of one band, from the lowest
# control voltage up. Returns a list of {from to gain} in V, V and Hz/V.
proc fit::slice_gains {points} {
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] \
                || ![string is double -strict [lindex $point 1]]} {
            fail GARBLED "bad held point \"$point\""
        }
    }
    set points [lsort -real -index 0 $points]
    foreach point [lrange $points 1 end] previous [lrange $points 0 end-1] {
        if {abs([lindex $point 0] - [lindex $previous 0]) < 1e-6} {
            fail GARBLED "two held points at [format %.3f [lindex $point 0]] V"
        }
    }
    if {[llength $points] < 3} {
        fail SHORT "[llength $points] held points, too few for the gain in more than one slice"
    }
    set slices {}
    foreach second [lrange $points 1 end] first [lrange $points 0 end-1] {
        lassign $first low low_frequency
        lassign $second high high_frequency
        lappend slices [list $low $high [expr {($high_frequency - $low_frequency) / ($high - $low)}]]
    }
    return $slices
}

# Control voltage inside the window at which a band gives the target, or {} where it cannot
proc fit::band_voltage {tuning code target low high} {
    if {$target < [band_frequency $tuning $code $low] || $target > [band_frequency $tuning $code $high]} {
        return {}
    }
    set a $low
    set b $high
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {0.5 * ($a + $b)}]
        if {[band_frequency $tuning $code $middle] < $target} {
            set a $middle
        } else {
            set b $middle
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

# Band whose target control voltage lies inside the window and nearest its middle
proc fit::target_band {tuning target low high} {
    set best {}
    for {set code 0} {$code < 16} {incr code} {
        set vctrl [band_voltage $tuning $code $target $low $high]
        if {$vctrl eq ""} continue
        if {![llength $best] || abs($vctrl - 0.5 * ($low + $high)) < abs([lindex $best 1] - 0.5 * ($low + $high))} {
            set best [list $code $vctrl]
        }
    }
    if {![llength $best]} {
        fail RANGE "no band holds [format %.4f [expr {$target / 1e9}]] GHz inside the control window"
    }
    return $best
}

# Mean frequency between two times from the rising crossings of a wave
proc fit::mean_frequency {times wave from to} {
    set crossings {}
    foreach time [crossings::edges $times $wave 0.0] {
        if {$time >= $from && $time <= $to} {
            lappend crossings $time
        }
    }
    if {[llength $crossings] < 5} {
        fail SHORT "only [llength $crossings] crossings between [format %.3g $from] and [format %.3g $to] s"
    }
    return [expr {([llength $crossings] - 1) / ([lindex $crossings end] - [lindex $crossings 0])}]
}

# Divider delay: each output edge against the latest rising crossing of the input before it. For div2
# this is its delay, shorter than a tank cycle. For div_out it is the delay modulo a tank cycle: the
# divider's count decides which crossing an edge follows, so only that phase bears on the loop.
proc fit::stage_delay {input_crossings output_edges} {
    set delays {}
    foreach edge $output_edges {
        set index [lsearch -sorted -real -bisect $input_crossings $edge]
        if {$index < 0} continue
        lappend delays [expr {$edge - [lindex $input_crossings $index]}]
    }
    if {![llength $delays]} {
        fail SHORT "no output edge follows an input crossing"
    }
    set sum 0.0
    foreach delay $delays {
        set sum [expr {$sum + $delay}]
    }
    return [expr {$sum / [llength $delays]}]
}

# Detector

# Sine through points: values = amplitude * sin(phase - shift) + offset
proc fit::sine {phases values} {
    set rows {}
    foreach phase $phases {
        lappend rows [list [expr {sin($phase)}] [expr {cos($phase)}] 1.0]
    }
    lassign [least_squares $rows $values] a b offset
    return [dict create amplitude [expr {hypot($a, $b)}] shift [expr {atan2(-$b, $a)}] offset $offset]
}

# One record a reference period: phase (rad), held (V), charge (C into vctrl), width and lead of the
# pulse after the sample (s), code, delay of the sample after the reference edge (s), trim (0/1),
# trim_difference (V, replica minus reference just before the trim comparator decides) and inside
# (0/1, window comparator). From the walk at one code, returns
#   a_v              held swing A, differential peak
#   gm_s             g_m from charge = -g_m * held * width
#   charge_per_rad   charge per radian at the held sine's rising zero crossing, where the loop locks
#   width_s lead_s   pulse width, and pulse start after the sample
#   held_shift_rad   sampling phase of that zero crossing
#   held_zero_s      that zero crossing as the sample's time after the isolation buffer's rising crossing
#                    (0 to one oscillator period), from after_buffer (s) in each record
proc fit::detector {records} {
    variable detector_fosc
    if {[llength $records] < 8} {
        fail SHORT "the detector walk has [llength $records] periods, too few to fit"
    }
    set names {phase held charge width lead after_buffer}
    foreach name $names {
        set $name {}
    }
    foreach record $records {
        foreach name $names {
            if {![dict exists $record $name] || ![string is double -strict [dict get $record $name]]} {
                fail GARBLED "detector record without a number for $name: $record"
            }
            lappend $name [dict get $record $name]
        }
    }

    # held sine and g_m
    set sine [sine $phase $held]
    set amplitude [dict get $sine amplitude]
    if {$amplitude < 1e-3} {
        fail FLAT "the held voltage does not follow the sampling phase (A = [format %.3g $amplitude] V)"
    }
    set rows {}
    foreach h $held w $width {
        lappend rows [list [expr {$h * $w}] 1.0]
    }
    lassign [least_squares $rows $charge] slope charge_offset
    set gm [expr {-$slope}]
    set walk_width [mean $width]

    # Slope at the rising zero crossing of the held sine, where the loop locks: held = A (phase - shift)
    set charge_per_rad [expr {-$gm * $amplitude * $walk_width}]

    # the same zero on the isolation buffer's output, which the loop bench places its runs from
    set pi [expr {acos(-1)}]
    set buffer_sine [sine [lmap t $after_buffer {expr {2 * $pi * $detector_fosc * $t}}] $held]
    set turns [expr {[dict get $buffer_sine shift] / (2 * $pi)}]
    set held_zero [expr {($turns - floor($turns)) / $detector_fosc}]
    set result [dict create a_v $amplitude gm_s $gm charge_per_rad $charge_per_rad width_s $walk_width \
        lead_s [mean $lead] charge_offset_c $charge_offset held_shift_rad [dict get $sine shift] \
        held_zero_s $held_zero]

    # Lock point against the held zero (s, later sample positive): where the charge per cycle falls
    # through zero, as the detector bench's static error reads it. Left out where the charge never
    # crosses zero.
    set charge_sine [sine [lmap t $after_buffer {expr {2 * $pi * $detector_fosc * $t}}] $charge]
    set peak [dict get $charge_sine amplitude]
    set offset [dict get $charge_sine offset]
    if {$peak > abs($offset)} {
        set lock [expr {[dict get $charge_sine shift] + $pi + asin($offset / $peak) - [dict get $buffer_sine shift]}]
        set lock [expr {$lock - 2 * $pi * floor(($lock + $pi) / (2 * $pi))}]
        dict set result lock_offset_s [expr {$lock / (2 * $pi * $detector_fosc)}]
    }
    return $result
}

proc fit::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Pulse width against code over records of several codes: width0_s at code 0 and width_step_s a code
proc fit::widths {records} {
    set rows {}
    set width {}
    foreach record $records {
        foreach name {code width} {
            if {![dict exists $record $name] || ![string is double -strict [dict get $record $name]]} {
                fail GARBLED "detector record without a number for $name: $record"
            }
        }
        lappend rows [list 1.0 [dict get $record code]]
        lappend width [dict get $record width]
    }
    if {[llength [lsort -unique [lmap row $rows {lindex $row 1}]]] < 2} {
        fail SHORT "the pulse width needs records at two codes at least"
    }
    lassign [least_squares $rows $width] width0 width_step
    if {$width_step <= 0} {
        fail SIGN "the pulse does not widen with the code ([format %.3g $width_step] s a step)"
    }
    return [dict create width0_s $width0 width_step_s $width_step]
}

# Window comparator threshold (V), the mean of the two sides, each between the largest held voltage
# seen inside and the smallest seen outside
proc fit::window {records} {
    set held {}
    set inside {}
    foreach record $records {
        foreach name {held inside} {
            if {![dict exists $record $name] || ![string is double -strict [dict get $record $name]]} {
                fail GARBLED "detector record without a number for $name: $record"
            }
            lappend $name [dict get $record $name]
        }
    }
    set window {}
    foreach side {1 -1} {
        set inside_max {}
        set outside_min {}
        foreach h $held flag $inside {
            set value [expr {$side * $h}]
            if {$value <= 0} continue
            if {$flag} {
                if {$inside_max eq "" || $value > $inside_max} {set inside_max $value}
            } else {
                if {$outside_min eq "" || $value < $outside_min} {set outside_min $value}
            }
        }
        if {$inside_max eq "" || $outside_min eq ""} {
            fail WINDOW "the window comparator does not change state on the [expr {$side > 0 ? "positive" : "negative"}] side"
        }
        if {$inside_max > $outside_min} {
            fail WINDOW "the window comparator is not monotonic in the held voltage on the\
                [expr {$side > 0 ? "positive" : "negative"}] side"
        }
        lappend window [expr {0.5 * ($inside_max + $outside_min)}]
    }

    return [expr {0.5 * ([lindex $window 0] + [lindex $window 1])}]
}

# Phase offsets (rad) from the held zero at which a sample held at one phase reads each of the held
# voltages on either side of zero, from the amplitude and the held voltage read at the zero itself.
# Negative side first, outward from the zero, then the positive side outward. A small voltage on the
# side of that reading lies on the other side of the zero in phase (at fast, +0.04 V at -1.4 degrees).
proc fit::window_offsets {amplitude offset targets} {
    set offsets {}
    foreach side {-1 1} {
        set side_offsets {}
        foreach target $targets {
            set ratio [expr {($target - $side * $offset) / $amplitude}]
            if {abs($ratio) >= 1} {
                fail WINDOW "a held voltage of [format %.2f [expr {$side * $target}]] V lies beyond the held sine\
                    (A [format %.3f $amplitude] V, [format %+.3f $offset] V at the zero)"
            }
            lappend side_offsets [expr {$side * asin($ratio)}]
        }
        if {$side < 0} {
            set side_offsets [lreverse $side_offsets]
        }
        set offsets [concat $offsets $side_offsets]
    }
    return $offsets
}

# Trim comparator over a code walk at one phase: low below its flip, high from it on. Returns
# {below flip}, the highest code read low and the lowest read high, either empty where no code reads so.
proc fit::trim_bracket {records} {
    set order {}
    foreach record $records {
        foreach name {code trim} {
            if {![dict exists $record $name] || ![string is double -strict [dict get $record $name]]} {
                fail GARBLED "detector record without a number for $name: $record"
            }
        }
        lappend order [list [expr {int(round([dict get $record code]))}] [expr {[dict get $record trim] ? 1 : 0}]]
    }
    set flip {}
    set below {}
    foreach pair [lsort -integer -index 0 $order] {
        lassign $pair c t
        if {$t && $flip eq ""} {
            set flip $c
        } elseif {!$t && $flip ne ""} {
            fail TRIM "the trim comparator falls again at code $c after rising at code $flip"
        } elseif {!$t} {
            set below $c
        }
    }
    return [list $below $flip]
}

# Pulse-width code where the controller's code search ends, from its five deciding records in order:
# from code 16, trim_cmp high clears the bit under test, then the next bit down is set. The sequencer
# stops in CALFAIL at code 0 or 31. Returns {code crossing}, the crossing being the code at which the
# line through the replica-minus-reference differences passes zero; the comparator's own offset puts
# its flip away from that crossing, and the code search follows the comparator.
proc fit::trim {records} {
    if {[llength $records] != 5} {
        fail SHORT "the code search has [llength $records] decisions, not 5"
    }
    trim_bracket $records
    set code 16
    set bit 4
    set rows {}
    set difference {}
    foreach record $records {
        if {[dict get $record code] != $code} {
            fail SEARCH "decision [expr {4 - $bit}] reads code [dict get $record code] where the search sets $code"
        }
        if {![dict exists $record trim_difference] || ![string is double -strict [dict get $record trim_difference]]} {
            fail GARBLED "detector record without a number for trim_difference: $record"
        }
        lappend rows [list 1.0 $code]
        lappend difference [dict get $record trim_difference]
        if {[dict get $record trim]} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
        incr bit -1
    }
    if {$code == 0 || $code == 31} {
        fail CALFAIL "the code search ends at code $code, where the sequencer stops in CALFAIL"
    }
    lassign [least_squares $rows $difference] difference0 difference_step
    if {$difference_step <= 0} {
        fail SIGN "the replica charge does not grow with the code against the reference"
    }
    return [list $code [expr {-$difference0 / $difference_step}]]
}

# Dead zone and pump current from walks of the phase error (divider edge after reference edge, s)
# against the charge a period into vctrl. The zone is where the charge first passes min_charge,
# interpolated between the walk's points. The pump adds a fixed charge when it turns on, so the current
# comes from the slope of the points beyond the first two that pass.
proc fit::dead_zone {errors charges {min_charge 2e-15}} {
    if {[llength $errors] != [llength $charges] || [llength $errors] < 6} {
        fail SHORT "the dead-zone walk has [llength $errors] errors and [llength $charges] charges"
    }
    foreach error $errors charge $charges {
        if {![string is double -strict $error] || ![string is double -strict $charge]} {
            fail GARBLED "bad dead-zone point \"$error $charge\""
        }
    }
    set points [lsort -real -index 0 [lmap error $errors charge $charges {list $error $charge}]]
    set result {}
    set sides {}
    foreach side {1 -1} name {up down} {
        set walk {}
        foreach point $points {
            lassign $point error charge
            if {$side * $error >= 0} {
                lappend walk [list [expr {$side * $error}] [expr {$side * $charge}]]
            }
        }
        if {![llength $walk]} continue
        set walk [lsort -real -index 0 $walk]
        if {[lindex $walk 0 1] > $min_charge} {
            fail SHORT "the $name walk starts beyond the dead zone"
        }
        set onset {}
        set beyond {}
        set last {}
        foreach point $walk {
            lassign $point error charge
            if {-$charge > $min_charge} {
                fail SIGN "$name pump charge of the wrong sign at [format %.0f [expr {$side * $error * 1e12}]] ps"
            }
            if {$onset eq "" && $charge > $min_charge} {
                lassign $last error0 charge0
                set onset [expr {$error0 + ($error - $error0) * ($min_charge - $charge0) / ($charge - $charge0)}]
            } elseif {$onset ne "" && $charge <= $min_charge} {
                fail SIGN "$name pump charge vanishes again at [format %.0f [expr {$side * $error * 1e12}]] ps"
            }
            if {$onset ne ""} {
                lappend beyond $point
            }
            set last $point
        }
        if {[llength $beyond] < 5} {
            fail SHORT "only [llength $beyond] points beyond the $name dead zone"
        }
        set rows {}
        set values {}
        foreach point [lrange $beyond 2 end] {
            lappend rows [list 1.0 [lindex $point 0]]
            lappend values [lindex $point 1]
        }
        lassign [least_squares $rows $values] intercept slope
        if {$slope <= 0} {
            fail SIGN "the $name pump charge does not grow with the error"
        }
        dict set result i_$name $slope
        dict set result zone_$name $onset
        lappend sides $name
    }
    if {![llength $sides]} {
        fail SHORT "no walk on either side of zero"
    }
    set zone 0.0
    set current 0.0
    foreach name $sides {
        set zone [expr {$zone + [dict get $result zone_$name] / [llength $sides]}]
        set current [expr {$current + [dict get $result i_$name] / [llength $sides]}]
    }
    dict set result zone $zone
    dict set result i_cp $current
    return $result
}

# Loop filter from two admittances. Near DC it is all capacitance; at high_hz, where C1 is nearly a
# short, Y = j w C2 + 1 / (R + 1 / (j w C1)), solved for R and C2 with C1 taken from the total.
proc fit::filter {low_hz low_y high_hz high_y} {
    lassign $low_y low_re low_im
    lassign $high_y high_re high_im
    foreach value [list $low_re $low_im $high_re $high_im] {
        if {![string is double -strict $value]} {
            fail GARBLED "filter admittance is not a number: $value"
        }
    }
    if {$low_im <= 0 || $high_im <= 0 || $high_re <= 0} {
        fail SIGN "the filter's admittance is not capacitive ($low_y at $low_hz Hz, $high_y at $high_hz Hz)"
    }
    set pi [expr {acos(-1)}]
    set total [expr {$low_im / (2 * $pi * $low_hz)}]
    set w [expr {2 * $pi * $high_hz}]
    set c2 [expr {$high_im / $w}]
    set r [expr {1.0 / $high_re}]
    for {set i 0} {$i < 20} {incr i} {
        set c1 [expr {$total - $c2}]
        if {$c1 <= 0} {
            fail RANGE "C2 is not below the total capacitance"
        }
        # branch admittance 1 / (R - j / (w C1))
        set x [expr {-1.0 / ($w * $c1)}]
        set re_branch [expr {$r / ($r * $r + $x * $x)}]
        set im_branch [expr {-$x / ($r * $r + $x * $x)}]
        set c2 [expr {($high_im - $im_branch) / $w}]
        set r [expr {$r * $re_branch / $high_re}]
    }
    return [dict create r_ohm $r c1_f [expr {$total - $c2}] c2_f $c2]
}

# Running the decks

proc fit::read_file {path} {
    if {![file readable $path]} {
        fail MISSING "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The log decides: ngspice returns non-zero on some warnings and zero on some failures. Returns
# ngspice's analysis time, which it counts as elapsed time, not processor time.
proc fit::check_log {path} {
    set log [read_file $path]
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted.*$|^.*failed.*$} $log problem]} {
        fail NGSPICE "ngspice: [string trim $problem] (see $path)"
    }
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> seconds]} {
        fail NGSPICE "ngspice printed no analysis time, so the run did not finish (see $path)"
    }
    return $seconds
}

# Processor seconds (user and system) of one process, from the file /usr/bin/time -f "%U %S" wrote;
# a failed process puts a status line before them
proc fit::process_seconds {path} {
    variable number
    set lines [split [string trim [read_file $path]] \n]
    if {![regexp "^($number) ($number)\$" [lindex $lines end] -> user system]} {
        fail GARBLED "no processor times in $path"
    }
    return [expr {$user + $system}]
}

# Runs decks (paths) as parallel ngspice processes, at most jobs at a time, in their own folders, each
# under /usr/bin/time for its processor time
proc fit::run_decks {decks} {
    variable jobs
    variable niceness
    variable cpu_seconds
    variable running
    if {![file executable /usr/bin/time]} {
        fail SETUP "/usr/bin/time is missing (Debian package time): the runs' processor time cannot be read"
    }
    foreach deck $decks {
        write_spiceinit [file dirname $deck]
        file delete -force [file rootname $deck].time
    }
    set queue $decks
    set running 0
    set pipes {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set log [open [file rootname $deck].log w]
            set pipe [open |[list sh -c {cd "$1" && exec nice -n "$3" /usr/bin/time -f "%U %S" -o "$4" ngspice -b "$2" 2>&1} \
                sh [file dirname $deck] $deck $niceness [file rootname $deck].time] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list fit::deck_output $pipe $log]
            incr running
        }
        vwait fit::running
    }
    foreach deck $decks {
        if {[file exists [file rootname $deck].time]} {
            set cpu_seconds [expr {$cpu_seconds + [process_seconds [file rootname $deck].time]}]
        }
    }
    foreach deck $decks {
        check_log [file rootname $deck].log
        if {![file exists [file rootname $deck].time]} {
            fail MISSING "no processor time for $deck"
        }
    }
}

# ngspice reads .spiceinit from the folder it runs in: the kit's OSDI models and search path, and the
# behavioural oscillator where it is built
proc fit::write_spiceinit {dir} {
    variable root
    set lines [list "set num_threads=1"]
    foreach line [split [read_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]] \n] {
        if {[regexp {^\s*(osdi|setcs)\s} $line]} {
            lappend lines [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} ihp-sg13g2] $line]
        }
    }
    set osdi [file join $root build model vco.osdi]
    if {[file exists $osdi]} {
        lappend lines "osdi '$osdi'"
    }
    set handle [open [file join $dir .spiceinit] w]
    puts $handle [join $lines \n]
    close $handle
}

proc fit::deck_output {pipe log} {
    variable running
    puts -nonewline $log [read $pipe]
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        close $log
        incr running -1
    }
}

proc fit::write_deck {path title lines} {
    variable root
    set header [list "* $title" ".include \"$::env(SIGNOFF_HEADER)\"" ".include \"$::env(SIGNOFF_NETLIST)\"" \
        ".include \"$root/netlist/coil.spice\""]
    set handle [open $path w]
    puts $handle [join [concat $header $lines [list ".end"]] \n]
    close $handle
    return $path
}

proc fit::level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

# Held levels of an oscillator run, each {name vctrl from to}: the control voltage, and the span over
# which its frequency is measured, settle after the level starts. The first level holds from the kick,
# for osc_first or, where first is given, for that long and measured over its second half;
# with mode, the last level's voltage holds on with the output buffer's half input low (level before),
# high (half) and low again (after), each as long. The last entry is {end stop}.
proc fit::osc_schedule {levels time settle mode {first {}}} {
    variable osc_first
    variable osc_first_from
    variable mode_time
    variable mode_settle
    if {$first eq ""} {
        set schedule [list [list 0 [lindex $levels 0] $osc_first_from $osc_first]]
        set start $osc_first
    } else {
        set schedule [list [list 0 [lindex $levels 0] [expr {$first / 2}] $first]]
        set start $first
    }
    set index 0
    foreach vctrl [lrange $levels 1 end] {
        set end [expr {$start + $time}]
        lappend schedule [list [incr index] $vctrl [expr {$start + $settle}] $end]
        set start $end
    }
    if {$mode} {
        foreach name {before half after} {
            set end [expr {$start + $mode_time}]
            lappend schedule [list $name [lindex $levels end] [expr {$start + $mode_settle}] $end]
            set start $end
        }
    }
    lappend schedule [list end $start]
    return $schedule
}

# Oscillator with coil, wire loads and its readers: isobuf into the sampler's load, div2 into div16,
# outbuf into its output wire, with vctrl held at each level of the schedule in turn. The operating
# point is the circuit's own, and a 100 mV differential kick starts the tank.
proc fit::osc_deck {dir code schedule step} {
    set lines [list "vsup vdd 0 {vdd}" "ven en 0 {vdd}"]
    foreach bit {3 2 1 0} {
        lappend lines "vb$bit band$bit 0 [level [expr {($code >> $bit) & 1}]]"
    }
    set control [list 0 [lindex $schedule 0 1]]
    set half [list 0 0]
    foreach entry [lrange $schedule 1 end-1] previous [lrange $schedule 0 end-2] {
        lassign $entry name vctrl
        set start [lindex $previous 3]
        lappend control $start [lindex $previous 1] [expr {$start + 50e-12}] $vctrl
        if {$name eq "half"} {
            lappend half $start 0 [expr {$start + 100e-12}] {{vdd}}
        } elseif {$name eq "after"} {
            lappend half $start {{vdd}} [expr {$start + 100e-12}] 0
        }
    }
    set stop [lindex $schedule end 1]
    lappend lines \
        "vctl vctrl 0 pwl([join $control])" \
        "cw_vctrl vctrl 0 45f" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco" \
        "xcoil tankp tankn ct 0 coil" \
        "cw_tankp tankp 0 27f" "cw_tankn tankn 0 27f" \
        "ikick tankn tankp pulse(0 2m 10p 10p 10p 30p 1)" \
        "xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias" \
        "rgm ib_gm 0 10k" "rpfd ib_pfd 0 10k" "cw_vmid vmid 0 30f" "cw_vb_var vb_var 0 30f" \
        "xiso tankp tankn samp samn ib_iso vdd 0 isobuf" \
        "cw_samp samp 0 4.5f" "cw_samn samn 0 4.5f" "cs_p samp 0 220f" "cs_n samn 0 220f" \
        "xdiv2 tankp tankn halfp halfn ib_div2 vdd 0 div2" \
        "cw_halfp halfp 0 15f" "cw_halfn halfn 0 15f" \
        "xdiv16 halfp halfn div_out vdd 0 div16" "cw_div div_out 0 15f" "cin_pfd div_out 0 5f" \
        "xout tankp tankn halfp halfn half outp outn ib_out vdd 0 outbuf" \
        "vhalf half_source 0 pwl([join $half])" "rhalf half_source half 1k" "cw_half half 0 30f" \
        "cw_outp outp 0 95f" "cw_outn outn 0 95f" \
        ".ic v(halfp)=1.1 v(halfn)=0.7 v(xdiv2.masterp)=1.1 v(xdiv2.mastern)=0.7" \
        "+ v(xdiv16.clk4)=0 v(xdiv16.clk8)=0 v(xdiv16.clk16)=0 v(xdiv16.clk32)=0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(tankp) v(tankn) v(vctrl) v(halfp) v(halfn) v(div_out) v(half)" \
        "tran $step $stop 0 $step" \
        "wrdata [file join $dir osc_$code.data] v(tankp)-v(tankn) v(vctrl) v(halfp)-v(halfn) v(div_out) v(half)\
            v(tankp)+v(tankn)" \
        "rusage all" ".endc"
    return [write_deck [file join $dir osc_$code.sp] "fit: oscillator band $code" $lines]
}

# Differential peak and common mode (V) of the tank over a span, from the sum of its two sides
proc fit::tank_swing {times difference sum from to} {
    set high {}
    set low {}
    set total 0.0
    set count 0
    foreach time $times value $difference both $sum {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
        set total [expr {$total + $both}]
        incr count
    }
    if {$count < 50 || $high <= 0 || $low >= 0} {
        fail SHORT "the tank does not swing about zero over [format %.4g $from] to [format %.4g $to] s"
    }
    return [list [expr {0.5 * ($high - $low)}] [expr {0.5 * $total / $count}]]
}

# The tank's swing at a control voltage, linear between the held levels {vctrl peak common_mode}
proc fit::swing_at {swing vctrl} {
    set points [lsort -real -index 0 $swing]
    if {[llength $points] < 2} {
        fail SHORT "the tank's swing is known at [llength $points] levels"
    }
    if {$vctrl < [lindex $points 0 0] - 1e-9 || $vctrl > [lindex $points end 0] + 1e-9} {
        fail RANGE "vctrl [format %.4f $vctrl] V is outside the held levels"
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {$vctrl <= [lindex $high 0] + 1e-9} {
            break
        }
    }
    set share [expr {($vctrl - [lindex $low 0]) / ([lindex $high 0] - [lindex $low 0])}]
    return [lmap a [lrange $low 1 2] b [lrange $high 1 2] {expr {$a + $share * ($b - $a)}}]
}

# Frequencies at the held levels. Returns a dict: points, {vctrl frequency} at each numbered level;
# swing, {vctrl peak common_mode} there, the tank's differential peak and common mode (V); and with
# the mode levels, mode_shift_hz (half rate less the mean of full rate before and after, so
# that the frequency's creep after the last step cancels), div2_delay_s and divider_phase_s.
proc fit::osc_measure {dir code schedule} {
    set data [crossings::read_wrdata [file join $dir osc_$code.data] {2 3 4 5 6 7}]
    set times [dict get $data time]
    set wave [dict get $data 2]
    set result [dict create points {} swing {}]
    set measured [dict create]
    foreach entry [lrange $schedule 0 end-1] {
        lassign $entry name vctrl from to
        set control [crossings::value_at $times [dict get $data 3] $to]
        if {abs($control - $vctrl) > 1e-3} {
            fail GARBLED "band $code: vctrl reads [format %.4f $control] V at level $name, not $vctrl V"
        }
        set frequency [mean_frequency $times $wave $from $to]
        dict set measured $name $frequency
        if {[string is integer -strict $name]} {
            dict lappend result points [list $vctrl $frequency]
            dict lappend result swing [list $vctrl {*}[tank_swing $times $wave [dict get $data 7] $from $to]]
        }
    }
    if {[dict exists $measured half]} {
        set vdd $::env(SIGNOFF_VDD)
        dict set result mode_shift_hz [expr {[dict get $measured half] - 0.5 * ([dict get $measured before] + [dict get $measured after])}]
        set tank [crossings::edges $times $wave 0.0]
        set divided [crossings::edges $times [dict get $data 4] 0.0]
        set output [crossings::edges $times [dict get $data 5] [expr {$vdd / 2}]]
        dict set result div2_delay_s [stage_delay $tank [lrange $divided 2 end]]
        dict set result divider_phase_s [stage_delay $tank [lrange $output 1 end]]
    }
    return $result
}

proc fit::first_after {times limit} {
    foreach time $times {
        if {$time > $limit} {
            return $time
        }
    }
    fail SHORT "no edge after [format %.4g $limit] s"
}

# The reference as the detector runs see it: pulses 2.5 ns high from each edge, through 50 ohm. Held
# at its mean until just before its first edge, unless the receiver starts settled.
proc fit::reference_lines {edges {held 1}} {
    set ref [list 0 0]
    foreach edge $edges {
        lappend ref $edge 0 [expr {$edge + 100e-12}] 1.6 [expr {$edge + 2.5e-9}] 1.6 [expr {$edge + 2.6e-9}] 0
    }
    set first [lindex $edges 0]
    set start 0
    if {$held} {
        set start "pwl(0 0.8 [expr {$first - 0.3e-9}] 0.8 [expr {$first - 0.2e-9}] 0)"
    }
    return [list "vref ref_pulse 0 pwl([join $ref])" "vref_start ref_source ref_pulse $start" \
        "rref ref_source ref_in 50" "cw_ref ref_in 0 15f"]
}

# The pulser alone on the detector runs' reference, for the state its receiver settles to. The
# receiver's input swings about 0.1 V over each period behind its 150 fF coupling, and settles with
# the coupling's 15 ns time constant.
proc fit::receiver_deck {dir} {
    variable receiver_periods
    variable reference_period
    variable detector_code
    set edges {}
    for {set k 0} {$k < $receiver_periods} {incr k} {
        lappend edges [expr {1e-9 + $k * $reference_period}]
    }
    set lines [concat [list "vsup vdd 0 {vdd}"] [reference_lines $edges]]
    foreach bit {4 3 2 1 0} {
        lappend lines "vwcode$bit wcode$bit 0 [level [expr {($detector_code >> $bit) & 1}]]"
    }
    set stop [expr {[lindex $edges end] + 0.5e-9}]
    lappend lines "vss_en ss_en 0 {vdd}" \
        "xpulser ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd 0 pulser" \
        "cw_ref_cmos ref_cmos 0 15f" "cw_clk100 clk100 0 30f" "cw_clk_s clk_s 0 4.5f" "cw_clk_sb clk_sb 0 4.5f" \
        "cw_pul pul 0 4.5f" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(xpulser.rx_in)" \
        "tran 10p $stop 0 20p" \
        "wrdata [file join $dir receiver.data] v(xpulser.rx_in)" \
        "rusage all" ".endc"
    return [write_deck [file join $dir receiver.sp] "fit: reference receiver" $lines]
}

# The receiver's input lead (s) before the receiver run's last edge, where a detector run whose
# reference is low from its start and first rises at lead starts it (.ic)
proc fit::receiver_measure {dir lead} {
    variable receiver_periods
    variable reference_period
    if {$lead <= 0 || $lead >= 2.4e-9} {
        fail RANGE "a first reference edge [format %.3g $lead] s into a run is outside the reference's low phase"
    }
    set data [crossings::read_wrdata [file join $dir receiver.data] {2}]
    set last [expr {1e-9 + ($receiver_periods - 1) * $reference_period}]
    if {[lindex [dict get $data time] end] < $last} {
        fail SHORT "the receiver run ends before its last reference edge"
    }
    return [crossings::value_at [dict get $data time] [dict get $data 2] [expr {$last - $lead}]]
}

# The code search as the controller's, on the wcode nodes: from code 16, each decision reads trim_cmp
# and clears the bit under test when it is high (the code is too large), then sets the next bit down.
# Each bit is a 1 pF node that a conductance pulls to its new level only inside the decision's 50 ps
# window, so the search needs no event-driven part. decisions are the times at which trim_cmp is read.
proc fit::search_lines {decisions} {
    set vdd $::env(SIGNOFF_VDD)
    set lines {}
    set windows {}
    set k 0
    foreach time $decisions {
        lappend lines "vdecide$k decide$k 0 pwl(0 0 $time 0 [expr {$time + 5e-12}] 1            [expr {$time + 50e-12}] 1 [expr {$time + 55e-12}] 0)"
        incr k
    }
    lappend lines "btrim trim_high 0 V = 0.5 * (1 + tanh((v(trim_cmp) - $vdd / 2) / 0.02))"
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set test [expr {4 - $bit}]
        set terms {}
        if {$test < [llength $decisions]} {
            lappend terms "v(decide$test) * v(trim_high) * (0 - v(wcode$bit))"
        }
        set set [expr {3 - $bit}]
        if {$set >= 0 && $set < [llength $decisions]} {
            lappend terms "v(decide$set) * ($vdd - v(wcode$bit))"
        }
        if {![llength $terms]} {
            set terms 0
        }
        lappend lines "bcode$bit 0 wcode$bit I = 0.2 * ([join $terms { + }])" "ccode$bit wcode$bit 0 1p" \
            "rcode$bit wcode$bit 0 1g"
    }
    return $lines
}

# Pulser, sampler, isobuf and g_m stage on a tank driven at 6.4 GHz, as in the detector bench. edges
# are the reference's rising edges (s) and codes the pulse-width code of each period; the code changes
# 3.5 ns after the edge before its period, once the trim comparator has decided and before the sample.
# With receiver, the receiver's input starts at that voltage (fit::receiver_measure) and the reference
# is low until its first edge. With search, a list of reference edges, the code search
# (fit::search_lines) sets the code from 16 and decides 4.3 ns after each of those edges, when trim_cmp
# has settled, and codes is not used.
proc fit::detector_deck {dir name edges codes {receiver {}} {search {}}} {
    variable detector_fosc
    variable detector_step
    variable detector_tail
    variable detector_warp
    variable tank_swing
    variable tank_cm
    if {[llength $search]} {
        set codes [lrepeat [llength $edges] 16]
    }
    if {[llength $edges] != [llength $codes] || [llength $edges] < 2} {
        fail SHORT "a detector run needs a code for each of its reference edges"
    }
    set vdd $::env(SIGNOFF_VDD)
    set stop [expr {[lindex $edges end] + $detector_tail}]
    # The tank's L and C scaled so that at detector_step it answers the drive as at detector_warp
    # (0: as the circuit itself, {}: not scaled)
    set warp 1.0
    if {$detector_warp ne ""} {
        set x [expr {acos(-1) * $detector_fosc * $detector_step}]
        set x_ref [expr {acos(-1) * $detector_fosc * $detector_warp}]
        set warp [expr {$x / tan($x) * ($x_ref > 0 ? tan($x_ref) / $x_ref : 1.0)}]
    }
    set lines [list "vsup vdd 0 {vdd}" "ven en 0 {vdd}" \
        "xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias" \
        "rib_vco ib_vco 0 12k" "rib_div2 ib_div2 0 12k" "rib_pfd ib_pfd 0 12k" "rib_out ib_out 0 12k" \
        "cvmid vmid 0 30f" "cvb_var vb_var 0 30f" \
        "vtankcm tankcm 0 $tank_cm" \
        "itankp tankcm tankp sin(0 [expr {2.43e-3 * $tank_swing}] $detector_fosc 0 0 0)" \
        "itankn tankcm tankn sin(0 [expr {-2.43e-3 * $tank_swing}] $detector_fosc 0 0 0)" \
        "rtankp tankp tankcm 220" "rtankn tankn tankcm 220" \
        "ltankp tankp tankcm [expr {0.5e-9 * $warp}]" "ltankn tankn tankcm [expr {0.5e-9 * $warp}]" \
        "ctankp tankp 0 [expr {1.19e-12 * $warp}]" "ctankn tankn 0 [expr {1.19e-12 * $warp}]" \
        "cw_tankp tankp 0 [expr {9e-15 * $warp}]" "cw_tankn tankn 0 [expr {9e-15 * $warp}]"]
    set lines [concat $lines [reference_lines $edges [expr {$receiver eq ""}]]]
    set initial {}
    if {$receiver ne ""} {
        lappend initial [format "v(xpulser.rx_in)=%.5f" $receiver]
    }
    if {[llength $search]} {
        set lines [concat $lines [search_lines [lmap edge $search {expr {$edge + 4.3e-9}}]]]
        lappend initial "v(wcode4)=$vdd v(wcode3)=0 v(wcode2)=0 v(wcode1)=0 v(wcode0)=0"
    } else {
        foreach bit {4 3 2 1 0} {
            set value [expr {([lindex $codes 0] >> $bit) & 1}]
            set points [list 0 [level $value]]
            for {set k 1} {$k < [llength $codes]} {incr k} {
                set new [expr {([lindex $codes $k] >> $bit) & 1}]
                if {$new != $value} {
                    set time [expr {[lindex $edges [expr {$k - 1}]] + 3.5e-9}]
                    lappend points $time [level $value] [expr {$time + 50e-12}] [level $new]
                    set value $new
                }
            }
            lappend lines "vwcode$bit wcode$bit 0 pwl([join $points])"
        }
    }
    if {[llength $initial]} {
        lappend lines ".ic [join $initial]"
    }
    lappend lines "vss_en ss_en 0 {vdd}" \
        "xpulser ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd 0 pulser" \
        "cw_ref_cmos ref_cmos 0 15f" "cw_clk100 clk100 0 30f" "cw_clk_s clk_s 0 4.5f" "cw_clk_sb clk_sb 0 4.5f" \
        "cw_pul pul 0 4.5f" \
        "xisobuf tankp tankn bufp bufn ib_iso vdd 0 isobuf" "cw_bufp bufp 0 4.5f" "cw_bufn bufn 0 4.5f" \
        "xsampler bufp bufn clk_s clk_sb vsp vsn vdd 0 sampler" "cw_vsp vsp 0 4.5f" "cw_vsn vsn 0 4.5f" \
        "vctrl vctrl 0 0.6" \
        "xgm vsp vsn pul clk_s vctrl ib_gm vref_win vref_trim win_out trim_cmp vdd 0 gm" \
        "cw_win_out win_out 0 30f" "cw_trim_cmp trim_cmp 0 30f"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(vsp) v(vsn) v(pul) v(clk_s) v(win_out) v(trim_cmp) i(vctrl) v(xgm.crep) v(xgm.cref) v(bufp) v(bufn)\
            v(wcode4) v(wcode3) v(wcode2) v(wcode1) v(wcode0) v(tankp) v(tankn)" \
        "tran $detector_step $stop 0 $detector_step" \
        "wrdata [file join $dir $name.data] v(vsp)-v(vsn) v(pul) v(clk_s) v(win_out) v(trim_cmp) i(vctrl)\
            v(xgm.crep)-v(xgm.cref) v(bufp)-v(bufn) v(wcode4) v(wcode3) v(wcode2) v(wcode1) v(wcode0)\
            v(tankp)-v(tankn)" \
        "rusage all" ".endc"
    return [write_deck [file join $dir $name.sp] "fit: detector, $name" $lines]
}

# Reference edges of the walk: the period is longer than 5 ns by 1/points of an oscillator period
proc fit::walk_edges {{settle {}}} {
    variable detector_fosc
    variable detector_settle
    variable detector_points
    variable reference_period
    if {$settle eq ""} {
        set settle $detector_settle
    }
    set period [expr {$reference_period + 1.0 / ($detector_points * $detector_fosc)}]
    set edges {}
    for {set k 0} {$k < $settle + $detector_points} {incr k} {
        lappend edges [expr {1e-9 + $k * $period}]
    }
    return $edges
}

# Reference edges 5 ns apart that put the sample at the phase (rad) plus each offset (rad), after the
# settling periods at the first offset. delay is the sample's mean time after its reference edge.
proc fit::phase_edges {phase delay offsets {settle {}}} {
    variable detector_fosc
    variable detector_settle
    variable reference_period
    if {$settle eq ""} {
        set settle $detector_settle
    }
    set pi [expr {acos(-1)}]
    set cycle [expr {1.0 / $detector_fosc}]
    set turns [expr {$detector_fosc * (1e-9 + $delay) - $phase / (2 * $pi)}]
    set base [expr {1e-9 + (ceil($turns) - $turns) * $cycle}]
    set edges {}
    set all [concat [lrepeat $settle [lindex $offsets 0]] $offsets]
    set k 0
    foreach offset $all {
        lappend edges [expr {$base + $k * $reference_period + $offset / (2 * $pi) * $cycle}]
        incr k
    }
    return $edges
}

# The search's deciding records, the last period of each hold, and the number of holds in which an
# earlier period from the second on read trim_cmp the other way
proc fit::search_decisions {records hold} {
    if {$hold < 2 || [llength $records] == 0 || [llength $records] % $hold} {
        fail SHORT "[llength $records] search periods are not whole holds of $hold"
    }
    set decisions {}
    set unsettled 0
    for {set start 0} {$start < [llength $records]} {incr start $hold} {
        set periods [lrange $records $start [expr {$start + $hold - 1}]]
        set decision [lindex $periods end]
        foreach record $periods {
            if {[dict get $record code] != [dict get $decision code]} {
                fail SEARCH "the code moves from [dict get $record code] to [dict get $decision code] inside a hold"
            }
        }
        foreach record [lrange $periods 1 end-1] {
            if {[dict get $record trim] != [dict get $decision trim]} {
                incr unsettled
                break
            }
        }
        lappend decisions $decision
    }
    return [list $decisions $unsettled]
}

# Differential peak (V) of a detector run's tank after a time (s)
proc fit::detector_tank {dir name from} {
    set data [crossings::read_wrdata [file join $dir $name.data] {15}]
    set high {}
    set low {}
    foreach time [dict get $data time] value [dict get $data 15] {
        if {$time < $from} {
            continue
        }
        if {$high eq "" || $value > $high} {
            set high $value
        }
        if {$low eq "" || $value < $low} {
            set low $value
        }
    }
    if {$high eq "" || $high <= 0 || $low >= 0} {
        fail SHORT "the tank of $name does not swing about zero after [format %.4g $from] s"
    }
    return [expr {0.5 * ($high - $low)}]
}

# One record a period after the settling ones, from the run's wrdata (see fit::detector). Without
# codes, each period's code is read from the wcode inputs as its pulse starts.
proc fit::detector_measure {dir name edges codes {settle {}}} {
    variable detector_fosc
    variable detector_settle
    if {$settle eq ""} {
        set settle $detector_settle
    }
    set vdd $::env(SIGNOFF_VDD)
    set data [crossings::read_wrdata [file join $dir $name.data] {2 3 4 5 6 7 8 9 10 11 12 13 14}]
    set times [dict get $data time]
    set buffer [crossings::edges $times [dict get $data 9] 0.0]
    set rises [crossings::edges $times [dict get $data 3] [expr {$vdd / 2}]]
    set falls [crossings::edges $times [dict get $data 3] [expr {$vdd / 2}] fall]
    set samples [crossings::edges $times [dict get $data 4] [expr {$vdd / 2}] fall]
    set clock_rises [crossings::edges $times [dict get $data 4] [expr {$vdd / 2}]]
    if {[llength $rises] < [llength $edges]} {
        fail SHORT "the pulser made [llength $rises] pulses for [llength $edges] reference edges in $name"
    }

    # charge by the trapezoid rule between the samples
    set charge {}
    set total 0.0
    set last_time {}
    foreach time $times current [dict get $data 7] {
        if {$last_time ne ""} {
            set total [expr {$total + 0.5 * ($current + $last_current) * ($time - $last_time)}]
        }
        lappend charge $total
        set last_time $time
        set last_current $current
    }

    set records {}
    for {set k $settle} {$k < [llength $edges]} {incr k} {
        set rise [lindex $rises $k]
        set index [lsearch -sorted -real -bisect $falls $rise]
        set fall [lindex $falls [expr {$index + 1}]]
        set sample [lindex $samples [lsearch -sorted -real -bisect $samples $rise]]
        if {$fall eq "" || $sample eq "" || $rise - $sample > 1e-9} {
            fail SHORT "period $k of $name has no sampling edge or no pulse end"
        }
        if {[llength $codes]} {
            set code [lindex $codes $k]
        } else {
            set code 0
            foreach column {10 11 12 13 14} {
                set code [expr {2 * $code + ([crossings::value_at $times [dict get $data $column] $rise] > $vdd / 2)}]
            }
        }
        set next [expr {$rise + 4.5e-9}]
        set turns [expr {$detector_fosc * $sample}]
        lappend records [dict create \
            phase [expr {2 * acos(-1) * ($turns - floor($turns))}] \
            held [crossings::value_at $times [dict get $data 2] [expr {$fall - 20e-12}]] \
            charge [expr {[crossings::value_at $times $charge $next] - [crossings::value_at $times $charge [expr {$rise - 0.3e-9}]]}] \
            width [expr {$fall - $rise}] lead [expr {$rise - $sample}] code $code \
            delay [expr {$sample - [lindex $edges $k]}] \
            after_buffer [expr {$sample - [lindex $buffer [expr {[lsearch -sorted -real -bisect $buffer $sample]}]]}] \
            trim_difference [crossings::value_at $times [dict get $data 8] [expr {[first_after $clock_rises $fall] - 10e-12}]] \
            trim [expr {[crossings::value_at $times [dict get $data 6] $next] > $vdd / 2}] \
            inside [expr {[crossings::value_at $times [dict get $data 5] $next] > $vdd / 2}]]
    }
    return $records
}

# pfd_cp with the loop filter held at 0.6 V through 1 ohm, from clocks with 50 ps edges through a
# driver's 1 kohm; the divider's edge moves by step each period from 0 outward, once each way
proc fit::zone_deck {dir name lock first step cycles sign} {
    variable reference_period
    variable zone_step
    variable zone_start
    set start $zone_start
    set div_period [expr {$reference_period + $sign * $step}]
    set div_start [expr {$start + $sign * ($first - $step)}]
    set stop [expr {$start + ($cycles + 0.5) * $reference_period}]
    set lines [list "vsup vdd 0 {vdd}" \
        "xbias vdd ib_vco ib_iso ib_gm ib_div2 ibias ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias" \
        "vref ref_source 0 pulse(0 {vdd} $start 50p 50p [expr {$reference_period / 2 - 50e-12}] $reference_period)" \
        "vdiv div_source 0 pulse(0 {vdd} $div_start 50p 50p [expr {$div_period / 2 - 50e-12}] $div_period)" \
        "rref ref_source ref 1k" "rdiv div_source div 1k" "cref ref 0 15f" "cdiv div 0 15f" \
        "vfll fll_en 0 {vdd}" "vlock dz_lock 0 [level $lock]" "vclamp clamp 0 0" \
        "vclr clr 0 pwl(0 {vdd} [expr {$start - 1e-9}] {vdd} [expr {$start - 0.9e-9}] 0)" \
        "cfll fll_en 0 30f" "cdz dz_lock 0 30f" "cclamp clamp 0 30f" "cclr clr 0 30f" \
        "xlpf vctrl 0 lpf" "cw_vctrl vctrl 0 45f" "rhold vctrl held 1" "vhold held 0 0.6" \
        "xdut ref div fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen vc_low vc_high clr ibias vdd 0 pfd_cp" \
        "cup up_seen 0 30f" "cdn dn_seen 0 30f" "cslow slow_seen 0 30f" "cfast fast_seen 0 30f" \
        ".ic v(xdut.up_eval)={vdd} v(xdut.dn_eval)={vdd} v(xdut.slow_hit)=0 v(xdut.fast_hit)=0" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save i(vhold) v(ref) v(div)" \
        "tran 5p $stop 0 $zone_step" \
        "wrdata [file join $dir $name.data] i(vhold) v(ref) v(div)" \
        "rusage all" ".endc"]
    return [write_deck [file join $dir $name.sp] "fit: dead zone $name" $lines]
}

# Errors from the edges at the pfd_cp's inputs, charge from the first reference edge of a period
# to the next
proc fit::zone_measure {dir name} {
    set vdd $::env(SIGNOFF_VDD)
    set data [crossings::read_wrdata [file join $dir $name.data] {2 3 4}]
    set times [dict get $data time]
    set reference [crossings::edges $times [dict get $data 3] [expr {$vdd / 2}]]
    set divider [crossings::edges $times [dict get $data 4] [expr {$vdd / 2}]]
    set charge {}
    set total 0.0
    set last_time {}
    foreach time $times current [dict get $data 2] {
        if {$last_time ne ""} {
            set total [expr {$total + 0.5 * ($current + $last_current) * ($time - $last_time)}]
        }
        lappend charge $total
        set last_time $time
        set last_current $current
    }
    set errors {}
    set charges {}
    foreach edge [lrange $reference 0 end-1] next [lrange $reference 1 end] div [lrange $divider 0 end-1] {
        set from [expr {min($edge, $div) - 1e-9}]
        set to [expr {min($next, [lindex $divider [expr {[lsearch -sorted -real -bisect $divider $div] + 1}]]) - 1e-9}]
        lappend errors [expr {$div - $edge}]
        lappend charges [expr {[crossings::value_at $times $charge $to] - [crossings::value_at $times $charge $from]}]
    }
    return [list $errors $charges]
}

# Loop filter admittance at 1 kHz and 100 MHz
proc fit::filter_deck {dir} {
    set lines [list "iac 0 vctrl dc 0 ac 1" "xlpf vctrl 0 lpf" "rdc vctrl 0 1t" \
        ".control" "set num_threads=1" \
        "ac lin 1 1k 1k" "let yr = real(1 / v(vctrl))" "let yi = imag(1 / v(vctrl))" \
        "echo \"low \$&yr \$&yi\" > [file join $dir filter.txt]" \
        "ac lin 1 100meg 100meg" "let yr = real(1 / v(vctrl))" "let yi = imag(1 / v(vctrl))" \
        "echo \"high \$&yr \$&yi\" >> [file join $dir filter.txt]" \
        "rusage all" ".endc"]
    return [write_deck [file join $dir filter.sp] "fit: loop filter" $lines]
}

proc fit::filter_measure {dir} {
    variable number
    set text [read_file [file join $dir filter.txt]]
    foreach name {low high} {
        if {![regexp -line "^$name\\s+($number)\\s+($number)\\s*\$" $text -> re($name) im($name)]} {
            fail GARBLED "filter.txt has no $name line"
        }
    }
    return [filter 1e3 [list $re(low) $im(low)] 100e6 [list $re(high) $im(high)]]
}

# Characterisation

# Runs the short decks in dir and returns the fitted parameters (SI units):
#   f_top_hz step c1 d1 c2 d2 c3 d3   tuning fit of every band (fit::band_frequency)
#   tuning_rms_hz tuning_worst_hz      its error over the held points
#   band, vctrl_lock_v       band that holds 6.4 GHz nearest the middle of the window, and its voltage
#   held_band held_points    the band held across the window, and its points {vctrl frequency} there
#   kvco_slices              its gain between each pair of neighbouring held points, {from to gain}
#                            with the voltages in V and the gain in Hz/V (fit::slice_gains)
#   kvco_lock_hz_per_v       the tuning fit's gain at the lock voltage
#   mode_shift_hz            frequency in half-rate mode minus full rate
#   div2_delay_s divider_phase_s   tank crossing to the half-rate clock, and to div_out modulo a tank cycle
#   a_v gm_s width_s lead_s charge_per_rad held_shift_rad held_zero_s   detector walk at code 12
#                            (fit::detector)
#   zero_held_v              held voltage of a sample that stays at the walk's zero
#   search_held_v            held voltage of the code search's samples, at the lock point
#   receiver_v               start of the receiver's input in the detector runs (fit::receiver_measure)
#   width0_s width_step_s    pulse width against code (fit::widths)
#   sample_delay_s           sampling edge after the reference edge
#   window_v, or window_error    window comparator threshold (fit::window), or why there is none
#   tank_swing_v tank_cm_v   the oscillator's differential peak and common mode at the lock voltage,
#                            which drive the detector runs; detector_tank_v, the walk's own peak
#   trim_code trim_crossing, or trim_error   where the code search ends (fit::trim) at the held zero,
#                            or why it fails; trim_codes, each decision as code:trim_cmp; trim_unsettled, the
#                            holds whose earlier periods read trim_cmp the other way
#   d_acq_s d_lock_s i_cp_a  dead zones and pump current
#   r_ohm c1_f c2_f          loop filter
#   cpu_s                    processor seconds of the fit's ngspice processes
proc fit::characterise {dir {progress {}}} {
    variable bands
    variable band_levels
    variable held_levels
    variable level_time
    variable held_time
    variable held_settle
    variable held_first
    variable level_settle
    variable end_step
    variable osc_step
    variable held_weight
    variable cpu_seconds
    variable zone_walks
    variable detector_code
    variable walk_settle
    variable trim_settle
    variable trim_steps
    variable trim_hold
    variable fixed_periods
    variable tank_swing
    variable tank_cm
    variable window_held
    variable window_low
    variable window_high
    variable zone_min_charge
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            fail SETUP "$name is not set: run through signoff"
        }
    }
    file mkdir $dir
    set before $cpu_seconds

    # the receiver, the bank's end bands, the dead zones and the filter
    set decks [list [receiver_deck $dir]]
    set end_schedule [osc_schedule $band_levels $level_time $level_settle 0]
    foreach code $bands {
        lappend decks [osc_deck $dir $code $end_schedule $end_step]
    }
    dict for {name walk} $zone_walks {
        lappend decks [zone_deck $dir $name {*}$walk]
    }
    lappend decks [filter_deck $dir]
    run_decks $decks
    set points [dict create]
    foreach code $bands {
        dict set points $code [dict get [osc_measure $dir $code $end_schedule] points]
    }
    lassign [target_band [tuning $points] 6.4e9 $window_low $window_high] held_band

    # the band that holds 6.4 GHz across the window with its mode step and dividers
    set held_schedule [osc_schedule $held_levels $held_time $held_settle 1 $held_first]
    if {$held_band in $bands} {
        fail RANGE "band $held_band holds 6.4 GHz, one of the bank's end bands"
    }
    run_decks [list [osc_deck $dir $held_band $held_schedule $osc_step]]
    set held [osc_measure $dir $held_band $held_schedule]
    set swing [dict get $held swing]
    set inside {}
    foreach point [dict get $held points] {
        if {[lindex $point 0] >= $window_low - 1e-9 && [lindex $point 0] <= $window_high + 1e-9} {
            lappend inside $point
        }
    }
    dict set held points $inside

    # tuning over the bank, weighted to the held band
    set result [dict create]
    dict set points $held_band [dict get $held points]
    set tuning [tuning $points [dict create $held_band $held_weight]]
    dict set result f_top_hz [dict get $tuning f_top]
    foreach name {step c1 d1 c2 d2 c3 d3} {
        dict set result $name [dict get $tuning $name]
    }
    dict set result tuning_rms_hz [dict get $tuning rms_hz]
    dict set result tuning_worst_hz [dict get $tuning worst_hz]
    foreach name {mode_shift_hz div2_delay_s divider_phase_s} {
        dict set result $name [dict get $held $name]
    }
    # The held band stays the band in use while it holds 6.4 GHz inside the window, since its gain
    # was measured; the end bands only predicted it.
    set band $held_band
    set vctrl [band_voltage $tuning $band 6.4e9 $window_low $window_high]
    if {$vctrl eq ""} {
        fail RANGE "the held band $held_band does not hold 6.4 GHz inside the control window"
    }
    dict set result band $band
    dict set result vctrl_lock_v $vctrl
    dict set result held_band $held_band
    dict set result held_points [dict get $held points]
    dict set result kvco_slices [slice_gains [dict get $held points]]
    dict set result kvco_lock_hz_per_v [band_gain $tuning $band $vctrl]

    # The band, its control voltage and gain are known now; a caller that starts its own runs from them
    # (the loop bench at slow and fast) gets them before the detector runs.
    if {$progress ne ""} {
        {*}$progress [dict filter $result key band vctrl_lock_v kvco_lock_hz_per_v]
    }

    # the walk, on a tank at the oscillator's swing and common mode at the lock voltage
    lassign [swing_at $swing $vctrl] tank_swing tank_cm
    dict set result tank_swing_v $tank_swing
    dict set result tank_cm_v $tank_cm
    set walk_edges [walk_edges $walk_settle]
    set walk_codes [lrepeat [llength $walk_edges] $detector_code]
    set receiver [receiver_measure $dir [lindex $walk_edges 0]]
    run_decks [list [detector_deck $dir walk $walk_edges $walk_codes $receiver]]
    set walk [detector_measure $dir walk $walk_edges $walk_codes $walk_settle]
    set detector [detector $walk]
    set delay [mean [lmap record $walk {dict get $record delay}]]
    set zero [dict get $detector held_shift_rad]
    dict set result detector_tank_v [detector_tank $dir walk [lindex $walk_edges $walk_settle]]

    # The lock point: a sample that stays at one phase holds about 0.02 to 0.05 V at the walk's zero,
    # since the walk's phase steps 45 degrees a period, so a short run there gives the phase at which it
    # holds zero, as in lock.
    set fixed_edges [phase_edges $zero $delay [lrepeat $fixed_periods 0.0] 1]
    set fixed_codes [lrepeat [llength $fixed_edges] $detector_code]
    run_decks [list [detector_deck $dir fixed $fixed_edges $fixed_codes [receiver_measure $dir [lindex $fixed_edges 0]]]]
    set fixed_held [mean [lmap record [lrange [detector_measure $dir fixed $fixed_edges $fixed_codes 1] 1 end] \
        {dict get $record held}]]
    dict set detector zero_held_v $fixed_held
    if {abs($fixed_held) >= [dict get $detector a_v]} {
        fail RANGE "a sample at the walk's zero holds [format %.3f $fixed_held] V, beyond A"
    }
    set lock [expr {$zero - asin($fixed_held / [dict get $detector a_v])}]

    # code search at the lock point, each code held as long as the sequencer holds it and read at the end
    set search_edges [phase_edges $lock $delay [lrepeat [expr {$trim_steps * $trim_hold}] 0.0] $trim_settle]
    set decisions {}
    for {set step 1} {$step <= $trim_steps} {incr step} {
        lappend decisions [lindex $search_edges [expr {$trim_settle + $step * $trim_hold - 1}]]
    }
    run_decks [list [detector_deck $dir search $search_edges {} [receiver_measure $dir [lindex $search_edges 0]] \
        $decisions]]
    lassign [search_decisions [detector_measure $dir search $search_edges {} $trim_settle] $trim_hold] \
        trim_records trim_unsettled
    dict set result trim_unsettled $trim_unsettled

    # the window comparator about the zero that a sample at one phase holds
    set offset [mean [lmap record $trim_records {dict get $record held}]]
    dict set detector search_held_v $offset
    set window_records {}
    set window_error {}
    if {[catch {window_offsets [dict get $detector a_v] $offset $window_held} offsets options]} {
        if {[lindex [dict get $options -errorcode] 1] ne "WINDOW"} {
            return -options $options $offsets
        }
        set window_error $offsets
    } else {
        set window_edges [phase_edges $lock $delay $offsets 1]
        set window_codes [lrepeat [llength $window_edges] $detector_code]
        run_decks [list [detector_deck $dir window $window_edges $window_codes \
            [receiver_measure $dir [lindex $window_edges 0]]]]
        set window_records [detector_measure $dir window $window_edges $window_codes 1]
    }

    dict for {name value} $detector {
        dict set result $name $value
    }
    dict set result receiver_v $receiver
    dict for {name value} [widths [concat $walk $trim_records]] {
        dict set result $name $value
    }
    dict set result sample_delay_s $delay

    # A comparator that never changes state leaves its key out and says why, so that the caller can
    # report it and fail after printing what the rest of the fit gives.
    if {$window_error ne ""} {
        dict set result window_error $window_error
    } elseif {[catch {window $window_records} value options]} {
        if {[lindex [dict get $options -errorcode] 1] ne "WINDOW"} {
            return -options $options $value
        }
        dict set result window_error $value
    } else {
        dict set result window_v $value
    }
    dict set result trim_codes [lmap record $trim_records {format %d:%d [dict get $record code] [dict get $record trim]}]
    if {[catch {trim $trim_records} value options]} {
        if {[lindex [dict get $options -errorcode] 1] ni {TRIM SIGN CALFAIL}} {
            return -options $options $value
        }
        dict set result trim_error $value
    } else {
        lassign $value code crossing
        dict set result trim_code $code
        dict set result trim_crossing $crossing
    }

    dict for {name walk} $zone_walks {
        set zone [dead_zone {*}[zone_measure $dir $name] $zone_min_charge]
        dict set result d_${name}_s [dict get $zone zone]
        dict set result i_cp_${name}_a [dict get $zone i_cp]
    }
    dict set result i_cp_a [expr {0.5 * ([dict get $result i_cp_acq_a] + [dict get $result i_cp_lock_a])}]

    dict for {name value} [filter_measure $dir] {
        dict set result $name $value
    }
    dict set result cpu_s [expr {$cpu_seconds - $before}]
    return $result
}

# Parameter file for the model decks: .param lines named as the decks use them
proc fit::model_params {parameters} {
    set names {
        f_top_hz osc_f_top  step osc_step  c1 osc_c1  c2 osc_c2  c3 osc_c3  d1 osc_d1  d2 osc_d2  d3 osc_d3
        mode_shift_hz osc_mode_shift
        a_v iso_gain  gm_s gm_value  width0_s pulse_width0  width_step_s pulse_step  lead_s pulse_lead
        trim_code trim_code  window_v gm_window
        d_acq_s pfd_d_acq  d_lock_s pfd_d_lock  i_cp_a pfd_icp  divider_phase_s divider_phase
        r_ohm lpf_r  c1_f lpf_c1  c2_f lpf_c2
    }
    set lines [list "* Fitted parameters of the behavioural loop, written by model/fit.tcl (fit::model_params)"]
    foreach {key name} $names {
        if {![dict exists $parameters $key]} {
            fail MISSING "no fitted value for $key"
        }
        set value [dict get $parameters $key]
        if {![string is double -strict $value]} {
            fail GARBLED "fitted value of $key is not a number: $value"
        }
        lappend lines [format ".param %-16s = %.6e" $name $value]
    }
    lappend lines ".param pulse_width      = {pulse_width0 + trim_code * pulse_step}" \
        "* The pulser model's width is 0.25 ns + 1.25 ns * code / 31 from a 1 V/ns ramp, so g_m is scaled to" \
        "* give the fitted charge at the trim code, and the replica flips half a code above it, where the" \
        "* controller's search ends at the trim code." \
        ".param model_width      = {0.25n + trim_code * 1.25n / 31}" \
        ".param gm_scaled        = {gm_value * pulse_width / model_width}" \
        ".param gm_tau_target    = {(model_width + 0.5 * 1.25n / 31) * 1e9}" \
        ".param pulser_lead      = {pulse_lead * 1e9}"
    return [join $lines \n]\n
}
