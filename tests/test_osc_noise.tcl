# Tests of the oscillator phase-noise measurement

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts osc_noise.tcl]
set cases [file join $here cases osc_noise]

proc case {name} {
    return [file join $::cases $name]
}

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [lrange [dict get $options -errorcode] 0 1]
}

proc rounded {values} {
    lmap value $values {format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]}
}

# Synthetic tank waves

# A known sensitivity, with a mean and a phase offset so that a swapped sign, a shifted phase or a
# lost mean all show
proc true_gamma {phase} {
    expr {0.3 + 0.6 * cos($phase + 0.4)}
}

set frequency 6.4e9
set q_max 5e-13
set step 0.5e-12

# Free and kicked differential waves, 0.4 V peak, sampled every step. At each kick the kicked wave's
# phase steps by true_gamma(phase) * charge / q_max, the phase counted from its own last rising zero
# crossing at the kick's centre. Returns {free kicked} as crossing sets.
proc synthetic {times_of_kicks charge} {
    global frequency q_max step
    set pi [expr {acos(-1)}]
    set width $osc_noise::kick_width
    set stop [expr {[lindex $times_of_kicks end] + 8 / $frequency}]
    set times {}
    set free {}
    set kicked {}
    set offset 0.0
    set next 0
    for {set time 0.0} {$time < $stop} {set time [expr {$time + $step}]} {
        if {$next < [llength $times_of_kicks] && $time >= [lindex $times_of_kicks $next] + $width} {
            set centre [expr {[lindex $times_of_kicks $next] + $width / 2}]
            set phase [expr {fmod(2 * $pi * $frequency * $centre + $offset, 2 * $pi)}]
            set offset [expr {$offset + [true_gamma $phase] * $charge / $q_max}]
            incr next
        }
        lappend times $time
        lappend free [expr {0.4 * sin(2 * $pi * $frequency * $time)}]
        lappend kicked [expr {0.4 * sin(2 * $pi * $frequency * $time + $offset)}]
    }
    return [list [osc_noise::crossing_sets $times $free] [osc_noise::crossing_sets $times $kicked]]
}

proc kick_list {count} {
    global frequency
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        lappend times [expr {2e-9 + $k * $osc_noise::kick_spacing / $frequency}]
    }
    return $times
}

# Largest difference from true_gamma over the kicks, in units of 0.001
proc worst_error {points} {
    set worst 0.0
    foreach point $points {
        lassign $point phase gamma
        set worst [expr {max($worst, abs($gamma - [true_gamma $phase]))}]
    }
    return [expr {round($worst * 1000)}]
}

test kicks-known {a 1 % kick reads back true_gamma at each kick's phase} -body {
    lassign [synthetic [kick_list 12] 5e-15] free kicked
    set points [osc_noise::kick_gammas $free $kicked [kick_list 12] 5e-15 $q_max]
    expr {[llength $points] == 12 && [worst_error $points] <= 20}
} -result 1

test kicks-negative {a kick of the other sign reads back the same sensitivity} -body {
    lassign [synthetic [kick_list 12] -5e-15] free kicked
    set points [osc_noise::kick_gammas $free $kicked [kick_list 12] -5e-15 $q_max]
    expr {[worst_error $points] <= 20}
} -result 1

test kicks-sign {a kick that brings the crossings earlier gives a positive Gamma} -body {
    set times [kick_list 1]
    lassign [synthetic $times 5e-15] free kicked
    lassign [lindex [osc_noise::kick_gammas $free $kicked $times 5e-15 $q_max] 0] phase gamma
    set expected [true_gamma [expr {fmod(2 * acos(-1) * $frequency * ([lindex $times 0] + 0.5e-12), 2 * acos(-1))}]]
    list [expr {$expected > 0.5}] [expr {$gamma > 0}] [expr {abs($gamma - $expected) < 0.02}]
} -result {1 1 1}

test kicks-phase {each kick's phase is read from the wave's rising zero crossing} -body {
    set times [kick_list 3]
    lassign [synthetic $times 5e-15] free kicked
    set pi [expr {acos(-1)}]
    set errors {}
    foreach point [osc_noise::kick_gammas $free $kicked $times 5e-15 $q_max] time $times {
        set expected [expr {fmod(2 * $pi * $frequency * ($time + 0.5e-12), 2 * $pi)}]
        lappend errors [expr {abs([lindex $point 0] - $expected) < 0.02}]
    }
    set errors
} -result {1 1 1}

test kicks-flat {a wave with no crossing around a kick fails} -body {
    set flat {}
    for {set k 0} {$k < 4000} {incr k} {
        lappend flat [expr {$k * 1e-12}]
    }
    set sets [osc_noise::crossing_sets $flat [lrepeat [llength $flat] 0.1]]
    error_code {osc_noise::kick_gammas $sets $sets {2e-9} 5e-15 $q_max}
} -result {OSC_NOISE RANGE}

test kicks-missing {a missing wave file fails} -body {
    error_code {crossings::read_wrdata [case no_such.data] {2}}
} -result {CROSSINGS MISSING}

# Fourier series and rms

