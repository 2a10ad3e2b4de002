# Static phase error and held swing from the detector bench's per-cycle record

namespace eval static_error {
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable pi [expr {acos(-1)}]
}

proc static_error::fail {code message} {
    return -code error -errorcode [list STATIC_ERROR $code] $message
}

# The record has a "# fosc_hz F" line, one row a reference cycle (cycle, sampling phase in
# radians, held differential voltage and net charge into vctrl over the cycle) and a closing
# "# tau_s T" line with the mean pulse width.
proc static_error::read_record {path} {
    variable number

    if {![file readable $path]} {
        fail MISSING "cannot read $path: no such file or not readable"
    }
    set row_pattern "^\\s*$number\\s+$number\\s+$number\\s+$number\\s*\$"
    set fosc {}
    set tau {}
    set phases {}
    set held {}
    set charges {}
    set line_number 0

    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq ""} {
                continue
            }
            if {[regexp "^#\\s*fosc_hz\\s+($number)\\s*\$" $line -> value]} {
                set fosc $value
                continue
            }
            if {[regexp "^#\\s*tau_s\\s+($number)\\s*\$" $line -> value]} {
                set tau $value
                continue
            }
            if {[regexp {^#\s*tau_s} $line]} {
                fail GARBLED "$path line $line_number is not a pulse width: $line"
            }
            if {[string match "#*" [string trimleft $line]]} {
                continue
            }
            if {![regexp $row_pattern $line]} {
                fail GARBLED "$path line $line_number is not a cycle row: $line"
            }
            lassign $line cycle phase voltage charge
            lappend phases [expr {double($phase)}]
            lappend held [expr {double($voltage)}]
            lappend charges [expr {double($charge)}]
        }
    } finally {
        close $channel
    }

    if {$fosc eq "" || $fosc <= 0} {
        fail GARBLED "$path gives no oscillator frequency (# fosc_hz line)"
    }
    if {[llength $phases] < 8} {
        fail SHORT "$path has [llength $phases] cycle rows, and the fits need at least 8"
    }
    set record [dict create fosc [expr {double($fosc)}] phases $phases held $held charges $charges]
    if {$tau ne ""} {
        if {$tau <= 0} {
            fail GARBLED "$path gives a pulse width of $tau s"
        }
        dict set record tau [expr {double($tau)}]
    }
    return $record
}

proc static_error::wrap {angle} {
    variable pi
    set turns [expr {floor(($angle + $pi) / (2 * $pi))}]
    return [expr {$angle - 2 * $pi * $turns}]
}

