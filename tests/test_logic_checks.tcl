# Checks of the logic bench on known event logs
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. benches logic.tcl]
set cases [file join $here cases logic]

set folder [makeDirectory logic_events]

proc log_events {name} {
    global cases folder
    file copy -force [file join $cases $name] [file join $folder ctrl_events.log]
    return [cosim::events $folder]
}

test events-times "event times are read in picoseconds" -body {
    lassign [lindex [log_events band_search.events] end] time name value
    list [format %.6e $time] $name $value
} -result {1.382783e-06 state 3}

test events-garbled "a garbled log fails" -body {
    log_events garbled.events
} -returnCodes error -match glob -result {cosim: unreadable event line*}

test value-at "the last value at or before a time" -body {
    set events [log_events band_search.events]
    list [value_at $events band 0.5e-6] [value_at $events band 0.6e-6]
} -result {12 10}

test value-missing "a signal never logged fails" -body {
    value_at [log_events band_search.events] lol 1e-6
} -returnCodes error -match glob -result {logic: no value of lol*}

test band-pass "band 10 holds 6.2496 GHz" -body {
    lindex [check_band 195.3e6 [log_events band_search.events]] 0
} -result pass

test band-wrong-reference "band 10 does not hold 6.5504 GHz" -body {
    lindex [check_band 204.7e6 [log_events band_search.events]] 0
} -result fail

test band-holds-edges "band 8 spans 6.33449 to 6.44701 GHz over the window" -body {
    list [band_holds 8 6.3346e9] [band_holds 8 6.3344e9] [band_holds 8 6.4469e9] [band_holds 8 6.4471e9]
} -result {1 0 1 0}

test band-unfinished "a search that never reaches FLL fails" -body {
    lindex [check_band 195.3e6 [lrange [log_events band_search.events] 0 end-1]] 0
} -result fail

test dead-lock-first "lock before the loss fails" -body {
    set events {{0 lock 0} {0 lol 0} {0 cal_fail 0} {2e-6 lock 1} {3e-6 lol 1}}
    lindex [check_dead $events 0] 0
} -result fail

test dead-loss-only "a loss with no lock passes, and the third loss needs CALFAIL" -body {
    set events {{0 lock 0} {0 lol 0} {0 cal_fail 0} {3e-6 lol 1}}
    list [lindex [check_dead $events 0] 0] [lindex [check_dead $events 2] 0]
} -result {pass fail}

test registers-wrong-read "a read of 1 from an unused address fails" -body {
    set events {{0 band 8} {0 wcode 6} {0 state 6} {0 rdata 0}
        {0.48e-6 read 5} {0.48e-6 rdata 1} {0.52e-6 read 1} {0.52e-6 rdata 8}
        {0.56e-6 read 2} {0.56e-6 rdata 6} {0.58e-6 read 3} {0.58e-6 rdata 97}}
    check_registers $events
} -result {fail {address 5 read 1, not 0}}

proc time_file {text} {
    global folder
    set path [file join $folder cpu.txt]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

test processor-sum "user and system seconds are added" -body {
    cosim::processor_time [time_file "12.34 1.66\n"]
} -result 14.00

test processor-exit-status "the figures follow time's line on a failed command" -body {
    cosim::processor_time [time_file "Command exited with non-zero status 1\n3.00 0.50\n"]
} -result 3.50

test processor-garbled "a garbled time file fails" -body {
    cosim::processor_time [time_file "0:12.34elapsed\n"]
} -returnCodes error -match glob -result {cosim: unreadable processor time*}

test processor-missing "a missing time file fails" -body {
    cosim::processor_time [file join $folder none.txt]
} -returnCodes error -match glob -result {cosim: no processor time*}

test cpu-not-elapsed "ngspice's analysis time is not taken for processor time" -body {
    cosim::cpu_seconds "Total analysis time (seconds) = 40.1\n"
} -returnCodes error -result {cosim: no processor time in the log}

test cpu-from-run "the processor time that cosim::run appends is read" -body {
    cosim::cpu_seconds "Total analysis time (seconds) = 40.1\nprocessor_s = 21.50\n"
} -result 21.50

removeDirectory logic_events
cleanupTests
