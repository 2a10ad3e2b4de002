# Edge and lock measurements on ngspice wrdata files

namespace eval crossings {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc crossings::fail {code message} {
    return -code error -errorcode [list CROSSINGS $code] $message
}

# Read a wrdata file. Column 1 is the time, and every requested column (counted from 1) comes back
# as a list under its number. Both the paired layout and wr_singlescale are accepted, with or without
# the header line that wr_vecnames adds.
proc crossings::read_wrdata {path columns} {
    variable number

    if {![file readable $path]} {
        fail MISSING "cannot read $path: no such file or not readable"
    }
    set row_pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set times {}
    foreach column $columns {
        set values($column) {}
    }
    set header 0
    set width 0
    set previous_time {}
    set line_number 0

    # A line that matches the row pattern holds only numbers, so it is read as a Tcl list.
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            incr line_number
            if {![regexp $row_pattern $line]} {
                if {[string trim $line] eq ""} {
                    continue
                }
                if {$width == 0 && !$header && [lindex [regexp -inline {\S+} $line] 0] eq "time"} {
                    set header 1
                    continue
                }
                fail GARBLED "$path line $line_number: garbled line \"[string range [string trim $line] 0 60]\""
            }
            if {$width == 0} {
                set width [llength $line]
                foreach column $columns {
                    if {$column < 2 || $column > $width} {
                        fail EMPTY "$path: column $column is empty (the file has $width columns)"
                    }
                }
            } elseif {[llength $line] != $width} {
                fail GARBLED "$path line $line_number: [llength $line] columns where the first row has $width"
            }

            set time [lindex $line 0]
            if {$previous_time ne "" && $time < $previous_time} {
                fail GARBLED "$path line $line_number: time goes backwards"
            }
            set previous_time $time
            lappend times $time
            foreach column $columns {
                lappend values($column) [lindex $line [expr {$column - 1}]]
            }
        }
    } finally {
        close $channel
    }

    if {$width == 0} {
        fail EMPTY "$path holds no data rows"
    }
    set data [dict create time $times]
    foreach column $columns {
        dict set data $column $values($column)
    }
    return $data
}

# Times at which values pass through threshold, interpolated linearly between samples.
# A crossing needs a sample below the threshold followed by one at or above it (rise), or the mirror (fall).
proc crossings::edges {times values threshold {direction rise}} {
    if {$direction eq "fall"} {
        set sign -1.0
    } elseif {$direction eq "rise"} {
        set sign 1.0
    } else {
        fail USAGE "direction must be rise or fall, not $direction"
    }
    set threshold [expr {$sign * $threshold}]

    set result {}
    set last_time [lindex $times 0]
    set last_value [expr {$sign * [lindex $values 0]}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$sign * $value}]
        if {$last_value < $threshold && $value >= $threshold} {
            lappend result [expr {$last_time + ($threshold - $last_value) * ($time - $last_time) / ($value - $last_value)}]
        }
        set last_time $time
        set last_value $value
    }
    return $result
}

# Index of the crossing nearest to an edge.
proc crossings::nearest {edge crossings} {
    set total [llength $crossings]
    if {$total == 0} {
        fail FLAT "no crossing to measure against"
    }
    set index [lsearch -sorted -real -bisect $crossings $edge]
    if {$index < 0} {
        return 0
    }
    if {$index + 1 < $total
            && [lindex $crossings [expr {$index + 1}]] - $edge < $edge - [lindex $crossings $index]} {
        return [expr {$index + 1}]
    }
    return $index
}

# Edge time minus the crossing nearest to edge - anchor, positive when the crossing came first.
proc crossings::offset {edge crossings {anchor 0.0}} {
    return [expr {$edge - [lindex $crossings [nearest [expr {$edge - $anchor}] $crossings]]}]
}

# Oscillator cycles in each period between successive edges, counted between the crossings matched to
# the two edges. A plain count of the crossings between the edges reads 31 and 33 in turn when a locked
# loop holds its crossings within their jitter of the edges.
proc crossings::cycles {edges crossings {anchor 0.0}} {
    set result {}
    set previous [nearest [expr {[lindex $edges 0] - $anchor}] $crossings]
    foreach edge [lrange $edges 1 end] {
        set index [nearest [expr {$edge - $anchor}] $crossings]
        lappend result [expr {$index - $previous}]
        set previous $index
    }
    return $result
}

