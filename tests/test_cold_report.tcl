# Tests of the cold-start sweep's report

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases cold_report]
set limits [file join $here .. signoff azorel.limits.toml]

proc report {args} {
    set status 0
    set table [makeFile {} table.md]
    set logs [lmap argument $args {regsub {=(.*)$} $argument "=[file join $::cases \\1]"}]
    if {[catch {exec [info nameofexecutable] [file join $::here .. scripts cold_report.tcl] $::limits $table {*}$logs 2>@1} \
            output options]} {
        set status [lindex [dict get $options -errorcode] end]
    }
    return [list $status $output]
}

test within-limit {two corners whose starts all lock within 20 us pass, each start in the table} -body {
    lassign [report tt=within.txt slow=within.txt] status output
    list $status [regexp -all -line {^\| (?:tt|slow) \| } $output] \
        [regexp -line {^\| tt \| 198.82 \| 8 \| 1 band moves \| 1 made \(window\) \| 15.64 \|$} $output]
} -result {0 4 1}

test late-start {a start 0.38 us over the limit fails and is named} -body {
    lassign [report tt=within.txt fast=late.txt] status output
    list $status [regexp -line {^  fast 204.70 MHz band 5: lock at 20.381 us$} $output] \
        [regexp -line {^  tt } $output]
} -result {1 1 0}

test late-start-first {the same corners the other way round give the same verdict} -body {
    lassign [report fast=late.txt tt=within.txt] status output
    list $status [regexp -line {^  fast 204.70 MHz band 5: lock at 20.381 us$} $output]
} -result {1 1}

test no-lock {a start that ends in CALFAIL fails the report} -body {
    lassign [report slow=calfail.txt] status output
    list $status [regexp -line {^  slow 195.30 MHz band 10: no lock, state 7} $output]
} -result {1 1}

test unfinished {a corner whose bench stopped before its sweep line fails} -body {
    lassign [report tt=unfinished.txt] status output
    list $status [regexp -line {^  tt: the sweep did not finish \(model: the controller wrote no event log} $output]
} -result {1 1}

test garbled {an unreadable cold-start line stops the report} -body {
    lassign [report tt=garbled.txt] status output
    list $status [regexp {unreadable line} $output]
} -result {2 1}

test missing-log {a missing log stops the report} -body {
    lassign [report tt=absent.txt] status output
    list $status [regexp {cannot read} $output]
} -result {2 1}

cleanupTests