test fourier-known {the series of a known sensitivity, both orders of its points} -body {
    set pi [expr {acos(-1)}]
    set points {}
    for {set k 0} {$k < 20} {incr k} {
        set phase [expr {fmod($k * 0.618 * 2 * $pi, 2 * $pi)}]
        lappend points [list $phase [true_gamma $phase]]
    }
    set forward [osc_noise::fourier $points 3]
    set backward [osc_noise::fourier [lreverse $points] 3]
    list [rounded $forward] [rounded $backward] [rounded [osc_noise::series_rms $forward]]
} -result [list [rounded [list 0.3 [expr {0.6 * cos(0.4)}] [expr {-0.6 * sin(0.4)}] 0 0 0 0]] \
    [rounded [list 0.3 [expr {0.6 * cos(0.4)}] [expr {-0.6 * sin(0.4)}] 0 0 0 0]] [rounded [expr {sqrt(0.09 + 0.18)}]]]

# Conversion to phase noise

test current-pn {Gamma^2 S of 1e-22 A^2/Hz at q_max 0.5 pC and 1 MHz, a diffusion of Gamma^2 S / (2 q_max^2)} -body {
    format %.2f [osc_noise::current_pn 1e-22 5e-13 1e6]
} -result [format %.2f [expr {10 * log10(1e-22 / (2 * 25e-26 * pow(2 * acos(-1) * 1e6, 2)))}]]

test current-pn-value {the same by hand: -112.95 dBc/Hz} -body {
    format %.2f [osc_noise::current_pn 1e-22 5e-13 1e6]
} -result -112.95

test voltage-pn {100 MHz/V on 1e-16 V^2/Hz at 1 MHz is a frequency noise of 1 Hz^2/Hz} -body {
    format %.2f [osc_noise::voltage_pn 100e6 1e-16 1e6]
} -result -123.01

test no-noise {a source with no noise fails rather than reading minus infinity} -body {
    error_code {osc_noise::current_pn 0.0 5e-13 1e6}
} -result {OSC_NOISE RANGE}

# A group's densities at each phase, white at 1 GHz and flicker at 1 MHz
proc flat_noise {white flicker} {
    set noise [dict create]
    for {set k 0} {$k < $osc_noise::phases} {incr k} {
        dict set noise $k tank_p [dict create frequency {1e6 1e9} pair [list [expr {$white + $flicker}] $white]]
    }
    return $noise
}

test weighted-flat {a constant Gamma takes white and flicker alike} -body {
    format %.4g [osc_noise::weighted_current [flat_noise 1e-22 3e-22] pair 1e6 {tank_p {0.5} 0.0}]
} -result 1e-22

test weighted-cosine {Gamma = cos: white at half its square, flicker with no mean left out} -body {
    list [format %.4g [osc_noise::weighted_current [flat_noise 1e-22 0.0] pair 1e6 {tank_p {0 1 0} 0.0}]] \
        [expr {[osc_noise::weighted_current [flat_noise 0.0 1e-22] pair 1e6 {tank_p {0 1 0} 0.0}] < 1e-30}]
} -result {5e-23 1}

test power-sum {two equal sources add 3 dB} -body {
    format %.2f [osc_noise::power_sum {-100 -100}]
} -result -96.99

# ngspice noise files

test raw-groups {a device's share and its own resistor, parts left out} -body {
    set densities [osc_noise::group_densities [osc_noise::read_raw [case two_devices.txt]] xr30]
    list [lmap value [dict get $densities pair] {format %.3g $value}] \
        [lmap value [dict get $densities varactor] {format %.3g $value}] \
        [lmap value [dict get $densities own] {format %.3g $value}] \
        [format %.3g [osc_noise::at_frequency $densities total 1e9]]
} -result {{9e-24 1.44e-24} {1.6e-23 2.56e-24} {1.6e-23 2.56e-24} 4e-24}

test raw-short {a file with fewer values than its header says fails} -body {
    error_code {osc_noise::read_raw [case short_values.txt]}
} -result {OSC_NOISE GARBLED}

test raw-number {a value that is not a number fails} -body {
    error_code {osc_noise::read_raw [case not_a_number.txt]}
} -result {OSC_NOISE GARBLED}

test raw-unknown {a device in no group fails rather than dropping its noise} -body {
    error_code {osc_noise::group_densities [osc_noise::read_raw [case unknown_device.txt]]}
} -result {OSC_NOISE UNKNOWN}

test raw-total {devices that do not add to the total fail} -body {
    error_code {osc_noise::group_densities [osc_noise::read_raw [case wrong_total.txt]]}
} -result {OSC_NOISE GARBLED}

test raw-missing {a missing noise file fails} -body {
    error_code {osc_noise::read_raw [case no_such.txt]}
} -result {FIT MISSING}

test raw-frequency {a frequency that was not run fails} -body {
    set densities [osc_noise::group_densities [osc_noise::read_raw [case two_devices.txt]]]
    error_code {osc_noise::at_frequency $densities pair 1e7}
} -result {OSC_NOISE MISSING}

# Inputs of the whole measurement

test coil {the coil's half inductance and series loss from its netlist} -body {
    osc_noise::coil
} -result {5e-10 1.83}

test header-temperature {the corner's .temp sets the coil's noise, 27 C without one} -body {
    list [osc_noise::header_temperature [makeFile ".lib models.lib mos_tt\n.temp 25\n" with_temp.spice]] \
        [osc_noise::header_temperature [makeFile ".lib models.lib mos_tt\n" without_temp.spice]]
} -result {298.15 300.15}

test measure-missing {a missing header fails before any run} -body {
    error_code {osc_noise::measure [makeDirectory osc_noise_run] [case no_such.spice] [case no_such.spice]}
} -result {OSC_NOISE MISSING}

cleanupTests