proc crossings::extremes {values} {
    set low [lindex $values 0]
    set high $low
    foreach value $values {
        if {$value < $low} {set low $value}
        if {$value > $high} {set high $value}
    }
    return [list $low $high]
}

# Value at the last sample at or before start.
proc crossings::value_at {times values start} {
    set index [lsearch -sorted -real -bisect $times $start]
    if {$index < 0} {
        set index 0
    }
    return [lindex $values $index]
}

# A finite number (Tcl also reads NaN and Inf as doubles)
proc crossings::number {text} {
    return [expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}]
}

# Mean of a sampled signal between two times (trapezoids)
proc crossings::mean_between {times values from {to Inf}} {
    set sum 0.0
    set span 0.0
    set last_time {}
    foreach time $times value $values {
        if {![number $time] || ![number $value]} {
            fail GARBLED "not a number: $time $value"
        }
        if {$time > $from && $time <= $to && $last_time ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $last_value) * ($time - $last_time)}]
            set span [expr {$span + $time - $last_time}]
        }
        set last_time $time
        set last_value $value
    }
    if {$span <= 0} {
        fail EMPTY "no samples between $from and $to s"
    }
    return [expr {$sum / $span}]
}

# Mean power drawn from a supply between two times, from its source's current (ngspice's sign: negative
# while the source delivers)
proc crossings::supply_power {times currents from to vdd} {
    return [expr {-$vdd * [mean_between $times $currents $from $to]}]
}

# What a settling quantity still has to move after the last of its means over equal periods, from the
# last three as a geometric series (Aitken's extrapolation). A series that does not shrink steadily fails.
proc crossings::series_rest {means} {
    if {[llength $means] < 3} {
        fail SHORT "a series needs three means, not [llength $means]"
    }
    foreach mean $means {
        if {![number $mean]} {
            fail GARBLED "not a number: $mean"
        }
    }
    lassign [lrange $means end-2 end] first second third
    set previous [expr {$second - $first}]
    set step [expr {$third - $second}]
    if {$previous == 0} {
        fail SERIES "the series does not move"
    }
    set ratio [expr {$step / $previous}]
    if {$ratio <= 0 || $ratio >= 0.95} {
        fail SERIES [format "steps %.4g and %.4g do not shrink as a series" $previous $step]
    }
    return [expr {$step * $ratio / (1 - $ratio)}]
}

