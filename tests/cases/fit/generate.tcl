# This script generated the cases in this folder; run it with tclsh to write them again.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

proc write_file {name text} {
    set channel [open [file join $::folder $name] w]
    puts -nonewline $channel $text
    close $channel
}

# Oscillator ramp: vctrl from 0.35 to 0.85 V over 1 to 6 ns, f = 6.3 GHz + 200 MHz/V * (vctrl - 0.6),
# differential peak 1 V, phase integrated exactly. Columns: time, wave, vctrl (wr_singlescale).
set rows [list "time v(tankp)-v(tankn) v(vctrl)"]
for {set k 0} {$k <= 3500} {incr k} {
    set time [expr {$k * 2e-12}]
    set ramp [expr {min(max(($time - 1e-9) / 5e-9, 0.0), 1.0)}]
    set vctrl [expr {0.35 + 0.5 * $ramp}]
    # phase in cycles: f is linear in time on the ramp and constant either side
    set f_low [expr {6.3e9 + 200e6 * (0.35 - 0.6)}]
    set slope [expr {200e6 * 0.5 / 5e-9}]
    if {$time <= 1e-9} {
        set cycles [expr {$f_low * $time}]
    } elseif {$time <= 6e-9} {
        set cycles [expr {$f_low * $time + 0.5 * $slope * ($time - 1e-9) ** 2}]
    } else {
        set cycles [expr {$f_low * $time + 0.5 * $slope * 25e-18 + $slope * 5e-9 * ($time - 6e-9)}]
    }
    lappend rows [format "%.6e %.6e %.6e" $time [expr {sin(2 * $pi * $cycles)}] $vctrl]
}
write_file ramp.data [join $rows \n]\n

# the same rows with one of them cut short
write_file ramp_garbled.data [join [lreplace [lrange $rows 0 40] 20 20 "4.000000e-11 1.2e-01"] \n]\n

# ngspice logs: a finished run, an error, a run that stopped before the end
write_file finished_run.txt "Circuit: * fit\n\nNo. of Data Rows : 1234\nTotal analysis time (seconds) = 12.5\n"
write_file error_run.txt "Circuit: * fit\nError on line 12 or its substitute:\nUnable to find definition of model\nTotal analysis time (seconds) = 0.01\n"
write_file unfinished_run.txt "Circuit: * fit\n Reference value :  3.02556e-08\n"

# Held oscillator levels on the fit's own schedule (band 3, with the mode step): f = 6.3 GHz +
# 200 MHz/V * (vctrl - 0.6), 1 MHz higher while half is high; div2 toggles 40 ps after each rising
# tank crossing and div_out rises 100 ps after every 32nd and falls 16 later. The tank's differential
# peak is 0.9 V + 0.2 * (vctrl - 0.6) and its common mode 0.45 V + 0.1 * (vctrl - 0.6). 4 ps rows.
# Columns: time, wave, vctrl, div2 (differential), div_out, half, the two sides' sum.
source [file join $folder .. .. .. model fit.tcl]
set schedule [fit::osc_schedule $fit::held_levels $fit::held_time $fit::held_settle 1 $fit::held_first]
set segments {}
set start 0.0
foreach entry [lrange $schedule 0 end-1] {
    lassign $entry name vctrl from to
    lappend segments [list $start $to $vctrl [expr {$name eq "half" ? 1e6 : 0.0}]]
    set start $to
}
set stop [lindex $schedule end 1]
set rows [list "time v(tankp)-v(tankn) v(vctrl) v(halfp)-v(halfn) v(div_out) v(half) v(tankp)+v(tankn)"]
set cycles 0.0
set crossings {}
set segment 0
for {set k 0} {$k * 4e-12 <= $stop} {incr k} {
    set time [expr {$k * 4e-12}]
    while {$segment < [llength $segments] - 1 && $time > [lindex $segments $segment 1]} {
        incr segment
    }
    lassign [lindex $segments $segment] - - vctrl shift
    set frequency [expr {6.3e9 + 200e6 * ($vctrl - 0.6) + $shift}]
    if {$k > 0} {
        set before $cycles
        set cycles [expr {$cycles + $frequency * 4e-12}]
        if {floor($cycles) > floor($before)} {
            lappend crossings [expr {$time - ($cycles - floor($cycles)) / $frequency}]
        }
    }
    set count [llength $crossings]
    set div2 [expr {$count % 2 ? 0.5 : -0.5}]
    if {$count && $time - [lindex $crossings end] < 40e-12} {
        set div2 [expr {-$div2}]
    }
    set divided [expr {($count - 1) % 32}]
    set div_out [expr {$count && $divided < 16 ? 1.2 : 0.0}]
    if {$count && $time - [lindex $crossings end] < 100e-12 && $divided in {0 16}} {
        set div_out [expr {1.2 - $div_out}]
    }
    set peak [expr {0.9 + 0.2 * ($vctrl - 0.6)}]
    set common [expr {0.45 + 0.1 * ($vctrl - 0.6)}]
    lappend rows [format "%.6e %.6e %.6e %.3f %.3f %.3f %.6f" $time [expr {$peak * sin(2 * $pi * $cycles)}] $vctrl \
        $div2 $div_out [expr {$shift > 0 ? 1.2 : 0.0}] [expr {2 * $common}]]
}
write_file osc_3.data [join $rows \n]\n
