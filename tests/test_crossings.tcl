# Tests of the crossing and lock measurements

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts crossings.tcl]
set cases [file join $here cases crossings]
set command [file join $here .. scripts lock_verdict.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc verdict {name args} {
    return [crossings::verdict [case $name] {*}$args]
}

# Linear interpolation of the sampled sines is good to about 0.05 ps, so a figure within 0.1 ps
# of its expected value is shown as that value.
proc figures {result args} {
    set values {}
    foreach {name expected} $args {
        set value [dict get $result $name]
        if {abs($value - $expected) <= 0.1} {
            lappend values $expected
        } else {
            lappend values $value
        }
    }
    return $values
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

# crossings of known signals

test reference-rising-edges {rising reference edges at mid swing, not the falling ones} -body {
    set data [crossings::read_wrdata [case sine.txt] {4}]
    set result {}
    foreach time [crossings::edges [dict get $data time] [dict get $data 4] 0.4] {
        lappend result [format %.4f [expr {$time * 1e9}]]
    }
    set result
} -result {1.0105 6.0105 11.0105 16.0105 21.0105}

test reference-falling-edges {falling edges come 2 ns after the rising ones} -body {
    set data [crossings::read_wrdata [case sine.txt] {4}]
    set result {}
    foreach time [crossings::edges [dict get $data time] [dict get $data 4] 0.4 fall] {
        lappend result [format %.4f [expr {$time * 1e9}]]
    }
    set result
} -result {3.0105 8.0105 13.0105 18.0105}

test oscillator-rising-crossings {800 MHz crossings every 1.25 ns, 40 ps ahead of the edges} -body {
    set data [crossings::read_wrdata [case sine.txt] {2}]
    set crossings [crossings::edges [dict get $data time] [dict get $data 2] 0.0]
    set result [llength $crossings]
    foreach time [lrange $crossings 0 2] expected {970.5 2220.5 3470.5} {
        lappend result [expr {abs($time * 1e12 - $expected) <= 0.1 ? $expected : $time * 1e12}]
    }
    set result
} -result {17 970.5 2220.5 3470.5}

test offset-sign {a crossing before the edge gives a positive phase} -body {
    list [crossings::offset 10.0 {5.0 9.5 12.0}] [crossings::offset 10.0 {8.0 10.25 15.0}]
} -result {0.5 -0.25}

test extremes-both-orders {the lowest and highest values, whatever their order} -body {
    list [crossings::extremes {3 -1 7 2}] [crossings::extremes {7 2 -1 3}] [crossings::extremes {4}]
} -result {{-1 7} {-1 7} {4 4}}

# verdicts

test sine-locked {four cycles a period at a steady 40 ps phase} -body {
    set result [verdict sine.txt -expect 4 -cycles 3 -flags {6}]
    concat [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max] \
        [figures $result phase_spread_ps 0 phase_initial_ps 40 phase_final_ps 40] [dict get $result pump_pulses]
} -result {1 4 4 0 40 40 0}

test sine-wrong-count {the same run does not lock when 8 cycles are expected} -body {
    dict get [verdict sine.txt -expect 8 -cycles 3 -flags {6}] locked
} -result 0

test count-33-then-31 {one period of 33 cycles, then one of 31} -body {
    set result [verdict count_33_31.txt -cycles 3 -flags {}]
    concat [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max]
} -result {0 31 33}

test count-31-then-33 {one period of 31 cycles, then one of 33} -body {
    set result [verdict count_31_33.txt -cycles 3 -flags {}]
    concat [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max]
} -result {0 31 33}

test count-last-period {only the judged periods count} -body {
    set short [verdict count_33_31.txt -cycles 1 -flags {}]
    set long [verdict count_31_33.txt -cycles 1 -flags {}]
    list [dict get $short cycles_max] [dict get $long cycles_min]
} -result {31 33}

test straddle {crossings 0.5 ps either side of the edges still count 32 cycles} -body {
    set result [verdict straddle.txt -cycles 2 -flags {}]
    concat [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max] \
        [figures $result phase_initial_ps -0.5 phase_final_ps -0.5 phase_spread_ps 1.0]
} -result {1 32 32 -0.5 -0.5 1.0}

test half-period {a lock point half an oscillator period from the edges neither flips nor miscounts} -body {
    set result [verdict half_period.txt -cycles 2 -flags {}]
    concat [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max] \
        [figures $result phase_initial_ps 77.625 phase_final_ps 77.625 phase_spread_ps 1.0]
} -result {1 32 32 77.625 77.625 1.0}

test ramp-up {phase rising 0.5 ps a period from -20 ps} -body {
    set result [verdict ramp_up.txt -expect 4 -cycles 3 -flags {}]
    concat [dict get $result locked] [figures $result phase_initial_ps -20 phase_final_ps -18 phase_spread_ps 1.5]
} -result {1 -20 -18 1.5}

test ramp-down {phase falling 0.5 ps a period from +20 ps} -body {
    set result [verdict ramp_down.txt -expect 4 -cycles 3 -flags {}]
    concat [dict get $result locked] [figures $result phase_initial_ps 20 phase_final_ps 18 phase_spread_ps 1.5]
} -result {1 20 18 1.5}

test ramp-spread-limit {a 1.5 ps spread fails a 1.4 ps limit in either direction} -body {
    list [dict get [verdict ramp_up.txt -expect 4 -cycles 3 -flags {} -spread_ps 1.4] locked] \
        [dict get [verdict ramp_down.txt -expect 4 -cycles 3 -flags {} -spread_ps 1.4] locked]
} -result {0 0}

test flag-pulse-in-window {a flag pulse inside the window counts once} -body {
    set result [verdict sine.txt -expect 4 -cycles 3 -flags {8}]
    list [dict get $result locked] [dict get $result pump_pulses]
} -result {0 1}

test flag-pulse-before-window {a pulse that ended before the window does not count} -body {
    dict get [verdict sine.txt -expect 4 -cycles 2 -flags {8}] pump_pulses
} -result 0

test flag-high-at-start {a sticky flag already high counts once} -body {
    list [dict get [verdict sine.txt -expect 4 -cycles 3 -flags {10}] pump_pulses] \
        [dict get [verdict sine.txt -expect 4 -cycles 3 -flags {6 8 10}] pump_pulses]
} -result {1 2}

test window-column {a window signal must stay high through the window} -body {
    list [dict get [verdict sine.txt -expect 4 -cycles 3 -flags {} -window {10}] window_drops] \
        [dict get [verdict sine.txt -expect 4 -cycles 3 -flags {} -window {6}] locked]
} -result {0 0}

test header-single-scale {header line and one time column} -body {
    set result [verdict header.txt -expect 4 -cycles 2 -osc 2 -ref 3 -flags {}]
    concat [dict get $result locked] [dict get $result cycles_max] [figures $result phase_final_ps 40]
} -result {1 4 40}

# bad input

test missing-file {a missing file fails} -body {
    error_code {verdict no_such_file.txt}
} -result {CROSSINGS MISSING}

test garbled-line {a line that is not numbers fails} -body {
    error_code {crossings::read_wrdata [case garbled.txt] {2 4}}
} -result {CROSSINGS GARBLED}

test ragged-line {a short line fails} -body {
    error_code {crossings::read_wrdata [case ragged.txt] {2 4}}
} -result {CROSSINGS GARBLED}

test no-rows {a header without data fails} -body {
    error_code {crossings::read_wrdata [case empty.txt] {2 4}}
} -result {CROSSINGS EMPTY}

test column-beyond-file {a column the file does not have fails} -body {
    error_code {verdict sine.txt -expect 4 -cycles 3 -flags {12}}
} -result {CROSSINGS EMPTY}

test too-few-edges {20 cycles need 21 reference edges} -body {
    error_code {verdict sine.txt}
} -result {CROSSINGS EDGES}

test flat-oscillator {an oscillator column that never crosses zero fails} -body {
    error_code {verdict sine.txt -expect 4 -cycles 3 -osc 6}
} -result {CROSSINGS FLAT}

test unknown-option {a misspelt option fails} -body {
    error_code {verdict sine.txt -cycle 3}
} -result {CROSSINGS USAGE}

# command line

test command-output {the command prints one name = number line per figure} -body {
    lassign [run_command [case sine.txt] -expect 4 -cycles 3 -flags 6] status output
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (-?[0-9.]+)$} $line -> name value]} {
            return "bad line: $line"
        }
        lappend names $name
    }
    list $status $names [lindex [split $output \n] 0]
} -result {0 {locked cycles_min cycles_max phase_spread_ps phase_final_ps phase_initial_ps pump_pulses window_drops} {locked = 1}}