# Integrals of a sampled signal from its first sample to each of the rising times at (trapezoids,
# linear between samples)
proc crossings::integrals {times values at} {
    set result {}
    set sum 0.0
    set index 0
    set count [llength $times]
    set last_time {}
    foreach time $at {
        if {![number $time] || $time < [lindex $times 0] || $time > [lindex $times end]} {
            fail EMPTY "no samples around $time s"
        }
        if {$last_time ne "" && $time < $last_time} {
            fail USAGE "the times of the integrals must rise"
        }
        set last_time $time
        while {$index + 1 < $count && [lindex $times $index+1] <= $time} {
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set v0 [lindex $values $index]
            set v1 [lindex $values $index+1]
            if {![number $t1] || ![number $v0] || ![number $v1]} {
                fail GARBLED "not a number: $t1 $v1"
            }
            set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
            incr index
        }
        set t0 [lindex $times $index]
        set v0 [lindex $values $index]
        if {$time > $t0} {
            set t1 [lindex $times $index+1]
            set v1 [lindex $values $index+1]
            set value [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            lappend result [expr {$sum + 0.5 * ($v0 + $value) * ($time - $t0)}]
        } else {
            lappend result $sum
        }
    }
    return $result
}

# Component at 1/period of a signal averaged over each oscillator period (between successive crossings),
# over the whole periods from start on, as {real imaginary} (V, peak) with the phase taken from start.
# A straight line through the means of those periods is taken off first: a drift is a line there, and a
# component at 1/period has the same mean in every one of them.
proc crossings::ripple {times values crossings start period {count {}}} {
    set span [expr {[lindex $times end] - $start}]
    if {$count eq ""} {
        set count [expr {int(floor($span / $period + 1e-9))}]
    }
    if {$count < 2 || $count * $period > $span * (1 + 1e-9)} {
        fail SHORT [format "%s whole periods of %.4g s from %.4g s, with samples to %.4g s" $count $period \
            $start [lindex $times end]]
    }
    set stop [expr {$start + $count * $period}]

    # means of the whole periods and the line through them
    set bounds {}
    for {set cycle 0} {$cycle <= $count} {incr cycle} {
        lappend bounds [expr {$start + $cycle * $period}]
    }
    set sums [integrals $times $values $bounds]
    set xs {}
    set ys {}
    for {set cycle 0} {$cycle < $count} {incr cycle} {
        lappend xs [expr {($cycle + 0.5) * $period}]
        lappend ys [expr {([lindex $sums $cycle+1] - [lindex $sums $cycle]) / $period}]
    }
    set x_mean [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set y_mean [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $x_mean) * ($y - $y_mean)}]
        set variance [expr {$variance + ($x - $x_mean) ** 2}]
    }
    set slope [expr {$covariance / $variance}]

    # oscillator periods inside the whole periods
    set inside [lmap crossing $crossings {
        if {$crossing < $start || $crossing > $stop} continue
        set crossing
    }]
    if {[llength $inside] < 8 * $count} {
        fail SHORT "[llength $inside] oscillator crossings in $count periods, too few to average over"
    }
    set sums [integrals $times $values $inside]
    set omega [expr {2 * acos(-1) / $period}]
    set real 0.0
    set imaginary 0.0
    set weight 0.0
    for {set index 1} {$index < [llength $inside]} {incr index} {
        set width [expr {[lindex $inside $index] - [lindex $inside $index-1]}]
        set middle [expr {0.5 * ([lindex $inside $index] + [lindex $inside $index-1]) - $start}]
        set mean [expr {([lindex $sums $index] - [lindex $sums $index-1]) / $width}]
        set residual [expr {$mean - $y_mean - $slope * ($middle - $x_mean)}]
        set real [expr {$real + $width * $residual * cos($omega * $middle)}]
        set imaginary [expr {$imaginary - $width * $residual * sin($omega * $middle)}]
        set weight [expr {$weight + $width}]
    }
    return [list [expr {2 * $real / $weight}] [expr {2 * $imaginary / $weight}]]
}

# Events from start on: rises of a flag, plus one if it is already high at start.
# With direction fall it counts the drops of a signal that must stay high.
proc crossings::events {times values threshold start {direction rise}} {
    set count 0
    set level [value_at $times $values $start]
    if {($direction eq "rise" && $level >= $threshold) || ($direction eq "fall" && $level < $threshold)} {
        incr count
    }
    foreach time [edges $times $values $threshold $direction] {
        if {$time > $start} {
            incr count
        }
    }
    return $count
}

# Lock verdict over the last judged reference periods of a wrdata file. Columns are counted from 1,
# with the time in column 1. The flag columns must stay low and the window columns high.
# Options given as pairs over their defaults, with the named ones checked as positive integers and
# numbers, and the flag and window columns as integers
proc crossings::options {defaults arguments integers numbers} {
    if {[llength $arguments] % 2} {
        fail USAGE "options come in pairs: $arguments"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            fail USAGE "unknown option $name (known: [join [dict keys $options] {, }])"
        }
        dict set options $name $value
    }
    foreach name $integers {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            fail USAGE "$name needs a positive integer, not \"$value\""
        }
    }
    foreach name $numbers {
        set value [dict get $options $name]
        if {![string is double -strict $value]} {
            fail USAGE "$name needs a number, not \"$value\""
        }
    }
    foreach column [concat [dict get $options -flags] [dict get $options -window]] {
        if {![string is integer -strict $column]} {
            fail USAGE "column numbers must be integers, not \"$column\""
        }
    }
    return $options
}

