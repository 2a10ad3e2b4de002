# Tests of the noise budget (model/noise_budget.py) and the model bench's side of it

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases noise_budget]
set script [file join $here .. model noise_budget.py]
source [file join $here .. model azorel.tcl]

set boltzmann 1.380649e-23
set pi [expr {acos(-1)}]
set band [expr {100e6 - 10e3}]

# Runs the budget on a case file; returns {status output}
proc budget {name args} {
    set status [catch {exec python3 $::script [file join $::cases $name] {*}$args 2>@1} output]
    list $status $output
}

proc term {output name} {
    if {![regexp -line "^term $name: (\\S+) fs" $output -> value]} {
        return "no term $name"
    }
    return $value
}

proc total {output} {
    if {![regexp -line {^jitter_ps = (\S+)$} $output -> value]} {
        return "no jitter_ps"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value / $expected - 1) <= $tolerance}
}

# rms jitter in fs of a flat L (linear units) over the band, for an output at 6.4 GHz
proc flat_fs {level} {
    expr {sqrt(2 * $level * $::band) / (2 * $::pi * 6.4e9) * 1e15}
}

proc error_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc read_dict {path} {
    set handle [open $path]
    set text [regsub -all -line {^#.*$} [read $handle] ""]
    close $handle
    return $text
}

# flat densities passed whole
test flat-reference {-150 dBc/Hz times 32² over 10 kHz to 100 MHz gives 355.9 fs} -body {
    lassign [budget flat.txt] status output
    set expected [flat_fs [expr {1e-15 * 32 ** 2}]]
    list $status [near [term $output reference] $expected 2e-4] [near $expected 355.87 1e-4]
} -result {0 1 1}

test flat-total {the total is the root sum of squares of the terms} -body {
    lassign [budget flat.txt] status output
    set sum 0.0
    foreach name {reference gm sampler osc_tail} {
        set sum [expr {$sum + [term $output $name] ** 2}]
    }
    near [total $output] [expr {sqrt($sum) / 1000}] 5e-4
} -result 1

test gm-hand {g_m noise over (g_m·A)², divided by the duty cycle once} -body {
    lassign [budget flat.txt] status output
    set duty [expr {0.5e-9 * 200e6}]
    set phase [expr {1e-24 / (60e-6 * 0.5) ** 2 / $duty}]
    near [term $output gm] [flat_fs [expr {$phase / 2}]] 2e-3
} -result 1

test gm-doubled {twice the g_m noise density moves its term by sqrt(2) and no other} -body {
    lassign [budget flat.txt] - single
    lassign [budget gm_doubled.txt] - double
    list [near [expr {[term $double gm] / [term $single gm]}] [expr {sqrt(2)}] 1e-3] \
        [expr {[term $double reference] == [term $single reference]}]
} -result {1 1}

test gm-factor {without a density the g_m stage's noise is 4kT·factor·g_m} -body {
    lassign [budget gm_factor.txt] - output
    set density [expr {4 * $boltzmann * 298.15 * 1.5 * 60e-6}]
    set phase [expr {$density / (60e-6 * 0.5) ** 2 / 0.1}]
    near [term $output gm] [flat_fs [expr {$phase / 2}]] 2e-3
} -result 1

test sampler-hand {kT/C folded as 2kT/(C_s·f_ref)/A², half of it in L} -body {
    lassign [budget flat.txt] - output
    set phase [expr {2 * $boltzmann * 298.15 / (100e-15 * 200e6) / 0.5 ** 2}]
    list [near [term $output sampler] [flat_fs [expr {$phase / 2}]] 2e-3] \
        [regexp -line {^term sampler: .* \(-150.84 dBc/Hz in band\)$} $output]
} -result {1 1}

# oscillator sources passed whole
test oscillator-white {-115 and -135 dBc/Hz fit a pure f^-2 and integrate to its closed form} -body {
    lassign [budget oscillator.txt] status output
    set integral [expr {10 ** -11.5 * 1e12 * (1 / 10e3 - 1 / 100e6)}]
    set expected [expr {sqrt(2 * $integral) / (2 * $pi * 6.4e9) * 1e15}]
    list $status [near [term $output osc_pair] $expected 1e-3]
} -result {0 1}

test oscillator-points {each source's fit passes through its two points} -setup {
    set path [file join [temporaryDirectory] densities.dat]
} -body {
    lassign [budget oscillator.txt --densities $path] status output
    set handle [open $path]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set levels {}
    foreach row $rows {
        if {[string index $row 0] ne "#" && ([near [lindex $row 0] 1e6 1e-5] || [near [lindex $row 0] 10e6 1e-5])} {
            lappend levels {*}[lrange $row 4 5]
        }
    }
    list [lindex $rows 1] $levels
} -cleanup {
    file delete $path
} -result {{# f_hz reference gm sampler osc_tail osc_pair total} {-83.000 -115.000 -108.000 -135.000}}

test oscillator-shallow {a source falling by less than 20 dB a decade cannot be fitted} -body {
    budget shallow_source.txt
} -match glob -result {1 {*source floor: -115 and -130 dBc/Hz fall by 15 dB a decade*}}

# inputs that must fail
test input-missing-file {a missing input fails} -body {
    budget no_such_case.txt
} -match glob -result {1 {*cannot read*no_such_case.txt*}}

test input-missing-key {a missing key fails and names the key} -body {
    budget missing_key.txt
} -match glob -result {1 {*c_s_f is missing*}}

test input-garbled {a garbled number fails and names its line} -body {
    budget garbled.txt
} -match glob -result {1 {*garbled.txt:6: '0.5o' is not a number*}}

test input-empty-table {an empty transfer table fails} -body {
    budget empty_table.txt
} -match glob -result {1 {*the transfer table is empty*}}

test input-short-table {a table that stops short of 100 MHz fails} -body {
    budget short_table.txt
} -match glob -result {1 {*spans 1000 to 5e+07 Hz*}}

test input-no-source {an input without the oscillator fails} -body {
    budget no_source.txt
} -match glob -result {1 {*no osc_source line*}}

test input-no-jitter {a failed budget prints no jitter_ps} -body {
    lindex [budget garbled.txt] 1
} -match regexp -result {^(?!.*jitter_ps).*$}

# the loop's transfers
set loop [dict create kd 3.98e-6 kvco 261e6 r 3.29e3 c1 60.1e-12 c2 3.045e-12 delay 0.49e-9 f_osc 6.4e9]

test transfer-ends {the in-band terms pass at 10 kHz and the oscillator's at 100 MHz} -body {
    lassign [linear::transfer $loop [expr {2 * $pi * 10e3}]] low_through low_error
    lassign [linear::transfer $loop [expr {2 * $pi * 100e6}]] high_through high_error
    list [near $low_through 1 1e-3] [expr {$low_error < 1e-4}] [expr {$high_through < 0.01}] [near $high_error 1 0.1]
} -result {1 1 1 1}

test transfer-closed-loop {|H| agrees with the closed loop the bandwidth is read from} -body {
    set omega [expr {2 * $pi * 3e6}]
    near [expr {sqrt([lindex [linear::transfer $loop $omega] 0])}] [linear::closed_loop $loop $omega] 1e-9
} -result 1

# C_s and the temperature from the netlist and the header
test capacitance-typical {6 by 6 µm of cap_cmim at typical is 54.96 fF} -body {
    near [model::sampler_capacitance [file join $cases cells.spice] [file join $cases header_typ.spice]] 54.96e-15 1e-6
} -result 1

test capacitance-sized {the size and multiplier of the capacitor on vsp count, at the header's corner} -body {
    set c [model::sampler_capacitance [file join $cases cells_sized.spice] [file join $cases header_bcs.spice]]
    near $c [expr {2 * (0.9 * 1.5e-15 * 40 + 2 * 40e-18 * 13)}] 1e-6
} -result 1

test capacitance-missing {a sampler without a capacitor on vsp fails} -body {
    error_message {model::sampler_capacitance [file join $cases cells_no_cap.spice] [file join $cases header_typ.spice]}
} -match glob -result {*has 0 cap_cmim on vsp*}

test temperature {the header's .temp, and none fails} -body {
    list [model::corner_temperature [file join $cases header_bcs.spice]] \
        [error_message {model::corner_temperature [file join $cases header_no_temp.spice]}]
} -match glob -result {-40 {*sets no .temp*}}

# the bench's side, on the oscillator's stand-in
set parameters [dict create gm_s 59.2e-6 a_v 0.437 width0_s 0.292e-9 width_step_s 39.8e-12 trim_code 12 \
    lead_s 0.1055e-9 r_ohm 3.29e3 c1_f 60.1e-12 c2_f 3.00e-12 kvco_lock_hz_per_v 261e6]

test bench-budget {the bench's input runs through the budget and gives every term} -setup {
    set dir [file join [temporaryDirectory] noise]
} -body {
    set result [model::noise_budget $dir $parameters [read_dict [file join $cases osc_standin.dict]] 54.96e-15 25]
    set names [lmap line [dict get $result lines] {
        expr {[regexp {^term (\S+):} $line -> name] ? $name : [continue]}
    }]
    list $names [string is double -strict [dict get $result jitter_ps]] [file exists [file join $dir densities.dat]]
} -cleanup {
    file delete -force $dir
} -result {{reference gm sampler osc_tail osc_pair osc_coil} 1 1}

test bench-bad-source {an oscillator source that is not a triple fails} -setup {
    set dir [file join [temporaryDirectory] noise]
} -body {
    error_message {model::noise_budget $dir $parameters {sources {{tail -83}}} 54.96e-15 25}
} -cleanup {
    file delete -force $dir
} -match glob -result {*not {name l1m_dbc l10m_dbc}*}

test bench-no-oscillator {without scripts/osc_noise.tcl the estimate does not run} -setup {
    set saved $model::root
    set model::root [makeDirectory empty_root]
} -body {
    error_message {model::jitter_estimate [file join [temporaryDirectory] noise] $parameters}
} -cleanup {
    set model::root $saved
    removeDirectory empty_root
} -match glob -result {*scripts/osc_noise.tcl is missing*}

cleanupTests
