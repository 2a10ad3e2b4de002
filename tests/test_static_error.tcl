# Tests of the detector's static error and held swing

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts static_error.tcl]
set cases [file join $here cases static_error]
set command [file join $here .. scripts static_error.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc measure {name} {
    return [static_error::measure [static_error::read_record [case $name]]]
}

proc rounded {result name digits} {
    return [format "%.${digits}f" [dict get $result $name]]
}

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [dict get $options -errorcode]
}

proc run_command {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::command {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

# fits of known records

test lag-3ps {charge zero 3 ps after the held zero, with a 12 mV held offset} -body {
    set result [measure lag_3ps.txt]
    list [rounded $result static_error_ps 3] [rounded $result a_v 4] \
        [rounded $result held_offset_mv 2] [rounded $result charge_peak_fc 2]
} -result {3.000 0.5500 12.00 20.00}

test pulse-width {A tau from the closing pulse width line, 0.5 ns and 1.25 ns} -body {
    list [rounded [measure lag_3ps.txt] a_tau_vns 4] [rounded [measure long_pulse.txt] a_tau_vns 4] \
        [rounded [measure long_pulse.txt] tau_ns 4]
} -result {0.2750 0.4375 1.2500}

test charge-offset {a 1.5 fC offset on 15 fC adds asin(0.1) to a 3 ps lag on the falling zero} -body {
    rounded [measure charge_offset.txt] static_error_ps 3
} -result 5.491

test swapped-sign {charge that rises with the held voltage locks half a cycle away} -body {
    rounded [measure swapped_sign.txt] static_error_ps 3
} -result 78.125

test wrap-and-frequency {held zero at 6.2 rad, lock 0.15 rad later across 2 pi, 6 GHz} -body {
    set result [measure wrap.txt]
    list [rounded $result static_error_ps 3] [rounded $result a_v 4] [rounded $result held_offset_mv 2]
} -result {3.979 0.4500 -20.00}

test harmonic {a third harmonic common to held voltage and charge moves nothing} -body {
    set result [measure harmonic.txt]
    list [rounded $result static_error_ps 3] [rounded $result a_v 4]
} -result {0.000 0.5000}

test fit-sine {amplitude, phase and offset of a sine through four points} -body {
    set phases {0.0 1.5707963267948966 3.141592653589793 4.71238898038469}
    set values {}
    foreach phase $phases {
        lappend values [expr {2.0 * sin($phase - 0.5) + 0.25}]
    }
    lmap value [static_error::fit_sine $phases $values] {format %.6f $value}
} -result {2.000000 0.500000 0.250000}

test wrap-range {angles come back within half a turn} -body {
    lmap angle {0.5 3.5 -3.5 7.0} {format %.4f [static_error::wrap $angle]}
} -result {0.5000 -2.7832 2.7832 0.7168}

test cpu-ticks {1234 user and 56 system ticks at 100 a second} -body {
    format %.2f [static_error::cpu_seconds [case cpu_ticks.txt] 100]
} -result 12.90

# comparator reads after the walk: the logic's code search from 16, each code held, then the
# window bisection at the final code

proc comparator_file {name rows} {
    return [makeFile "# stage code offset_rad held_v trim inside\n[join $rows \n]" $name]
}

# Rows of a search against a trim_cmp that reads high from code flip up, each hold of periods
# reads. The reads of a hold are given by unsettled, a {hold period state} list, where they differ.
proc trim_rows {flip {periods 4} {unsettled {}}} {
    set rows {}
    set code 16
    set bit 16
    set hold 0
    while {$bit >= 1} {
        set high [expr {$code >= $flip}]
        for {set period 1} {$period <= $periods} {incr period} {
            set state $high
            foreach {unsettled_hold unsettled_period unsettled_state} $unsettled {
                if {$unsettled_hold == $hold && $unsettled_period == $period} {
                    set state $unsettled_state
                }
            }
            set stage [expr {$period < $periods ? "hold" : "trim"}]
            lappend rows [list $stage $code 0 0.001 $state 1]
        }
        if {$high} {
            incr code -$bit
        }
        set bit [expr {$bit / 2}]
        if {$bit >= 1} {
            incr code $bit
        }
        incr hold
    }
    return $rows
}

proc window_rows {} {
    return {
        {zero 11 0.0 0.0010 0 1}
        {window 11 0.5236 0.2200 0 0}
        {window 11 0.2618 0.1139 0 1}
        {zero 11 0.0 0.0010 0 1}
        {window 11 0.4581 0.1950 0 1}
        {window 11 -0.5236 -0.2200 0 0}
        {window 11 -0.1309 -0.0576 0 0}
        {zero 11 0.0 0.0010 0 1}
        {window 11 -0.1963 -0.0859 0 1}
        {window 11 -0.2618 -0.1139 0 0}
    }
}

proc comparators {name rows} {
    return [static_error::read_comparators [comparator_file $name $rows]]
}

proc search {name rows} {
    return [static_error::trim_search [dict get [comparators $name $rows] trim]]
}

test trim-search-known {trim_cmp high from code 12 up: the search reads 16 8 12 10 11 and ends at 11, below the flip} -body {
    set reads [dict get [comparators flip12.txt [concat [trim_rows 12] [window_rows]]] trim]
    list [lmap read $reads {lindex $read 0}] [static_error::trim_search $reads]
} -result {{16 8 12 10 11} {11 1 0}}

test trim-search-sense {trim_cmp high clears the bit under test, low keeps it} -body {
    list [static_error::trim_search {{16 1} {8 0} {12 1} {10 0} {11 0}}] \
        [static_error::trim_search {{16 0} {24 1} {20 1} {18 0} {19 0}}]
} -result {{11 1 0} {19 1 0}}

test trim-search-ends {high at every code ends at 0, low at every code at 31, both in CALFAIL} -body {
    list [search all_high.txt [trim_rows 0]] [search all_low.txt [trim_rows 32]]
} -result {{0 0 1} {31 0 1}}

test trim-search-inner-ends {flips at codes 2 and 31 end at codes 1 and 30, which lock} -body {
    list [search flip2.txt [trim_rows 2]] [search flip31.txt [trim_rows 31]]
} -result {{1 1 0} {30 1 0}}

test trim-search-holds {every hold period is read, and only the last one decides} -body {
    set reads [dict get [comparators holds.txt [trim_rows 12 32]] trim]
    list [llength $reads] [lmap read $reads {llength [lindex $read 2]}] [static_error::trim_search $reads]
} -result {5 {31 31 31 31 31} {11 1 0}}

test trim-unsettled {holds whose reads after the first period differ from the deciding read} -body {
    set settled [dict get [comparators settled.txt [trim_rows 12 32]] trim]
    set first [dict get [comparators first.txt [trim_rows 12 32 {0 1 0 3 1 1}]] trim]
    set late [dict get [comparators late.txt [trim_rows 12 32 {0 2 0 2 31 0 4 16 1}]] trim]
    list [static_error::trim_unsettled $settled] [static_error::trim_unsettled $first] \
        [static_error::trim_unsettled $late] [static_error::trim_search $late]
} -result {0 0 3 {11 1 0}}

test window-after-inside {reads after an outside read are left out, so a latch that holds outside longer moves nothing} -body {
    set reads {{0.0 1} {0.30 0} {0.15 0} {0.0 1} {0.15 1} {0.0 1} {0.22 0} {0.0 1} {-0.18 1} {-0.30 0} {-0.08 0}}
    list [static_error::after_inside $reads] \
        [lmap value [static_error::window_thresholds [static_error::after_inside $reads]] {format %.3f $value}]
} -result {{{0.30 0} {0.15 1} {0.0 1} {0.22 0} {-0.18 1} {-0.30 0}} {0.185 -0.240}}

test window-known {thresholds at +0.2075 and -0.0999 V from reads in either order} -body {
    set reads {{0.0010 1} {0.2200 0} {0.1950 1} {-0.2200 0} {-0.0859 1} {-0.1139 0} {0.1139 1}}
    list [lmap value [static_error::window_thresholds $reads] {format %.4f $value}] \
        [lmap value [static_error::window_thresholds [lreverse $reads]] {format %.4f $value}]
} -result {{0.2075 -0.0999} {0.2075 -0.0999}}

test window-record {the record's reads after an inside read give +0.2075 and -0.0999 V} -body {
    set reads [dict get [comparators window.txt [concat [trim_rows 11] [window_rows]]] window]
    lmap value [static_error::window_thresholds [static_error::after_inside $reads]] {format %.4f $value}
} -result {0.2075 -0.0999}

# bad input

test trim-order {deciding reads out of the search's order fail} -body {
    list [error_code {static_error::trim_search {{16 1} {24 0} {20 0} {22 0} {23 0}}}] \
        [catch {static_error::trim_search {{16 1} {8 0} {12 1} {11 0} {10 0}}} message] $message
} -result {{STATIC_ERROR ORDER} 1 {deciding read 4 is at code 11, where the search from 16 reads code 10}}

test trim-order-first {a search that starts below 16 fails} -body {
    error_code {static_error::trim_search {{8 0} {12 1} {10 0} {11 0} {11 0}}}
} -result {STATIC_ERROR ORDER}

test trim-short {four deciding reads are too few, and none at all too} -body {
    list [error_code {static_error::trim_search {{16 1} {8 0} {12 1} {10 0}}}] \
        [error_code {search window_only.txt [window_rows]}]
} -result {{STATIC_ERROR SHORT} {STATIC_ERROR SHORT}}

test trim-extra-read {a sixth deciding read, such as one more at code 0, fails} -body {
    error_code {static_error::trim_search {{16 1} {8 1} {4 1} {2 1} {1 1} {0 1}}}
} -result {STATIC_ERROR TRIM}

test trim-broken-hold {a window read within a hold fails} -body {
    set rows [trim_rows 12]
    error_code {comparators broken.txt [linsert $rows 2 {window 16 0.3 0.12 1 0}]}
} -result {STATIC_ERROR TRIM}

test trim-hold-code {a hold whose code changes before its deciding read fails} -body {
    set rows [trim_rows 12]
    error_code {comparators hold_code.txt [lreplace $rows 2 2 {trim 8 0 0.001 1 1}]}
} -result {STATIC_ERROR TRIM}

test trim-open-hold {a record that ends within a hold fails} -body {
    error_code {comparators open_hold.txt [lrange [trim_rows 12] 0 end-1]}
} -result {STATIC_ERROR SHORT}

test window-one-side {win_out never outside on the negative side fails} -body {
    set reads {{0.22 0} {0.11 1} {-0.11 1} {-0.22 1}}
    error_code {static_error::window_thresholds $reads}
} -result {STATIC_ERROR WINDOW_RANGE}

test window-one-side-inside {win_out never inside on the positive side fails} -body {
    set reads {{0.22 0} {0.11 0} {-0.11 1} {-0.22 0}}
    list [error_code {static_error::window_thresholds $reads}] [catch {static_error::window_thresholds $reads} message] $message
} -result {{STATIC_ERROR WINDOW_RANGE} 1 {win_out reads only outside on the positive side of the held zero}}

test window-not-monotonic {win_out inside beyond an outside read fails} -body {
    set reads {{0.10 0} {0.15 1} {0.22 0} {-0.1 1} {-0.2 0}}
    error_code {static_error::window_thresholds $reads}
} -result {STATIC_ERROR WINDOW}

test comparators-garbled {a comparator row with a word for its trim state or an unknown stage fails} -body {
    list [error_code {comparators garbled_reads.txt {{trim 16 0 0.001 high 1}}}] \
        [error_code {comparators garbled_stage.txt {{settle 16 0 0.001 1 1}}}] \
        [error_code {comparators garbled_short.txt {{hold 16 0 0.001 1}}}]
} -result {{STATIC_ERROR GARBLED} {STATIC_ERROR GARBLED} {STATIC_ERROR GARBLED}}

test comparators-bad-code {hold and trim rows with code 32 or 11.5 fail} -body {
    list [error_code {comparators bad_code.txt {{trim 32 0 0.001 1 1}}}] \
        [error_code {comparators bad_hold.txt {{hold 11.5 0 0.001 1 1}}}]
} -result {{STATIC_ERROR GARBLED} {STATIC_ERROR GARBLED}}

test comparators-missing {a missing comparator record fails} -body {
    error_code {static_error::read_comparators [case no_such_file.txt]}
} -result {STATIC_ERROR MISSING}


test missing-file {a missing record fails} -body {
    error_code {static_error::read_record [case no_such_file.txt]}
} -result {STATIC_ERROR MISSING}

test garbled-row {a line that is not a cycle row fails} -body {
    error_code {static_error::read_record [case garbled.txt]}
} -result {STATIC_ERROR GARBLED}

test no-frequency {a record without the oscillator frequency fails} -body {
    error_code {static_error::read_record [case no_frequency.txt]}
} -result {STATIC_ERROR GARBLED}

test bad-width {a pulse width line without a number fails} -body {
    error_code {static_error::read_record [case bad_tau.txt]}
} -result {STATIC_ERROR GARBLED}

test short-record {five cycles are too few} -body {
    error_code {static_error::read_record [case short.txt]}
} -result {STATIC_ERROR SHORT}

test bunched-phases {phases all in one place cannot be fitted} -body {
    error_code {measure bunched.txt}
} -result {STATIC_ERROR SINGULAR}

test no-lock {charge that never crosses zero fails} -body {
    error_code {measure no_lock.txt}
} -result {STATIC_ERROR NO_LOCK}

test cpu-garbled {a tick file without two numbers fails} -body {
    error_code {static_error::cpu_seconds [case cpu_garbled.txt] 100}
} -result {STATIC_ERROR GARBLED}

# command line

proc run_case {record {comparator_rows {}} {ticks cpu_ticks.txt}} {
    if {$comparator_rows eq ""} {
        set comparator_rows [concat [trim_rows 12] [window_rows]]
    }
    return [run_command [case $record] [comparator_file command_reads.txt $comparator_rows] [case $ticks]]
}

proc printed {output} {
    set figures {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            lappend figures $name
            if {[string match trim_* $name] || $name in {window_v cpu_s}} {
                lappend figures $value
            }
        }
    }
    return $figures
}

test command-output {the command prints the figures as name = number and exits 0} -body {
    lassign [run_case lag_3ps.txt] status output
    list $status [printed $output]
} -result {0 {static_error_ps a_v held_offset_mv charge_peak_fc tau_ns a_tau_vns trim_code 11 trim_flips 1 trim_calfail 0 trim_unsettled 0 window_found window_v 0.1537 window_high_v window_low_v cpu_s 12.9}}

test command-unsettled {two unsettled holds are counted and leave the code as it is} -body {
    lassign [run_case lag_3ps.txt [concat [trim_rows 12 32 {1 5 1 2 30 0}] [window_rows]]] status output
    list $status [regexp -line {^trim_code = 11$} $output] [regexp -line {^trim_unsettled = 2$} $output]
} -result {0 1 1}

test command-failure {a garbled record exits 1 and names the line} -body {
    lassign [run_case garbled.txt] status output
    list $status [string match "*line 7 is not a cycle row*" $output]
} -result {1 1}

test command-no-width {a record without the pulse width exits 1} -body {
    lassign [run_case no_tau.txt] status output
    list $status [string match "*no pulse width*" $output]
} -result {1 1}

test command-missing {a missing record exits 1} -body {
    lindex [run_case no_such_file.txt] 0
} -result 1

test command-no-flip {a search that reads low at every code keeps the static error and prints code 31 in CALFAIL} -body {
    lassign [run_case lag_3ps.txt [concat [trim_rows 32] [window_rows]]] status output
    list $status [regexp -line {^static_error_ps = } $output] [regexp -line {^trim_code = 31$} $output] \
        [regexp -line {^trim_flips = 0$} $output] [regexp -line {^trim_calfail = 1$} $output]
} -result {0 1 1 1 1}

test command-calfail-zero {a search that reads high at every code prints code 0 in CALFAIL} -body {
    lassign [run_case lag_3ps.txt [concat [trim_rows 0] [window_rows]]] status output
    list $status [regexp -line {^trim_code = 0$} $output] [regexp -line {^trim_flips = 0$} $output] \
        [regexp -line {^trim_calfail = 1$} $output]
} -result {0 1 1 1}

test command-no-window {a window comparator outside on a whole side keeps the static error and prints window_found = 0} -body {
    set rows [concat [trim_rows 12] {
        {zero 11 0.0 0.0010 0 1}
        {window 11 0.5236 0.2200 0 0}
        {window 11 0.2618 0.1139 0 1}
        {zero 11 0.0 0.0010 0 1}
        {window 11 -0.5236 -0.2200 0 0}
        {zero 11 0.0 0.0010 0 1}
        {window 11 -0.1309 -0.0576 0 0}
    }]
    lassign [run_case lag_3ps.txt $rows] status output
    list $status [regexp -line {^static_error_ps = } $output] [regexp -line {^trim_code = 11$} $output] \
        [regexp -line {^window_found = 0$} $output] [regexp {window_v} $output] \
        [string match "*only outside on the negative side*" $output]
} -result {0 1 1 1 0 1}

test command-order {a trim search out of order fails the run and prints no figure} -body {
    lassign [run_case lag_3ps.txt [concat {{trim 16 0 0.001 0 1} {trim 8 0 0.001 0 1} {trim 12 0 0.001 0 1}
        {trim 14 0 0.001 0 1} {trim 15 0 0.001 0 1}} [window_rows]]] status output
    list $status [regexp {static_error_ps} $output] [string match "*deciding read 2 is at code 8*" $output]
} -result {1 0 1}

test command-garbled-reads {a garbled comparator record fails the run} -body {
    lassign [run_case lag_3ps.txt [concat [trim_rows 12] {{window 11 0.5236 0.2200 0 outside}}]] status output
    list $status [regexp {static_error_ps} $output] [string match "*is not a comparator read*" $output]
} -result {1 0 1}

test command-missing-reads {a missing comparator record fails the run} -body {
    lassign [run_command [case lag_3ps.txt] [case no_such_reads.txt] [case cpu_ticks.txt]] status output
    list $status [string match "*cannot read*no_such_reads.txt*" $output]
} -result {1 1}

test command-no-ticks {a missing tick file exits 1, never cpu_s = 0} -body {
    lassign [run_case lag_3ps.txt {} no_such_ticks.txt] status output
    list $status [regexp {cpu_s} $output] [string match "*cannot read*" $output]
} -result {1 0 1}

test command-garbled-ticks {a garbled tick file exits 1} -body {
    lindex [run_case lag_3ps.txt {} cpu_garbled.txt] 0
} -result 1

test command-usage {one or two arguments are a usage error} -body {
    lindex [run_command [case lag_3ps.txt]] 0
} -result 1

cleanupTests