test command-missing-file {the command exits non-zero on a missing file} -body {
    lassign [run_command [case no_such_file.txt]] status output
    list $status [string match "lock_verdict: cannot read*" $output]
} -result {1 1}

test command-garbled-file {the command exits non-zero and names the line} -body {
    lassign [run_command [case garbled.txt] -flags {}] status output
    list $status [string match "*line 11: garbled line*" $output]
} -result {1 1}

test command-too-few-edges {the command exits non-zero with too few edges} -body {
    lassign [run_command [case sine.txt] -expect 4] status output
    list $status [string match "*too few reference edges*" $output]
} -result {1 1}

# wrap into one oscillator period of 156.25 ps

test wrap-positive {an error of +23.5 ps measured one period late folds back to +23.5 ps} -body {
    format %.2f [expr {[crossings::wrap [expr {23.5e-12 + 156.25e-12}] 156.25e-12] * 1e12}]
} -result 23.50

test wrap-negative {an error of -132.9 ps is +23.35 ps in one period of 156.25 ps} -body {
    format %.2f [expr {[crossings::wrap -132.9e-12 156.25e-12] * 1e12}]
} -result 23.35

test wrap-negative-kept {an error of -40 ps stays -40 ps, two periods early or late} -body {
    list [format %.2f [expr {[crossings::wrap [expr {-40e-12 - 2 * 156.25e-12}] 156.25e-12] * 1e12}]] \
        [format %.2f [expr {[crossings::wrap [expr {-40e-12 + 2 * 156.25e-12}] 156.25e-12] * 1e12}]]
} -result {-40.00 -40.00}