# Least squares of values = a sin(phase) + b cos(phase) + c, returned as
# {amplitude phase offset} of amplitude * sin(phase - phase0) + offset.
proc static_error::fit_sine {phases values} {
    set sums [lrepeat 9 0.0]
    set right [lrepeat 3 0.0]
    foreach phase $phases value $values {
        set basis [list [expr {sin($phase)}] [expr {cos($phase)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $basis $i] * $value}]
            for {set j 0} {$j < 3} {incr j} {
                set k [expr {3 * $i + $j}]
                lset sums $k [expr {[lindex $sums $k] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $sums $right] a b c
    set amplitude [expr {hypot($a, $b)}]
    return [list $amplitude [expr {atan2(-$b, $a)}] $c]
}

# Gaussian elimination with partial pivoting on a 3x3 system given row by row.
proc static_error::solve3 {matrix right} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [concat [lrange $matrix [expr {3 * $i}] [expr {3 * $i + 2}]] [lindex $right $i]]
    }
    set scale 0.0
    foreach value $matrix {
        set scale [expr {max($scale, abs($value))}]
    }

    for {set column 0} {$column < 3} {incr column} {
        set best $column
        for {set i [expr {$column + 1}]} {$i < 3} {incr i} {
            if {abs([lindex $rows $i $column]) > abs([lindex $rows $best $column])} {
                set best $i
            }
        }
        if {abs([lindex $rows $best $column]) <= 1e-9 * $scale} {
            fail SINGULAR "the sampling phases do not spread over the cycle, so no sine can be fitted"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $best]
        lset rows $best $swap

        set pivot [lindex $rows $column $column]
        for {set i 0} {$i < 3} {incr i} {
            if {$i == $column} {
                continue
            }
            set factor [expr {[lindex $rows $i $column] / $pivot}]
            for {set j $column} {$j < 4} {incr j} {
                lset rows $i $j [expr {[lindex $rows $i $j] - $factor * [lindex $rows $column $j]}]
            }
        }
    }

    set solution {}
    for {set i 0} {$i < 3} {incr i} {
        lappend solution [expr {[lindex $rows $i 3] / [lindex $rows $i $i]}]
    }
    return $solution
}

# The loop settles where the charge per cycle crosses zero going down: a phase above the lock
# point must pull vctrl down. With charge = Q sin(phase - phase_q) + Q0 and Q > 0 that zero is at
# phase_q + pi + asin(Q0 / Q).
proc static_error::lock_phase {charge_fit} {
    variable pi
    lassign $charge_fit amplitude phase offset
    if {$amplitude <= abs($offset)} {
        fail NO_LOCK [format "the charge per cycle never crosses zero (sine %.3g C, offset %.3g C)" \
            $amplitude $offset]
    }
    return [wrap [expr {$phase + $pi + asin($offset / $amplitude)}]]
}

proc static_error::measure {record} {
    variable pi
    set phases [dict get $record phases]
    lassign [fit_sine $phases [dict get $record held]] held_amplitude phase0 held_offset
    if {$held_amplitude < 1e-3} {
        fail NO_SIGNAL [format "the held voltage hardly moves with the sampling phase (%.3g V)" $held_amplitude]
    }
    set charge_fit [fit_sine $phases [dict get $record charges]]
    set phase_lock [lock_phase $charge_fit]
    set omega [expr {2 * $pi * [dict get $record fosc]}]

    set result [dict create \
        static_error_ps [expr {abs([wrap [expr {$phase_lock - $phase0}]]) / $omega * 1e12}] \
        a_v $held_amplitude \
        held_offset_mv [expr {$held_offset * 1e3}] \
        charge_peak_fc [expr {[lindex $charge_fit 0] * 1e15}]]
    if {[dict exists $record tau]} {
        set tau [dict get $record tau]
        dict set result tau_ns [expr {$tau * 1e9}]
        dict set result a_tau_vns [expr {$held_amplitude * $tau * 1e9}]
    }
    return $result
}

# The comparator record has one row a read: stage, pulse-width code, phase offset from the held
# zero (rad), held voltage, trim_cmp and win_out (0 or 1), in the order of the reads. The stages are
# walk, hold (a period of a trim hold that does not decide), trim (the last period of a hold, which
# decides), zero (a period at the held zero after the search) and window. Every row counts as a
# window read. Returns the deciding reads as {code state hold_states}, with the hold's earlier reads
# in order, and the window reads as {held inside}.
proc static_error::read_comparators {path} {
    variable number
    if {![file readable $path]} {
        fail MISSING "cannot read $path: no such file or not readable"
    }
    set row_pattern "^\\s*(walk|hold|trim|zero|window)\\s+($number)\\s+($number)\\s+($number)\\s+(\[01\])\\s+(\[01\])\\s*\$"
    set trim {}
    set window {}
    set hold_code {}
    set hold_states {}
    set line_number 0
    set channel [open $path r]
    try {
        while {[gets $channel line] >= 0} {
            incr line_number
            if {[string trim $line] eq "" || [string match "#*" [string trimleft $line]]} {
                continue
            }
            if {![regexp $row_pattern $line -> stage code offset held trim_state inside]} {
                fail GARBLED "$path line $line_number is not a comparator read: $line"
            }
            if {$stage in {hold trim}} {
                if {$code != round($code) || $code < 0 || $code > 31} {
                    fail GARBLED "$path line $line_number has no pulse-width code from 0 to 31: $line"
                }
                set code [expr {int(round($code))}]
                if {$hold_code ne "" && $code != $hold_code} {
                    fail TRIM "$path line $line_number reads code $code within the hold of code $hold_code"
                }
                if {$stage eq "hold"} {
                    set hold_code $code
                    lappend hold_states $trim_state
                } else {
                    lappend trim [list $code $trim_state $hold_states]
                    set hold_code {}
                    set hold_states {}
                }
            } elseif {$hold_code ne ""} {
                fail TRIM "$path line $line_number is a $stage read within the hold of code $hold_code"
            }
            lappend window [list [expr {double($held)}] $inside]
        }
    } finally {
        close $channel
    }
    if {$hold_code ne ""} {
        fail SHORT "$path ends within the hold of code $hold_code, before its deciding read"
    }
    return [dict create trim $trim window $window]
}

# The logic's gain-trim search from the deciding reads, {code state ...} in the order read. Code 16
# is read first with bit 4 under test; trim_cmp high means the code is too large, so the bit is
# cleared, and then the next lower bit is set and read. The code after the fifth decision is final,
# and the sequencer stops in CALFAIL at 0 or 31. Returns {code flips calfail}, flips 1 if trim_cmp
# read both states over the search.
proc static_error::trim_search {reads} {
    if {[llength $reads] < 5} {
        fail SHORT "the trim search has [llength $reads] deciding reads, and it takes 5"
    }
    if {[llength $reads] > 5} {
        fail TRIM "the trim search has [llength $reads] deciding reads, more than its 5"
    }
    set code 16
    set bit 16
    set states {}
    set number 0
    foreach read $reads {
        lassign $read read_code state
        incr number
        if {$read_code != $code} {
            fail ORDER "deciding read $number is at code $read_code, where the search from 16 reads code $code"
        }
        lappend states $state
        if {$state} {
            incr code -$bit
        }
        set bit [expr {$bit / 2}]
        if {$bit >= 1} {
            incr code $bit
        }
    }
    set flips [expr {1 in $states && 0 in $states}]
    set calfail [expr {$code == 0 || $code == 31}]
    return [list $code $flips $calfail]
}

# Holds in which a read after the first period differs from the deciding read. The first period
# is left out because the code changes just before its sample.
proc static_error::trim_unsettled {reads} {
    set count 0
    foreach read $reads {
        lassign $read code state hold_states
        foreach hold_state [lrange $hold_states 1 end] {
            if {$hold_state != $state} {
                incr count
                break
            }
        }
    }
    return $count
}

# The window comparator's latch remembers its last decision, so only the reads that follow an
# inside read count for the thresholds: the loop meets the window's edges from inside.
proc static_error::after_inside {reads} {
    set kept {}
    set previous {}
    foreach read $reads {
        if {$previous ne "" && [lindex $previous 1]} {
            lappend kept $read
        }
        set previous $read
    }
    return $kept
}

# Window comparator thresholds from {held inside} reads: on each side of zero, halfway between
# the largest held voltage read inside and the smallest read outside. Returns {high low}, the
# positive and the negative threshold (V).
proc static_error::window_thresholds {reads} {
    set thresholds {}
    foreach side {1 -1} name {positive negative} {
        set inside_max {}
        set outside_min {}
        foreach read $reads {
            lassign $read held inside
            set value [expr {$side * $held}]
            if {$value <= 0} {
                continue
            }
            if {$inside} {
                if {$inside_max eq "" || $value > $inside_max} {
                    set inside_max $value
                }
            } elseif {$outside_min eq "" || $value < $outside_min} {
                set outside_min $value
            }
        }
        if {$inside_max eq "" || $outside_min eq ""} {
            set seen [expr {$inside_max eq "" ? "outside" : "inside"}]
            fail WINDOW_RANGE "win_out reads only $seen on the $name side of the held zero"
        }
        if {$inside_max > $outside_min} {
            fail WINDOW [format "win_out reads inside at %.4f V beyond an outside read at %.4f V on the %s side" \
                [expr {$side * $inside_max}] [expr {$side * $outside_min}] $name]
        }
        lappend thresholds [expr {0.5 * $side * ($inside_max + $outside_min)}]
    }
    return $thresholds
}

# ngspice's rusage gives wall time only, so the deck copies its own user and system ticks from
# /proc into a file of its own.
proc static_error::cpu_seconds {path ticks_per_second} {
    variable number
    if {![file readable $path]} {
        fail MISSING "cannot read $path: no such file or not readable"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp "^($number)\\s+($number)\$" $text -> user system]} {
        fail GARBLED "$path does not hold two tick counts: $text"
    }
    return [expr {($user + $system) / double($ticks_per_second)}]
}

