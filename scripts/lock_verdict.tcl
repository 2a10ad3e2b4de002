#!/usr/bin/env tclsh
# Lock verdict of one loop run from its wrdata file

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

set usage "usage: lock_verdict.tcl FILE ?-cycles 20? ?-expect 32? ?-spread_ps 2? ?-osc 2? ?-ref 4?
       ?-ref_threshold 0.4? ?-flags {6 8}? ?-flag_threshold 0.6? ?-window {}?"

if {[llength $argv] < 1 || [string match -* [lindex $argv 0]]} {
    puts stderr $usage
    exit 2
}

if {[catch {crossings::verdict {*}$argv} result options]} {
    set code [lindex [dict get $options -errorcode] 1]
    puts stderr "lock_verdict: $result"
    if {$code eq "USAGE"} {
        puts stderr $usage
    }
    exit 1
}

foreach name {locked cycles_min cycles_max phase_spread_ps phase_final_ps phase_initial_ps pump_pulses window_drops} {
    set value [dict get $result $name]
    if {[string match *_ps $name]} {
        set value [format %.3f $value]
    }
    puts "$name = $value"
}