proc crossings::verdict {path args} {
    set options [options [dict create -cycles 20 -expect 32 -spread_ps 2.0 -osc 2 -ref 4 -ref_threshold 0.4 \
        -flags {6 8} -flag_threshold 0.6 -window {}] $args {-cycles -expect -osc -ref} \
        {-spread_ps -ref_threshold -flag_threshold}]
    set cycles [dict get $options -cycles]
    set osc_column [dict get $options -osc]
    set ref_column [dict get $options -ref]
    set flag_columns [dict get $options -flags]
    set window_columns [dict get $options -window]
    set level [dict get $options -flag_threshold]

    set data [read_wrdata $path [lsort -unique -integer [concat $osc_column $ref_column $flag_columns $window_columns]]]
    set times [dict get $data time]

    # reference edges and oscillator crossings
    set reference [edges $times [dict get $data $ref_column] [dict get $options -ref_threshold]]
    set needed [expr {$cycles + 1}]
    if {[llength $reference] < $needed} {
        fail EDGES "$path: too few reference edges in column $ref_column ([llength $reference], need $needed)"
    }
    set oscillator [edges $times [dict get $data $osc_column] 0.0]
    if {[llength $oscillator] == 0} {
        fail FLAT "$path: column $osc_column never rises through zero"
    }

    # judged window
    # The phase at the last edge anchors the match of edges to crossings, so a lock point near half an
    # oscillator period does not flip between neighbouring crossings.
    set judged [lrange $reference end-$cycles end]
    set start [lindex $judged 0]
    set final [offset [lindex $reference end] $oscillator]
    lassign [extremes [cycles $judged $oscillator $final]] cycles_min cycles_max
    set phases {}
    foreach edge $judged {
        lappend phases [offset $edge $oscillator $final]
    }
    lassign [extremes $phases] phase_low phase_high
    set spread_ps [expr {($phase_high - $phase_low) * 1e12}]

    # flags
    set pump_pulses 0
    foreach column $flag_columns {
        incr pump_pulses [events $times [dict get $data $column] $level $start rise]
    }
    set window_drops 0
    foreach column $window_columns {
        incr window_drops [events $times [dict get $data $column] $level $start fall]
    }

    set expect [dict get $options -expect]
    set locked [expr {$cycles_min == $expect && $cycles_max == $expect
        && $spread_ps < [dict get $options -spread_ps] && $pump_pulses == 0 && $window_drops == 0}]
    return [dict create \
        locked $locked \
        cycles_min $cycles_min \
        cycles_max $cycles_max \
        phase_spread_ps $spread_ps \
        phase_final_ps [expr {$final * 1e12}] \
        phase_initial_ps [expr {[offset [lindex $reference 0] $oscillator] * 1e12}] \
        pump_pulses $pump_pulses \
        window_drops $window_drops]
}

# A time difference folded into one period, -period/2 < result <= period/2
proc crossings::wrap {value period} {
    if {![string is double -strict $value] || ![string is double -strict $period]} {
        fail USAGE "wrap needs two numbers, not \"$value\" and \"$period\""
    }
    if {$period <= 0} {
        fail USAGE "wrap needs a positive period, not $period"
    }
    set value [expr {fmod($value, $period)}]
    if {$value > $period / 2} {
        set value [expr {$value - $period}]
    } elseif {$value <= -$period / 2} {
        set value [expr {$value + $period}]
    }
    return $value
}

# Phases (s, edge minus crossing) at the first cycles + 1 reference edges after start, anchored at the
# first so that a lock point near half a period cannot flip, with the cycle counts between them, the
# oscillator period, and the pump pulses and window drops from the first edge on.
proc crossings::early_phases {path options held_column} {
    set cycles [dict get $options -cycles]
    set level [dict get $options -flag_threshold]
    set columns [concat [dict get $options -osc] [dict get $options -ref] $held_column \
        [dict get $options -flags] [dict get $options -window]]
    set data [read_wrdata $path [lsort -unique -integer $columns]]
    set times [dict get $data time]

    set reference {}
    foreach edge [edges $times [dict get $data [dict get $options -ref]] [dict get $options -ref_threshold]] {
        if {$edge >= [dict get $options -start]} {
            lappend reference $edge
        }
    }
    set needed [expr {$cycles + 1}]
    if {[llength $reference] < $needed} {
        fail EDGES "$path: [llength $reference] reference edges after the start, need $needed"
    }
    set reference [lrange $reference 0 $cycles]
    set last_hold [expr {[lindex $reference end] + [dict get $options -held_delay]}]
    if {$last_hold > [lindex $times end]} {
        fail EDGES "$path: the run ends before the last held sample at [format %.4g $last_hold] s"
    }
    set oscillator [edges $times [dict get $data [dict get $options -osc]] 0.0]
    if {[llength $oscillator] < 2} {
        fail FLAT "$path: column [dict get $options -osc] never rises through zero"
    }

    set anchor [offset [lindex $reference 0] $oscillator]
    lassign [extremes [cycles $reference $oscillator $anchor]] cycles_min cycles_max
    set phases {}
    set held {}
    foreach edge $reference {
        lappend phases [offset $edge $oscillator $anchor]
        if {$held_column ne ""} {
            lappend held [value_at $times [dict get $data $held_column] [expr {$edge + [dict get $options -held_delay]}]]
        } else {
            lappend held 0.0
        }
    }

    set pump_pulses 0
    foreach column [dict get $options -flags] {
        incr pump_pulses [events $times [dict get $data $column] $level [lindex $reference 0] rise]
    }
    # the window comparator decides in the first hold, so it is judged from the second edge on
    set window_drops 0
    foreach column [dict get $options -window] {
        incr window_drops [events $times [dict get $data $column] $level [lindex $reference 1] fall]
    }
    set period [expr {([lindex $oscillator end] - [lindex $oscillator 0]) / ([llength $oscillator] - 1)}]
    return [dict create phases $phases held $held period $period cycles_min $cycles_min cycles_max $cycles_max \
        pump_pulses $pump_pulses window_drops $window_drops]
}