test wrap-half-period {exactly half a period is taken as positive} -body {
    list [format %.3f [expr {[crossings::wrap 78.125e-12 156.25e-12] * 1e12}]] \
        [format %.3f [expr {[crossings::wrap -78.125e-12 156.25e-12] * 1e12}]]
} -result {78.125 78.125}

test wrap-garbled {a value that is no number fails} -body {
    error_code {crossings::wrap 12ps 156.25e-12}
} -result {CROSSINGS USAGE}

test wrap-no-period {a zero period fails} -body {
    error_code {crossings::wrap 1e-12 0}
} -result {CROSSINGS USAGE}

# ten periods started near lock

proc correction {name args} {
    return [crossings::correction [case $name] -expect 4 -held 6 -flags 8 -window 10 -start 1e-9 {*}$args]
}

test correction-converge {3 ps from a lock point at 2 ps, 0.9 a period: offset 3, moved 1.95, share 0.65} -body {
    set result [correction ten_converge.txt]
    list [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max] \
        [format %.1f [dict get $result offset_ps]] [format %.1f [dict get $result moved_ps]] \
        [format %.2f [dict get $result share]] [format %.1f [dict get $result lock_ps]] \
        [format %.0f [dict get $result slope_mv_per_ps]]
} -result {1 4 4 3.0 2.0 0.65 1.9 24}

test correction-wrong-sign {a phase moving away from the lock point is no correction} -body {
    set result [correction ten_diverge.txt]
    list [dict get $result locked] [expr {[dict get $result share] < 0}] [format %.1f [dict get $result moved_ps]]
} -result {0 1 -1.9}

test correction-too-small {0.98 a period corrects 18 % of the offset, under a third} -body {
    set result [correction ten_slow.txt]
    list [dict get $result locked] [format %.2f [dict get $result share]]
} -result {0 0.18}

