# Tests of scripts/band_overlap.tcl
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases band_overlap]
set script [file join $root scripts band_overlap.tcl]
source $script

# Waveform writers for synthetic runs

proc read_table {path} {
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && [string index [string trim $line] 0] ne "#"} {
            lappend rows $line
        }
    }
    close $channel
    return $rows
}

# vctrl of a sweep run: held at 0.35 V, ramped from 5 to 10 ns, held at 0.85 V
proc sweep_vctrl {time} {
    if {$time < 5e-9} {
        return 0.35
    } elseif {$time < 10e-9} {
        return [expr {0.35 + 0.5 * ($time - 5e-9) / 5e-9}]
    }
    return 0.85
}

# One band as the osc bench writes it. Phase is integrated in steps far finer
# than the samples that are written.
proc write_band {path f_mid k_vco} {
    set step 3e-12
    set substeps 10
    set channel [open $path w]
    puts $channel " time vd vc"
    set phase 0.0
    set time 0.0
    while {$time <= 14e-9} {
        puts $channel [format "%.10e %.10e %.10e" $time [expr {0.9 * sin($phase)}] [sweep_vctrl $time]]
        for {set i 0} {$i < $substeps} {incr i} {
            set vctrl [sweep_vctrl [expr {$time + ($i + 0.5) * $step / $substeps}]]
            set phase [expr {$phase + 2 * acos(-1) * ($f_mid + $k_vco * ($vctrl - 0.6)) * $step / $substeps}]
        }
        set time [expr {$time + $step}]
    }
    close $channel
}

# The mode run: half is high from 12.2 to 15.5 ns and the frequency drifts
proc write_mode {path f0 drift shift} {
    set step 2e-12
    set channel [open $path w]
    puts $channel " time vd half"
    set phase 0.0
    set time 0.0
    while {$time <= 18.7e-9} {
        set half [expr {$time > 12.2e-9 && $time < 15.5e-9 ? 1.2 : 0.0}]
        puts $channel [format "%.10e %.10e %.10e" $time [expr {0.9 * sin($phase)}] $half]
        set frequency [expr {$f0 + $drift * $time + ($half > 0.6 ? $shift : 0.0)}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $step}]
        set time [expr {$time + $step}]
    }
    close $channel
}

# The pushing run: the supply steps up at 18.7 ns and back down at 22.5 ns, with 100 ps edges
proc push_supply {time step} {
    if {$time < 18.7e-9 || $time > 22.6e-9} {
        return 1.2
    } elseif {$time < 18.8e-9} {
        return [expr {1.2 + $step * ($time - 18.7e-9) / 100e-12}]
    } elseif {$time < 22.5e-9} {
        return [expr {1.2 + $step}]
    }
    return [expr {1.2 + $step * (22.6e-9 - $time) / 100e-12}]
}

proc write_push {path f0 drift pushing step} {
    set time_step 2e-12
    set channel [open $path w]
    puts $channel " time vd supply"
    set phase 0.0
    set time 0.0
    while {$time <= 26.2e-9} {
        set supply [push_supply $time $step]
        puts $channel [format "%.10e %.10e %.10e" $time [expr {0.9 * sin($phase)}] $supply]
        set frequency [expr {$f0 + $drift * $time + $pushing * ($supply - 1.2)}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $time_step}]
        set time [expr {$time + $time_step}]
    }
    close $channel
}

proc synthetic_run {folder} {
    global cases
    file mkdir $folder
    foreach row [read_table [file join $cases bands.txt]] {
        lassign $row code f_mid k_vco
        write_band [file join $folder [format band_%02d.dat $code]] $f_mid $k_vco
    }
    lassign [lindex [read_table [file join $cases mode.txt]] 0] f0 drift shift
    write_mode [file join $folder mode.dat] $f0 $drift $shift
    lassign [lindex [read_table [file join $cases push.txt]] 0] f0 drift pushing step
    write_push [file join $folder push.dat] $f0 $drift $pushing $step
    set channel [open [file join $folder osc_cpu.txt] w]
    puts $channel "12300 50"
    close $channel
}

