# This script generated the wrdata cases in this folder; run it with tclsh to write them again.

set folder [file dirname [file normalize [info script]]]
set pi [expr {acos(-1.0)}]

# reference pad: 0 to 0.8 V, 100 ps linear edges, edge times at mid swing
proc reference {time rising high} {
    foreach edge $rising {
        set fall [expr {$edge + $high}]
        if {$time >= $edge - 50e-12 && $time < $fall - 50e-12} {
            return [expr {min(0.8, 0.8 * ($time - $edge + 50e-12) / 100e-12)}]
        }
        if {$time >= $fall - 50e-12 && $time < $fall + 50e-12} {
            return [expr {0.8 - 0.8 * ($time - $fall + 50e-12) / 100e-12}]
        }
    }
    return 0.0
}

# raised-cosine step from 0 to 1 over [begin, end]
proc blend {time begin end} {
    if {$time <= $begin} {return 0.0}
    if {$time >= $end} {return 1.0}
    return [expr {0.5 * (1.0 - cos(acos(-1.0) * ($time - $begin) / ($end - $begin)))}]
}

# Write rows as ngspice wrdata does: a time column before every value column.
proc write_pairs {name times columns} {
    set channel [open [file join $::folder $name] w]
    foreach time $times row [transpose $columns] {
        set line ""
        foreach value $row {
            append line [format "% .8e % .8e " $time $value]
        }
        puts $channel $line
    }
    close $channel
}

proc transpose {columns} {
    set rows {}
    set count [llength [lindex $columns 0]]
    for {set index 0} {$index < $count} {incr index} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $index]
        }
        lappend rows $row
    }
    return $rows
}