test correction-share-bound {the same run passes with a bound of a sixth} -body {
    dict get [correction ten_slow.txt -share 0.1667] locked
} -result 1

test correction-pump {a pump pulse fails the run} -body {
    set result [correction ten_pump.txt]
    list [dict get $result locked] [dict get $result pump_pulses]
} -result {0 1}

test correction-window {a window drop fails the run} -body {
    set result [correction ten_window.txt]
    list [dict get $result locked] [dict get $result window_drops]
} -result {0 1}

test correction-count {a period of five cycles fails the run} -body {
    set result [correction ten_count.txt]
    list [dict get $result locked] [dict get $result cycles_min] [dict get $result cycles_max]
} -result {0 4 5}

test correction-too-few-edges {eleven edges after the start are needed} -body {
    error_code {correction ten_converge.txt -start 8e-9}
} -result {CROSSINGS EDGES}

test correction-no-held {the held column is required} -body {
    error_code {crossings::correction [case ten_converge.txt] -expect 4}
} -result {CROSSINGS USAGE}

test correction-missing {a missing file fails} -body {
    error_code {correction no_such_file.txt}
} -result {CROSSINGS MISSING}

test correction-garbled {a garbled file fails} -body {
    error_code {crossings::correction [case garbled.txt] -expect 4 -held 4 -ref 2 -osc 4}
} -result {CROSSINGS GARBLED}

test correction-given-lock {a given lock point of 2 ps needs no held column: share 0.65 within the crossings' 0.05 ps} -body {
    set result [crossings::correction [case ten_converge.txt] -expect 4 -flags 8 -window 10 -start 1e-9 -lock 2e-12]
    list [dict get $result locked] [format %.1f [dict get $result share]] [format %.1f [dict get $result lock_ps]]
} -result {1 0.7 2.0}

test correction-given-lock-far {a lock point given on the other side makes the same run a wrong-sign one} -body {
    set result [crossings::correction [case ten_converge.txt] -expect 4 -flags 8 -window 10 -start 1e-9 -lock 8e-12]
    list [dict get $result locked] [expr {[dict get $result share] < 0}]
} -result {0 1}

test correction-given-lock-garbled {a lock point that is no number fails} -body {
    error_code {crossings::correction [case ten_converge.txt] -expect 4 -lock 2ps}
} -result {CROSSINGS USAGE}

# pairs of ten-period runs 3 ps either side of a lock point at 2 ps

proc pair {first second args} {
    return [crossings::pair [case $first] [case $second] -expect 4 -flags 8 -window 10 -start 1e-9 {*}$args]
}

# Figures within 0.1 ps (and the share within 0.03) of the expected values read as those values
proc pair_figures {result correction_start correction_end drift drift_end share} {
    set values [list [dict get $result locked]]
    lappend values {*}[figures $result correction_start_ps $correction_start correction_end_ps $correction_end \
        drift_ps $drift drift_end_ps $drift_end]
    set value [dict get $result correction_share]
    lappend values [expr {abs($value - $share) <= 0.03 ? $share : $value}]
    return $values
}

test pair-converge {0.9 a period with a common drift of 0.25 ps a period: 3.0 to 1.05 ps, drift 2.5 ps} -body {
    pair_figures [pair pair_converge_plus.txt pair_converge_minus.txt] 3.0 1.05 2.5 2.5 0.65
} -result {1 3.0 1.05 2.5 2.5 0.65}

test pair-converge-minus-first {the run below the lock point first: the correction changes sign, the verdict does not} -body {
    pair_figures [pair pair_converge_minus.txt pair_converge_plus.txt] -3.0 -1.05 2.5 2.5 0.65
} -result {1 -3.0 -1.05 2.5 2.5 0.65}

test pair-converge-counts {each run keeps four cycles a period, with no pump pulse and no window drop} -body {
    set result [pair pair_converge_plus.txt pair_converge_minus.txt]
    list [dict get $result cycles_min] [dict get $result cycles_max] [dict get $result pump_pulses] \
        [dict get $result window_drops] [llength [dict get $result corrections_ps]]
} -result {4 4 0 0 11}