# Runs the script as the bench does; returns {exit-code output}
proc run_script {folder} {
    global script
    set code [catch {exec tclsh $script $folder 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        return [list $status $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return "no $name"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Summaries {low middle high} with a step of 70 MHz and chosen half spans
proc summaries {half_spans} {
    set result {}
    set code 0
    foreach span $half_spans {
        set middle [expr {6.9e9 - 70e6 * $code}]
        lappend result [list [expr {$middle - $span}] $middle [expr {$middle + $span}]]
        incr code
    }
    return $result
}

# Frequency reader

test crossings-sine {rising zero crossings of a sine sit one period apart} -body {
    set columns [band_overlap::read_columns [file join $cases sine_6g25.dat] {time vd}]
    set crossings [band_overlap::rising_crossings [dict get $columns time] [dict get $columns vd]]
    set first [expr {0.1e-9 + (1 - 0.3 / (2 * acos(-1))) / 6.25e9}]
    list [llength $crossings] [near [lindex $crossings 0] $first 0.05e-12]
} -result {20 1}

test periods-sine {every period of the sine reads 6.25 GHz} -body {
    set columns [band_overlap::read_columns [file join $cases sine_6g25.dat] {time vd}]
    set worst 0.0
    foreach {middle frequency} [band_overlap::periods [dict get $columns time] [dict get $columns vd]] {
        set worst [expr {max($worst, abs($frequency / 6.25e9 - 1))}]
    }
    expr {$worst < 1e-4}
} -result 1

# Overlap arithmetic

test overlap-equal {equal spans give the overlap of the tuning law} -body {
    set values [band_overlap::overlaps [summaries [lrepeat 16 56e6]]]
    list [llength $values] [near [tcl::mathfunc::min {*}$values] 60.0 1e-9] \
        [near [tcl::mathfunc::max {*}$values] 60.0 1e-9]
} -result {15 1 1}

test overlap-min-early {the smallest overlap is found when it comes first} -body {
    set spans [lrepeat 16 56e6]
    lset spans 3 42e6
    lset spans 10 49e6
    lassign [band_overlap::overlap_min [summaries $spans]] value code
    list [near $value 40.0 1e-9] $code
} -result {1 2}

test overlap-min-late {the smallest overlap is found when it comes last} -body {
    set spans [lrepeat 16 56e6]
    lset spans 3 49e6
    lset spans 10 42e6
    lassign [band_overlap::overlap_min [summaries $spans]] value code
    list [near $value 40.0 1e-9] $code
} -result {1 9}

test overlap-order {a band above its lower-code neighbour is an error} -body {
    set bands [summaries [lrepeat 16 56e6]]
    set swapped [lreplace $bands 4 5 [lindex $bands 5] [lindex $bands 4]]
    band_overlap::overlaps $swapped
} -returnCodes error -match glob -result {band order broken: code 5 is not below code 4}

# Whole script on synthetic runs

test script-known {the script reads back the synthetic sweep} -setup {
    set folder [makeDirectory known]
    synthetic_run $folder
} -body {
    lassign [run_script $folder] status output
    list $status \
        [near [figure $output f_min_ghz] 5.794 0.0005] \
        [near [figure $output f_max_ghz] 6.956 0.0005] \
        [near [figure $output overlap_min_pct] 60.0 0.5] \
        [near [figure $output mode_shift_mhz] 5.0 0.05] \
        [near [figure $output pushing_mhz_per_v] -150.0 1.0] \
        [figure $output cpu_s]
} -cleanup {
    removeDirectory known
} -result {0 1 1 1 1 1 123.5}

test script-reversed {bands written in the opposite code order fail} -setup {
    set folder [makeDirectory reversed]
    synthetic_run $folder
    for {set code 0} {$code < 8} {incr code} {
        set low [file join $folder [format band_%02d.dat $code]]
        set high [file join $folder [format band_%02d.dat [expr {15 - $code}]]]
        file rename $low $folder/swap.dat
        file rename $high $low
        file rename $folder/swap.dat $high
    }
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*band order broken*" $output]
} -cleanup {
    removeDirectory reversed
} -result {1 1}

# Bad input

test missing-file {a folder without the bench's files fails} -setup {
    set folder [makeDirectory empty]
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*cannot read*band_00.dat*" $output]
} -cleanup {
    removeDirectory empty
} -result {1 1}

test short-row {a short row fails with its line number} -body {
    lassign [run_script [file join $cases short_row]] status output
    list $status [string match "*band_00.dat line 4: 2 fields, expected 3*" $output]
} -result {1 1}

test garbled-file {a field that is not a number fails with its line number} -body {
    lassign [run_script [file join $cases garbled]] status output
    list $status [string match "*band_00.dat line 4: '2.6170\{000e-01' is not a number*" $output]
} -result {1 1}

test no-header {a file without the names line fails} -body {
    lassign [run_script [file join $cases no_header]] status output
    list $status [string match "*no column 'time'*" $output]
} -result {1 1}

test mode-without-switch {a mode run in which half never moves fails} -setup {
    set folder [makeDirectory still]
    set channel [open $folder/mode.dat w]
    puts $channel " time vd half"
    for {set i 0} {$i < 2000} {incr i} {
        puts $channel [format "%.6e %.6e 0" [expr {$i * 3e-12}] [expr {sin($i * 0.3)}]]
    }
    close $channel
} -body {
    band_overlap::mode_shift $folder/mode.dat
} -cleanup {
    removeDirectory still
} -returnCodes error -match glob -result {*half must rise once and then fall once}

test push-rising {pushing of the other sign, with the drift reversed, reads back with its sign} -setup {
    set folder [makeDirectory rising]
    write_push $folder/push.dat 6.4e9 -3e14 220e6 0.06
} -body {
    format %.0f [expr {[band_overlap::pushing $folder/push.dat] * 1e-6}]
} -cleanup {
    removeDirectory rising
} -result 220

test push-without-step {a pushing run in which the supply never moves fails} -setup {
    set folder [makeDirectory flat]
    write_push $folder/push.dat 6.4e9 0 -150e6 0.0
} -body {
    band_overlap::pushing $folder/push.dat
} -cleanup {
    removeDirectory flat
} -returnCodes error -match glob -result {*supply must rise once and then fall once}

test push-missing {a folder without push.dat fails} -setup {
    set folder [makeDirectory nopush]
    synthetic_run $folder
    file delete $folder/push.dat
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*cannot read*push.dat*" $output]
} -cleanup {
    removeDirectory nopush
} -result {1 1}

test cpu-missing {a run without its tick file fails, never cpu_s = 0} -setup {
    set folder [makeDirectory nocpu]
    synthetic_run $folder
    file delete $folder/osc_cpu.txt
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*cannot read*osc_cpu.txt*" $output] [regexp {cpu_s} $output]
} -cleanup {
    removeDirectory nocpu
} -result {1 1 0}

test cpu-garbled {a tick file without two counts fails} -setup {
    set folder [makeDirectory badcpu]
    synthetic_run $folder
    set channel [open $folder/osc_cpu.txt w]
    puts $channel "12300"
    close $channel
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*does not hold two tick counts*" $output]
} -cleanup {
    removeDirectory badcpu
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
