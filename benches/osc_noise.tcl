# Oscillator phase noise at 1 and 10 MHz by source, from its impulse sensitivity and device noise

set root [file normalize [file join [file dirname [info script]] ..]]
fconfigure stdout -buffering line
source [file join $root scripts osc_noise.tcl]

proc fail {message} {
    if {![string match "osc_noise: *" $message]} {
        set message "osc_noise: $message"
    }
    puts stderr $message
    exit 1
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set: run this bench through signoff"
    }
}

# The kicks, nudges and held phases are placed for band 6 at 0.607 V, where the oscillator holds
# 6.4 GHz at tt only
if {$::env(SIGNOFF_CORNER) ne "tt"} {
    fail "runs at tt only (band 6 at 0.607 V holds 6.4 GHz there), not at $::env(SIGNOFF_CORNER)"
}

if {[catch {osc_noise::measure [file join $::env(SIGNOFF_DIR) osc_noise] $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST)} result]} {
    fail $result
}

# Processor time of this process and every child it waited for (ngspice under /usr/bin/time)
proc process_cpu {} {
    set handle [open /proc/self/stat]
    set text [read $handle]
    close $handle
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    set ticks [expr {[lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Estimates from simulated sensitivities and device noise: ngspice's devices are silent in transient
puts "note: phase noise is an estimate from the impulse sensitivity and .noise at frozen phases"
puts [format "osc_pn_1mhz_dbc = %.2f" [dict get $result total_l1m_dbc]]
puts [format "osc_pn_10mhz_dbc = %.2f" [dict get $result total_l10m_dbc]]
foreach source [dict get $result sources] {
    lassign $source name l1m l10m
    puts [format "pn_1mhz_%s_dbc = %.2f" $name $l1m]
    puts [format "pn_10mhz_%s_dbc = %.2f" $name $l10m]
}
puts [format "gamma_rms = %.4f" [dict get $result gamma_rms]]
puts [format "gamma_dc = %.4f" [dict get $result gamma_dc]]
puts [format "gamma_dc_push = %.4f" [dict get $result gamma_dc_push]]
puts [format "gamma_tail_second = %.4f" [dict get $result gamma_tail_second]]
puts [format "q_max_fc = %.1f" [expr {[dict get $result q_max_c] * 1e15}]]
puts [format "kick_share_pct = %.2f" [expr {[dict get $result kick_share] * 100}]]
puts [format "frequency_ghz = %.4f" [expr {[dict get $result frequency_hz] * 1e-9}]]
set gains [dict get $result gains]
foreach unit {b m t} {
    puts [format "k_gate_%s_mhz_v = %.1f" $unit [expr {[dict get $gains k_$unit] * 1e-6}]]
}
puts [format "k_gate_sum_mhz_v = %.1f" [expr {[dict get $gains k_sum] * 1e-6}]]
puts [format "push_mhz_per_100ua = %.2f" [expr {[dict get $gains push_hz] * 1e-6}]]
puts [format "ngspice_cpu_s = %.1f" [dict get $result cpu_s]]
puts [format "cpu_s = %.1f" [process_cpu]]