test pair-single-run-blind {the same drift makes the run above the lock point look uncorrected on its own} -body {
    set result [crossings::correction [case pair_converge_plus.txt] -expect 4 -flags 8 -window 10 -start 1e-9 -lock 2e-12]
    list [dict get $result locked] [expr {[dict get $result share] < 0}]
} -result {0 1}

test pair-hold {a pair whose correction stays at 3 ps fails} -body {
    pair_figures [pair pair_hold_plus.txt pair_hold_minus.txt] 3.0 3.0 1.0 1.0 0.0
} -result {0 3.0 3.0 1.0 1.0 0.0}

test pair-hold-minus-first {the same pair fails in the other order} -body {
    pair_figures [pair pair_hold_minus.txt pair_hold_plus.txt] -3.0 -3.0 1.0 1.0 0.0
} -result {0 -3.0 -3.0 1.0 1.0 0.0}

test pair-drift {a common drift of 4 ps, over the 3 ps offset, fails although the correction is made} -body {
    pair_figures [pair pair_drift_plus.txt pair_drift_minus.txt] 3.0 1.05 4.0 4.0 0.65
} -result {0 3.0 1.05 4.0 4.0 0.65}

test pair-drift-minus-first {the same pair fails in the other order} -body {
    pair_figures [pair pair_drift_minus.txt pair_drift_plus.txt] -3.0 -1.05 4.0 4.0 0.65
} -result {0 -3.0 -1.05 4.0 4.0 0.65}

test pair-share-bound {the converging pair fails a bound of 0.7 of the offset} -body {
    dict get [pair pair_converge_plus.txt pair_converge_minus.txt -share 0.7] locked
} -result 0

test pair-offset-twice {a pair that starts 3 ps apart is not placed 6 ps either side} -body {
    dict get [pair pair_converge_plus.txt pair_converge_minus.txt -offset_ps 6] locked
} -result 0

test pair-same-run {one run given twice has no correction to judge: its drift is that run's own, 0.55 ps} -body {
    set result [pair pair_converge_plus.txt pair_converge_plus.txt]
    list [dict get $result locked] {*}[figures $result correction_start_ps 0.0 correction_end_ps 0.0 drift_ps 0.55]
} -result {0 0.0 0.0 0.55}

test pair-missing {a missing second run fails} -body {
    error_code {pair pair_converge_plus.txt no_such_file.txt}
} -result {CROSSINGS MISSING}

test pair-garbled {a garbled run fails} -body {
    error_code {crossings::pair [case garbled.txt] [case pair_converge_minus.txt] -expect 4 -ref 2 -osc 4}
} -result {CROSSINGS GARBLED}

test pair-short {a run with too few edges after the start fails} -body {
    error_code {pair pair_converge_plus.txt pair_converge_minus.txt -start 8e-9}
} -result {CROSSINGS EDGES}

test pair-bad-offset {an offset that is no positive number fails} -body {
    list [error_code {pair pair_converge_plus.txt pair_converge_minus.txt -offset_ps 3ps}] \
        [error_code {pair pair_converge_plus.txt pair_converge_minus.txt -offset_ps -3}]
} -result {{CROSSINGS USAGE} {CROSSINGS USAGE}}

# the loop report of make lock

