# Controller through the kit's OpenROAD flow, then OpenSTA at the slow and fast corners with a derate.
# Prints setup_slack_ns, hold_slack_ns, derate_pct, violations and cpu_s for the flow bench.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]

set design azorel_ctrl
set platform ihp-sg13g2
set variant base
set derate_pct 5
set work [file join $root build flow]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "[file tail $path] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Last lines of a log after a failed step
proc log_tail {path} {
    if {![file isfile $path]} { return "" }
    return [join [lrange [split [string trim [read_text $path]] \n] end-30 end] \n]
}

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow"
}
foreach tool {make yosys openroad sta klayout /usr/bin/time} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}
set libraries [file join $env(FLOW_HOME) platforms $platform lib]
set liberty [dict create \
    slow [file join $libraries sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libraries sg13g2_stdcell_fast_1p32V_m40C.lib]]

# Fresh run
foreach kind {logs objects reports results} {
    file delete -force [file join $work $kind $platform $design $variant]
}
file mkdir $work
set logs [file join $work logs $platform $design $variant]
set reports [file join $work reports $platform $design $variant]
set results [file join $work results $platform $design $variant]

# The project's own make must not hand its flags or overrides down to the flow's
foreach name {MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL} {
    unset -nocomplain env($name)
}

# Flow, RTL to a routed and filled block
set timing [file join $work flow.time]
set log [file join $work flow.log]
cd $work
if {[catch {exec /usr/bin/time -f "%U %S %e" -o $timing make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work FLOW_VARIANT=$variant finish >& $log}]} {
    puts stderr [log_tail $log]
    fail "the OpenROAD flow failed, see $log"
}
cd $root
set cpu [flow::cpu_seconds [read_text $timing]]
set wall [lindex [split [string trim [read_text $timing]]] end]

if {[catch {flow::metric [read_text [file join $logs 5_2_route.json]] detailedroute__route__drc_errors} violations]} {
    fail "detailed routing: $violations"
}
if {![file isfile [file join $reports 5_route_drc.rpt]]} {
    fail "the detailed router wrote no violation report"
}
set final_report [read_text [file join $logs 6_report.json]]
if {[catch {flow::metric $final_report finish__design__instance__area} area]
        || [catch {flow::metric $final_report finish__design__die__area} die]
        || [catch {flow::power [read_text [file join $reports 6_finish.rpt]]} power]} {
    fail "final report: $area$die$power"
}

# OpenSTA, one corner a session
set env(FLOW_NETLIST) [file join $results 6_final.v]
set env(FLOW_SPEF) [file join $results 6_final.spef]
set env(FLOW_SDC) [file join $root flow constraints.sdc]
set env(FLOW_DERATE_PCT) $derate_pct
foreach file [list $env(FLOW_NETLIST) $env(FLOW_SPEF)] {
    if {![file isfile $file]} {
        fail "[file tail $file] is missing"
    }
}
set corners {}
dict for {corner file} $liberty {
    set env(FLOW_LIBERTY) $file
    set env(FLOW_REPORT) [file join $work sta_$corner.rpt]
    set sta_timing [file join $work sta_$corner.time]
    set sta_log [file join $work sta_$corner.log]
    if {[catch {exec /usr/bin/time -f "%U %S %e" -o $sta_timing \
            sta -no_init -no_splash -exit [file join $root flow sta.tcl] >& $sta_log}]} {
        puts stderr [log_tail $sta_log]
        fail "OpenSTA failed at $corner, see $sta_log"
    }
    if {[catch {flow::slacks [read_text $sta_log]} slacks]} {
        fail "OpenSTA at $corner: $slacks"
    }
    dict set corners $corner $slacks
    set cpu [expr {$cpu + [flow::cpu_seconds [read_text $sta_timing]]}]
}
set worst [flow::worst $corners]

dict for {corner slacks} $corners {
    puts [format "%s: setup slack %.3f ns, hold slack %.3f ns" $corner \
        [dict get $slacks setup_slack] [dict get $slacks hold_slack]]
}
puts [format "cell area %.0f um2 in a die of %.0f um2, flow wall time %s s" $area $die $wall]
dict for {corner watts} $power {
    puts [format "power at %s (flow's report): %.3f mW" $corner [expr {$watts * 1e3}]]
}
puts "setup_slack_ns = [dict get $worst setup_slack]"
puts "hold_slack_ns = [dict get $worst hold_slack]"
puts "derate_pct = $derate_pct"
puts "violations = [expr {int($violations)}]"
puts "cpu_s = [format %.1f $cpu]"