proc static_error::main {arguments} {
    global env
    if {[llength $arguments] == 3} {
        lassign $arguments record_path comparator_path cpu_path
    } elseif {[llength $arguments] == 0} {
        set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
        set record_path [file join $folder detector_cycles.txt]
        set comparator_path [file join $folder detector_comparators.txt]
        set cpu_path [file join $folder detector_cpu.txt]
    } else {
        fail USAGE "usage: static_error.tcl ?cycles comparators ticks? (default: the files in \$SIGNOFF_DIR)"
    }

    set record [read_record $record_path]
    if {![dict exists $record tau]} {
        fail MISSING "$record_path gives no pulse width (# tau_s line)"
    }
    set result [measure $record]
    set comparators [read_comparators $comparator_path]
    lassign [trim_search [dict get $comparators trim]] trim_code trim_flips trim_calfail
    set unsettled [trim_unsettled [dict get $comparators trim]]
    # A window comparator that reads only one way on a side, its threshold beyond the reads, keeps
    # the static error, which is measured without it, and says so.
    set window_found 1
    if {[catch {window_thresholds [after_inside [dict get $comparators window]]} thresholds options]} {
        if {[dict get $options -errorcode] ne {STATIC_ERROR WINDOW_RANGE}} {
            return -options $options $thresholds
        }
        set window_found 0
        set no_window $thresholds
    } else {
        lassign $thresholds window_high window_low
    }
    if {[catch {exec getconf CLK_TCK} ticks_per_second] || ![string is integer -strict $ticks_per_second]} {
        fail MISSING "getconf CLK_TCK gives no clock tick rate: $ticks_per_second"
    }
    set cpu [cpu_seconds $cpu_path $ticks_per_second]

    puts [format "static_error_ps = %.3f" [dict get $result static_error_ps]]
    puts [format "a_v = %.4f" [dict get $result a_v]]
    puts [format "held_offset_mv = %.2f" [dict get $result held_offset_mv]]
    puts [format "charge_peak_fc = %.2f" [dict get $result charge_peak_fc]]
    puts [format "tau_ns = %.4f" [dict get $result tau_ns]]
    puts [format "a_tau_vns = %.4f" [dict get $result a_tau_vns]]
    puts [format "trim_code = %d" $trim_code]
    puts [format "trim_flips = %d" $trim_flips]
    puts [format "trim_calfail = %d" $trim_calfail]
    puts [format "trim_unsettled = %d" $unsettled]
    puts [format "window_found = %d" $window_found]
    if {$window_found} {
        puts [format "window_v = %.4f" [expr {0.5 * ($window_high - $window_low)}]]
        puts [format "window_high_v = %.4f" $window_high]
        puts [format "window_low_v = %.4f" $window_low]
    } else {
        puts "window: $no_window"
    }
    puts [format "cpu_s = %.1f" $cpu]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {static_error::main $argv} message]} {
        puts stderr "static_error: $message"
        exit 1
    }
}
