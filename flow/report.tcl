# Readers of the flow's and OpenSTA's outputs for flow/run.tcl

namespace eval flow {}

# User plus system seconds from /usr/bin/time -f "%U %S %e"
proc flow::cpu_seconds {text} {
    if {![regexp {^\s*([0-9.]+)\s+([0-9.]+)\s+([0-9.:]+)\s*$} [lindex [split [string trim $text] \n] end] -> user system]} {
        error "no processor time in \"[string trim $text]\""
    }
    return [expr {$user + $system}]
}

# One number from the flow's metrics (ORFS JSON), looked up by its exact key. A key can appear twice in
# one file (the final report writes the instance area with and without fill), and the last one holds,
# as in any JSON reader.
proc flow::metric {text key} {
    set found ""
    set start 0
    set quoted "\"$key\""
    while {[set at [string first $quoted $text $start]] >= 0} {
        set start [expr {$at + [string length $quoted]}]
        if {![regexp -start $start {\A\s*:\s*([^,\}\s]+)} $text -> value]} {
            error "metric $key has no value"
        }
        set found $value
    }
    if {$found eq ""} {
        error "metric $key is missing"
    }
    if {![string is double -strict $found]} {
        error "metric $key is \"$found\""
    }
    return $found
}

# Setup and hold slack in ns as printed by flow/sta.tcl
proc flow::slacks {text} {
    set found {}
    foreach name {setup_slack hold_slack} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "$name is missing"
        }
        # OpenSTA reports an endless slack where no path is timed
        if {abs($value) > 1e3} {
            error "$name is $value: no path was timed"
        }
        dict set found $name $value
    }
    return $found
}

# Worst of each slack over the corners, from {corner {setup_slack S hold_slack H} ...}
proc flow::worst {corners} {
    if {![dict size $corners]} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner slacks} $corners {
        dict for {name value} $slacks {
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    return $worst
}

# Total power in W of each corner in the flow's report_power section
proc flow::power {text} {
    set found {}
    set corner ""
    foreach line [split $text \n] {
        if {[regexp {^Corner:\s+(\S+)} $line -> corner]} continue
        if {$corner ne "" && [regexp {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> total]} {
            if {![string is double -strict $total]} {
                error "power of $corner is \"$total\""
            }
            dict set found $corner $total
            set corner ""
        }
    }
    if {![dict size $found]} {
        error "no power report"
    }
    return $found
}