proc report {name args} {
    set status 0
    set script [file join $::here .. scripts lock_report.tcl]
    if {[catch {exec [info nameofexecutable] $script [case $name] [file join $::here .. signoff azorel.limits.toml] {*}$args 2>@1} \
            output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

test report-locked {a locked loop exits 0 and names the rows it missed} -body {
    lassign [report report_locked.txt] status output
    list $status [regexp -line {^missed at tt: lock_cycles, model_agreement_settling$} $output] \
        [regexp -line {^model_agreement +loop.model_error_pct +10.69 +<= 20 +met$} $output]
} -result {0 1 1}

test report-unlocked {an unlocked loop exits 1 and lists lock_typical among the missed rows} -body {
    lassign [report report_unlocked.txt] status output
    list $status [regexp -line {^missed at tt: lock_typical, lock_cycles, model_agreement_settling$} $output]
} -result {1 1}

test report-summary-line {signoff's summary line is read as well, the missed model row included} -body {
    lassign [report report_summary.txt] status output
    list $status [regexp -line {^missed at tt: lock_cycles, model_agreement, model_agreement_settling$} $output]
} -result {0 1}

test report-no-lock-figure {a run that printed no lock verdict fails, its rows missed} -body {
    lassign [report header.txt] status output
    list $status [regexp {printed no lock verdict} $output] [regexp -line {^lock_typical .* not printed .* missed$} $output]
} -result {1 1 1}

test report-slow {at slow the whole deck's rows of tt are listed but not missed, and its lock decides} -body {
    lassign [report report_locked.txt slow] status output
    list $status [regexp -line {^lock_typical .* 1 +>= 1 +met \(row at tt\)$} $output] \
        [regexp -line {^missed at slow: lock_cycles, model_agreement_settling$} $output]
} -result {0 1 1}

test report-slow-unlocked {a whole deck that does not lock at slow fails, though its row is at tt} -body {
    lassign [report report_unlocked.txt slow] status output
    list $status [regexp -line {^lock_typical .* missed \(row at tt\)$} $output] \
        [regexp -line {^missed at slow: lock_cycles, model_agreement_settling$} $output] \
        [regexp {did not lock at slow} $output]
} -result {1 1 1 1}

test report-slow-no-deck {at slow a run without the whole deck has no lock verdict and fails} -body {
    lassign [report header.txt slow] status output
    list $status [regexp {printed no lock verdict} $output] [regexp {lock_typical} $output]
} -result {1 1 0}

test report-missing {a missing output file fails} -body {
    lindex [report no_such_file.txt] 0
} -result 2

# means, supply power and the receiver's settling series

test mean-between {the trapezoids' mean over a window, and over the rest of the run} -body {
    set times {0 1 2 3}
    set values {1 1 3 3}
    list [crossings::mean_between $times $values 0 3] [crossings::mean_between $times $values 0 1] \
        [crossings::mean_between $times $values 2] [crossings::mean_between $times $values 1 2]
} -result {2.0 1.0 3.0 2.0}

test mean-between-empty {a window with no samples fails} -body {
    error_code {crossings::mean_between {0 1 2} {1 1 1} 5 6}
} -result {CROSSINGS EMPTY}

test mean-between-garbled {a value that is not a number fails} -body {
    error_code {crossings::mean_between {0 1 2} {1 x 1} 0 2}
} -result {CROSSINGS GARBLED}

test supply-power {a source delivering 10 mA then 30 mA at 1.2 V gives 24 mW over both, 12 over the first} -body {
    set times {0 1e-9 1.000001e-9 2e-9}
    set currents {-0.01 -0.01 -0.03 -0.03}
    list [format %.2f [expr {[crossings::supply_power $times $currents 0 2e-9 1.2] * 1e3}]] \
        [format %.2f [expr {[crossings::supply_power $times $currents 0 1e-9 1.2] * 1e3}]]
} -result {24.00 12.00}

test supply-power-sign {a source that sinks current draws negative power} -body {
    format %.1f [expr {[crossings::supply_power {0 1} {0.005 0.005} 0 1 1.2] * 1e3}]
} -result -6.0

test series-rest-falling {means halving their step each period still have the last step to go} -body {
    format %.4f [crossings::series_rest {1.0 0.5 0.25}]
} -result -0.2500

test series-rest-rising {a rising series at a ratio of 0.3 keeps 0.3/0.7 of its last step} -body {
    format %.5f [crossings::series_rest {0.0 0.3 0.39}]
} -result 0.03857

test series-rest-last-three {only the last three means count} -body {
    format %.5f [crossings::series_rest {5.0 -2.0 0.0 0.3 0.39}]
} -result 0.03857

test series-rest-growing {a series whose steps grow fails} -body {
    error_code {crossings::series_rest {0 1 3}}
} -result {CROSSINGS SERIES}

test series-rest-alternating {a series whose steps change sign fails} -body {
    error_code {crossings::series_rest {0 1 0.5}}
} -result {CROSSINGS SERIES}

test series-rest-short {two means are not a series} -body {
    error_code {crossings::series_rest {0 1}}
} -result {CROSSINGS SHORT}

test series-rest-garbled {a mean that is not a number fails} -body {
    list [error_code {crossings::series_rest {0 1 nan}}] [error_code {crossings::series_rest {0 1 0,5}}]
} -result {{CROSSINGS GARBLED} {CROSSINGS GARBLED}}

# A control voltage at 3 ps steps over 60 ns: 0.5 V, a drift of 2 mV/ns, 100 uV at 200 MHz with a
# phase of 0.7 rad (sine) and the tank's own 5 mV at 6.4 GHz; and the tank whose crossings set the periods
proc control {{ripple 100e-6} {drift 2e6} {phase 0.7}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set tank {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 3e-12}]
        lappend times $time
        lappend values [expr {0.5 + $drift * $time + $ripple * sin(2 * $pi * 200e6 * $time + $phase) \
            + 5e-3 * sin(2 * $pi * 6.4e9 * $time)}]
        lappend tank [expr {sin(2 * $pi * 6.4e9 * $time + 0.3)}]
    }
    return [list $times $values [crossings::edges $times $tank 0.0]]
}

proc ripple_of {signal args} {
    lassign $signal times values crossings
    lassign [crossings::ripple $times $values $crossings {*}$args] real imaginary
    return [list [format %.1f [expr {hypot($real, $imaginary) * 1e6}]] [format %.2f [expr {atan2($imaginary, $real)}]]]
}

set control [control]

test integrals-ramp {the integral of 2t from 0 to 1 and 3 is 1 and 9, between samples as well} -body {
    lmap value [crossings::integrals {0 2 4} {0 4 8} {1 3}] {format %.6f $value}
} -result {1.000000 9.000000}

test ripple-known {100 uV at 200 MHz under a drift of 2 mV/ns reads 100 uV (the period means lose 0.2 %)} -body {
    lindex [ripple_of $control 1e-9 5e-9 10] 0
} -result 99.6

test ripple-phase {its phase from 1 ns is 0.7 + 0.4 turn - pi/2 rad, and from a quarter period later a quarter turn more} -body {
    list [lindex [ripple_of $control 1e-9 5e-9 10] 1] [lindex [ripple_of $control 2.25e-9 5e-9 10] 1]
} -result {0.39 1.95}

test ripple-drift-only {a drift alone has no ripple} -body {
    lindex [ripple_of [control 0.0] 1e-9 5e-9 10] 0
} -result 0.0

test ripple-double {twice the ripple reads twice} -body {
    lindex [ripple_of [control 200e-6] 1e-9 5e-9 10] 0
} -result 199.2

test ripple-whole-periods {without a count it takes every whole period to the end, eleven here} -body {
    lindex [ripple_of $control 1e-9 5e-9] 0
} -result 99.6

test ripple-short {one period is too short to take a drift off} -body {
    lassign $control times values crossings
    error_code {crossings::ripple $times $values $crossings 55e-9 5e-9}
} -result {CROSSINGS SHORT}

test ripple-past-end {periods past the last sample fail} -body {
    lassign $control times values crossings
    error_code {crossings::ripple $times $values $crossings 1e-9 5e-9 12}
} -result {CROSSINGS SHORT}

test ripple-no-tank {without the tank's crossings there is nothing to average over} -body {
    lassign $control times values
    error_code {crossings::ripple $times $values {} 1e-9 5e-9 10}
} -result {CROSSINGS SHORT}

test ripple-garbled {a value that is not a number fails} -body {
    lassign $control times values crossings
    error_code {crossings::ripple $times [lreplace $values 5000 5000 nan] $crossings 1e-9 5e-9 10}
} -result {CROSSINGS GARBLED}

cleanupTests