# Verdict of a run started near lock and judged over its first reference periods after start: the count of
# oscillator cycles in each, and the correction of the phase toward the lock point. The lock point is -lock
# (s, edge minus crossing) where it is known; otherwise it is where the held sample (column -held, read
# -held_delay after each edge) is zero, from a straight-line fit of the held samples against the phases.
proc crossings::correction {path args} {
    set defaults [dict create -cycles 10 -expect 32 -osc 2 -ref 4 -ref_threshold 0.4 -held {} \
        -held_delay 1.5e-9 -start 0.0 -share 0.3333 -flags {} -flag_threshold 0.6 -window {} -lock {}]
    # the held column is needed only where no lock point is given
    set given [expr {[llength $args] % 2 == 0 && [dict exists $args -lock] ? [dict get $args -lock] : ""}]
    set integers {-cycles -expect -osc -ref}
    set numbers {-ref_threshold -held_delay -start -share -flag_threshold}
    if {$given eq ""} {
        lappend integers -held
    } else {
        lappend numbers -lock
    }
    set options [options $defaults $args $integers $numbers]
    set given [dict get $options -lock]
    set run [early_phases $path $options [dict get $options -held]]
    set phases [dict get $run phases]
    set held [dict get $run held]

    # lock point from held = slope * (phase - lock)
    set count [llength $phases]
    set mean_phase [expr {[tcl::mathop::+ {*}$phases] / $count}]
    set mean_held [expr {[tcl::mathop::+ {*}$held] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach phase $phases value $held {
        set covariance [expr {$covariance + ($phase - $mean_phase) * ($value - $mean_held)}]
        set variance [expr {$variance + ($phase - $mean_phase) ** 2}]
    }
    set first [lindex $phases 0]
    set last [lindex $phases end]
    if {$given ne ""} {
        # the phase at the first edge anchors the matching, so the given lock point is folded next to it
        set lock [expr {$first + [wrap [expr {$given - $first}] [dict get $run period]]}]
        set slope 0.0
        set share [expr {$first == $lock ? 0.0 : ($first - $last) / ($first - $lock)}]
    } elseif {$variance < 1e-28 || $covariance == 0} {
        # a phase that hardly moves has no slope to fit, and has made no correction
        set lock $first
        set slope 0.0
        set share 0.0
    } else {
        set slope [expr {$covariance / $variance}]
        set lock [expr {$mean_phase - $mean_held / $slope}]
        if {$first == $lock} {
            set share 0.0
        } else {
            set share [expr {($first - $last) / ($first - $lock)}]
        }
    }

    set expect [dict get $options -expect]
    set locked [expr {[dict get $run cycles_min] == $expect && [dict get $run cycles_max] == $expect
        && $share >= [dict get $options -share] && [dict get $run pump_pulses] == 0 && [dict get $run window_drops] == 0}]
    return [dict create \
        locked $locked \
        cycles_min [dict get $run cycles_min] \
        cycles_max [dict get $run cycles_max] \
        offset_ps [expr {($first - $lock) * 1e12}] \
        moved_ps [expr {($first - $last) * 1e12}] \
        share $share \
        lock_ps [expr {$lock * 1e12}] \
        slope_mv_per_ps [expr {$slope * 1e-9}] \
        pump_pulses [dict get $run pump_pulses] \
        window_drops [dict get $run window_drops]]
}

# Verdict of two runs from the same start, placed -offset_ps either side of the detector's held zero, not
# of the phase the loop settles to (the first file's run on either side). Half their phase difference is the loop's correction, whose magnitude must
# shrink by at least -share of the offset over the judged cycles. Half their sum, from its value at the
# first edge, is the drift that both runs share, and must stay under the offset. The pair must start the
# offset apart to within a third of it, and each run must keep its count, its window and a quiet pump.
proc crossings::pair {first second args} {
    set defaults [dict create -cycles 10 -expect 32 -osc 2 -ref 4 -ref_threshold 0.4 -held {} -held_delay 1.5e-9 \
        -start 0.0 -offset_ps 3.0 -share 0.3333 -flags {} -flag_threshold 0.6 -window {}]
    set integers {-cycles -expect -osc -ref}
    if {[llength $args] % 2 == 0 && [dict exists $args -held] && [dict get $args -held] ne ""} {
        lappend integers -held
    }
    set options [options $defaults $args $integers {-ref_threshold -held_delay -start -offset_ps -share -flag_threshold}]
    set offset [expr {[dict get $options -offset_ps] * 1e-12}]
    if {$offset <= 0} {
        fail USAGE "-offset_ps needs a positive number, not [dict get $options -offset_ps]"
    }
    set one [early_phases $first $options [dict get $options -held]]
    set other [early_phases $second $options [dict get $options -held]]

    # the second run's phases moved by whole periods to lie next to the first's
    set period [dict get $one period]
    set fold [expr {[lindex [dict get $one phases] 0] - [lindex [dict get $other phases] 0]}]
    set fold [expr {$fold - [wrap $fold $period]}]
    set corrections {}
    set sums {}
    foreach a [dict get $one phases] b [dict get $other phases] {
        lappend corrections [expr {($a - $b - $fold) / 2}]
        lappend sums [expr {($a + $b + $fold) / 2}]
    }
    set drift 0.0
    set drifts {}
    foreach sum $sums {
        set moved [expr {$sum - [lindex $sums 0]}]
        lappend drifts $moved
        if {abs($moved) > abs($drift)} {
            set drift $moved
        }
    }
    set start [lindex $corrections 0]
    set end [lindex $corrections end]
    set shrink [expr {(abs($start) - abs($end)) / $offset}]

    lassign [extremes [list [dict get $one cycles_min] [dict get $other cycles_min]]] cycles_min
    lassign [extremes [list [dict get $one cycles_max] [dict get $other cycles_max]]] - cycles_max
    set pump_pulses [expr {[dict get $one pump_pulses] + [dict get $other pump_pulses]}]
    set window_drops [expr {[dict get $one window_drops] + [dict get $other window_drops]}]
    set expect [dict get $options -expect]
    set placed [expr {abs(abs($start) - $offset) <= $offset / 3}]
    set locked [expr {$placed && $shrink >= [dict get $options -share] && abs($drift) < $offset
        && $cycles_min == $expect && $cycles_max == $expect && $pump_pulses == 0 && $window_drops == 0}]
    set scaled {}
    foreach name {corrections drifts} {
        set values {}
        foreach value [set $name] {
            lappend values [expr {$value * 1e12}]
        }
        lappend scaled $values
    }
    return [dict create \
        locked $locked \
        correction_start_ps [expr {$start * 1e12}] \
        correction_end_ps [expr {$end * 1e12}] \
        correction_share $shrink \
        drift_ps [expr {abs($drift) * 1e12}] \
        drift_end_ps [expr {[lindex $drifts end] * 1e12}] \
        corrections_ps [lindex $scaled 0] \
        drifts_ps [lindex $scaled 1] \
        cycles_min $cycles_min \
        cycles_max $cycles_max \
        pump_pulses $pump_pulses \
        window_drops $window_drops \
        held_first [dict get $one held] \
        held_second [dict get $other held]]
}