proc grid {stop step} {
    set times {}
    set count [expr {int(round($stop / $step))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

set edges {1.0105e-9 6.0105e-9 11.0105e-9 16.0105e-9 21.0105e-9}

# sine: 800 MHz, crossings 40 ps ahead of every edge, with three flag columns
set times [grid 22e-9 50e-12]
set osc {}
set ref {}
set quiet {}
set pulse {}
set sticky {}
foreach time $times {
    lappend osc [expr {sin(2 * $pi * 800e6 * ($time - [lindex $edges 0] + 40e-12))}]
    lappend ref [reference $time $edges 2e-9]
    lappend quiet 0.0
    lappend pulse [expr {$time >= 8.0e-9 && $time < 8.2e-9 ? 1.2 : 0.0}]
    lappend sticky [expr {$time >= 3.0e-9 ? 1.2 : 0.0}]
}
write_pairs sine.txt $times [list $osc $ref $quiet $pulse $sticky]

# phase ramps of 0.5 ps a reference period, upwards from -20 ps and downwards from +20 ps
foreach {name start period} {ramp_up.txt -20e-12 1.249875e-9 ramp_down.txt 20e-12 1.250125e-9} {
    set osc {}
    set ref {}
    foreach time $times {
        lappend osc [expr {sin(2 * $pi * ($time - [lindex $edges 0] + $start) / $period)}]
        lappend ref [reference $time $edges 2.5e-9]
    }
    write_pairs $name $times [list $osc $ref]
}

# 6.4 GHz with one period of 33 cycles and one of 31, in both orders; the edges see no phase change
set times [grid 17e-9 15.625e-12]
foreach {name first second} {count_33_31.txt 1 -1 count_31_33.txt -1 1} {
    set osc {}
    set ref {}
    foreach time $times {
        set extra [expr {$first * [blend $time 6.5105e-9 10.5105e-9] + $second * [blend $time 11.5105e-9 15.5105e-9]}]
        lappend osc [expr {sin(2 * $pi * (6.4e9 * ($time - [lindex $edges 0] + 10e-12) + $extra))}]
        lappend ref [reference $time $edges 2.5e-9]
    }
    write_pairs $name $times [list $osc $ref]
}

# 6.4 GHz locked with the crossings 0.5 ps either side of their lock point at three edges, once with
# the lock point at the edges and once half an oscillator period ahead of them
set times [grid 12e-9 [expr {1.0 / 6.4e9 / 12}]]
foreach {name lead} {straddle.txt 0.0 half_period.txt 78.125e-12} {
    set osc {}
    set ref {}
    foreach time $times {
        set shift [expr {0.5e-12 * (1 - 2 * [blend $time 1.0105e-9 6.0105e-9] + 2 * [blend $time 6.0105e-9 11.0105e-9])}]
        lappend osc [expr {sin(2 * $pi * 6.4e9 * ($time - [lindex $edges 0] + $lead - $shift))}]
        lappend ref [reference $time [lrange $edges 0 2] 2.5e-9]
    }
    write_pairs $name $times [list $osc $ref]
}

# header line and one time column, as wr_vecnames and wr_singlescale write them
set times [grid 12e-9 50e-12]
set channel [open [file join $folder header.txt] w]
puts $channel [format " %-15s %-15s %-15s" time v(outp)-v(outn) v(ref_in)]
foreach time $times {
    set osc [expr {sin(2 * $pi * 800e6 * ($time - [lindex $edges 0] + 40e-12))}]
    puts $channel [format "% .8e % .8e % .8e " $time $osc [reference $time $edges 2e-9]]
}
close $channel

# broken files
set channel [open [file join $folder garbled.txt] w]
foreach time [grid 1e-9 50e-12] {
    if {abs($time - 0.5e-9) < 1e-15} {
        puts $channel [format "% .8e  0.4ab2e-01 % .8e % .8e " $time $time 0.0]
    } else {
        puts $channel [format "% .8e % .8e % .8e % .8e " $time 0.0 $time 0.0]
    }
}
close $channel

set channel [open [file join $folder ragged.txt] w]
foreach time [grid 1e-9 50e-12] {
    if {abs($time - 0.5e-9) < 1e-15} {
        puts $channel [format "% .8e % .8e % .8e " $time 0.0 $time]
    } else {
        puts $channel [format "% .8e % .8e % .8e % .8e " $time 0.0 $time 0.0]
    }
}
close $channel

set channel [open [file join $folder empty.txt] w]
puts $channel [format " %-15s %-15s %-15s %-15s" time v(outp)-v(outn) time v(ref_in)]
close $channel

# Ten periods started near lock: 800 MHz against 5 ns edges (4 cycles a period), the crossing leading
# each edge by lock + 3 ps * ratio^k, and a held column of 24 mV/ps times the lead's distance from the
# lock point, renewed 0.2 ns after each edge. Then the same with a pump pulse, a window drop and a
# period of five cycles.
set ten_edges {}
for {set index 0} {$index < 12} {incr index} {
    lappend ten_edges [expr {1.0105e-9 + $index * 5e-9}]
}
proc lead_at {time edges lock ratio} {
    set lead [expr {$lock + 3e-12}]
    set index 0
    foreach edge $edges {
        if {$index > 0} {
            set from [expr {$lock + 3e-12 * $ratio ** ($index - 1)}]
            set to [expr {$lock + 3e-12 * $ratio ** $index}]
            set lead [expr {$from + ($to - $from) * [blend $time [expr {$edge - 4e-9}] [expr {$edge - 1e-9}]]}]
            if {$time < $edge} {
                return $lead
            }
        }
        incr index
    }
    return $lead
}
proc held_at {time edges lock ratio} {
    set value 0.0
    set index 0
    foreach edge $edges {
        if {$time >= $edge + 0.2e-9} {
            set value [expr {24e-3 * 3 * $ratio ** $index}]
        }
        incr index
    }
    return $value
}
set times [grid 58e-9 50e-12]
foreach {name ratio pump drop extra} {
    ten_converge.txt 0.9 0 0 0
    ten_diverge.txt 1.05 0 0 0
    ten_slow.txt 0.98 0 0 0
    ten_pump.txt 0.9 1 0 0
    ten_window.txt 0.9 0 1 0
    ten_count.txt 0.9 0 0 1
} {
    set osc {}
    set ref {}
    set held {}
    set flag {}
    set window {}
    foreach time $times {
        set lead [lead_at $time $ten_edges 2e-12 $ratio]
        set turns [expr {800e6 * ($time - [lindex $ten_edges 0] + $lead) + $extra * [blend $time 31.5105e-9 35.5105e-9]}]
        lappend osc [expr {sin(2 * $pi * $turns)}]
        lappend ref [reference $time $ten_edges 2.5e-9]
        lappend held [held_at $time $ten_edges 2e-12 $ratio]
        lappend flag [expr {$pump && $time >= 30e-9 && $time < 30.3e-9 ? 1.2 : 0.0}]
        lappend window [expr {$drop && $time >= 40e-9 && $time < 42e-9 ? 0.0 : 1.2}]
    }
    write_pairs $name $times [list $osc $ref $held $flag $window]
}

# Pairs of ten-period runs from one start, 3 ps either side of a lock point at 2 ps: the correction
# 3 ps * ratio^k of opposite sign in the two runs, and a drift of both by the same step each period.
# The held column is that of the ten-period cases above.
proc pair_lead_at {time edges lock ratio side step} {
    set lead [expr {$lock + $side * 3e-12}]
    set index 0
    foreach edge $edges {
        if {$index > 0} {
            set from [expr {$lock + $side * 3e-12 * $ratio ** ($index - 1) + $step * ($index - 1)}]
            set to [expr {$lock + $side * 3e-12 * $ratio ** $index + $step * $index}]
            set lead [expr {$from + ($to - $from) * [blend $time [expr {$edge - 4e-9}] [expr {$edge - 1e-9}]]}]
            if {$time < $edge} {
                return $lead
            }
        }
        incr index
    }
    return $lead
}
foreach {name ratio step} {
    pair_converge 0.9 0.25e-12
    pair_hold 1.0 0.1e-12
    pair_drift 0.9 0.4e-12
} {
    foreach {suffix side} {plus 1 minus -1} {
        set osc {}
        set ref {}
        set held {}
        set flag {}
        set window {}
        foreach time $times {
            set lead [pair_lead_at $time $ten_edges 2e-12 $ratio $side $step]
            lappend osc [expr {sin(2 * $pi * 800e6 * ($time - [lindex $ten_edges 0] + $lead))}]
            lappend ref [reference $time $ten_edges 2.5e-9]
            lappend held [expr {$side * [held_at $time $ten_edges 2e-12 $ratio]}]
            lappend flag 0.0
            lappend window 1.2
        }
        write_pairs ${name}_$suffix.txt $times [list $osc $ref $held $flag $window]
    }
}
