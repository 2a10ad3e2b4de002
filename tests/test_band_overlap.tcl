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

# The pushing run: the supply steps up at 60 ns and back down at 110.2 ns, with 100 ps edges
proc push_supply {time step} {
    if {$time < 60e-9 || $time > 110.3e-9} {
        return 1.2
    } elseif {$time < 60.1e-9} {
        return [expr {1.2 + $step * ($time - 60e-9) / 100e-12}]
    } elseif {$time < 110.2e-9} {
        return [expr {1.2 + $step}]
    }
    return [expr {1.2 + $step * (110.3e-9 - $time) / 100e-12}]
}

proc write_push {path f0 drift pushing step} {
    set time_step 2e-12
    set channel [open $path w]
    puts $channel " time vd supply"
    set phase 0.0
    set time 0.0
    while {$time <= 162e-9} {
        set supply [push_supply $time $step]
        puts $channel [format "%.10e %.10e %.10e" $time [expr {0.9 * sin($phase)}] $supply]
        set frequency [expr {$f0 + $drift * $time + $pushing * ($supply - 1.2)}]
        set phase [expr {$phase + 2 * acos(-1) * $frequency * $time_step}]
        set time [expr {$time + $time_step}]
    }
    close $channel
}

# A held staircase as the osc bench writes it: points {vctrl frequency} from the bottom of
# the window, the first level first_level long and the others level long, 100 ps steps.
# The frequency drifts by drift (Hz/s) from the start of each level.
proc held_state {time points first_level level drift} {
    set edge 100e-12
    set index 0
    set since $time
    if {$time >= $first_level} {
        set index [expr {int(($time - $first_level) / $level) + 1}]
        set since [expr {$time - $first_level - ($index - 1) * $level}]
    }
    if {$index >= [llength $points]} {
        set index [expr {[llength $points] - 1}]
        set since [expr {$time - $first_level - ($index - 1) * $level}]
    }
    lassign [lindex $points $index] vctrl frequency
    set frequency [expr {$frequency + $drift * $since}]
    if {$index > 0 && $since < $edge} {
        lassign [lindex $points $index-1] previous_vctrl previous_frequency
        set fraction [expr {$since / $edge}]
        set vctrl [expr {$previous_vctrl + $fraction * ($vctrl - $previous_vctrl)}]
        set frequency [expr {$previous_frequency + $fraction * ($frequency - $previous_frequency)}]
    }
    return [list $vctrl $frequency]
}

# The supply current carries a ripple of a fifth at twice the oscillator's frequency
proc write_held {path points {amplitude 0.85} {current 3.6e-3} {drift 0.0} {first_level 6e-9} {level 5e-9}} {
    set step 3e-12
    set substeps 4
    set stop [expr {$first_level + ([llength $points] - 1) * $level}]
    set channel [open $path w]
    puts $channel " time vd vc ivco"
    set phase 0.3
    set time 0.0
    while {$time <= $stop} {
        set vctrl [lindex [held_state $time $points $first_level $level $drift] 0]
        puts $channel [format "%.10e %.10e %.10e %.10e" $time [expr {$amplitude * sin($phase)}] $vctrl \
                           [expr {$current * (1 + 0.2 * sin(2 * $phase))}]]
        for {set i 0} {$i < $substeps} {incr i} {
            set frequency [lindex [held_state [expr {$time + ($i + 0.5) * $step / $substeps}] \
                                       $points $first_level $level $drift] 1]
            set phase [expr {$phase + 2 * acos(-1) * $frequency * $step / $substeps}]
        }
        set time [expr {$time + $step}]
    }
    close $channel
}

# Held points across the window in 0.1 V slices, from f_low and the slope of each slice
proc staircase {f_low slopes} {
    set points [list [list 0.35 $f_low]]
    set frequency $f_low
    set index 1
    foreach slope $slopes {
        set frequency [expr {$frequency + 0.1 * $slope}]
        lappend points [list [expr {0.35 + 0.1 * $index}] $frequency]
        incr index
    }
    return $points
}

# Held points of a band of the linear law in bands.txt
proc linear_staircase {f_mid k_vco} {
    set points {}
    for {set index 0} {$index <= 5} {incr index} {
        set vctrl [expr {0.35 + 0.1 * $index}]
        lappend points [list $vctrl [expr {$f_mid + $k_vco * ($vctrl - 0.6)}]]
    }
    return $points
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
    foreach row [read_table [file join $cases bands.txt]] {
        lassign $row code f_mid k_vco
        if {$code in $band_overlap::held_bands} {
            write_held [file join $folder [format held_%02d.dat $code]] [linear_staircase $f_mid $k_vco]
        }
    }
    foreach {name ticks} {osc_cpu.txt "12300 50" held_cpu_start.txt "4000 20" held_cpu_stop.txt "7100 30"} {
        set channel [open [file join $folder $name] w]
        puts $channel $ticks
        close $channel
    }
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
        [near [figure $output kvco_min_mhz_v] 224.0 0.5] \
        [near [figure $output kvco_max_mhz_v] 224.0 0.5] \
        [near [figure $output tank_amplitude_v] 0.85 0.005] \
        [near [figure $output vco_current_ma] 3.6 0.01] \
        [regexp -line {^6.400 GHz held by band 7 at 0.555 V$} $output] \
        [figure $output held_cpu_s] [figure $output cpu_s]
} -cleanup {
    removeDirectory known
} -result {0 1 1 1 1 1 1 1 1 1 1 31.1 123.5}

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

# Held control points

# Writes held files for the bands given as {band points ...} into a fresh folder and
# returns the held figures, with the candidate bands set to those bands
proc held_case {name bands args} {
    set folder [makeDirectory $name]
    set saved $band_overlap::held_bands
    set band_overlap::held_bands [dict keys $bands]
    try {
        dict for {band points} $bands {
            write_held [file join $folder [format held_%02d.dat $band]] $points {*}$args
        }
        return [band_overlap::held_figures $folder]
    } finally {
        set band_overlap::held_bands $saved
        removeDirectory $name
    }
}

# Slice slopes, smallest and largest in MHz/V, each compared with its expected value
proc held_slopes {figures slopes smallest largest} {
    set result {}
    foreach slice [dict get $figures slices] slope $slopes {
        lappend result [near [expr {[lindex $slice 2] * 1e-6}] $slope 0.3]
    }
    lappend result [near [expr {[dict get $figures kvco_min] * 1e-6}] $smallest 0.3] \
        [near [expr {[dict get $figures kvco_max] * 1e-6}] $largest 0.3]
}

test held-middle-steepest {the steepest slice mid-window and the shallowest at the bottom edge} -body {
    set figures [held_case middle [dict create 6 [staircase 6.35e9 {200e6 250e6 300e6 260e6 220e6}]]]
    held_slopes $figures {200 250 300 260 220} 200 300
} -result {1 1 1 1 1 1 1}

test held-bottom-steepest {the steepest slice at the bottom edge and the shallowest at the top} -body {
    set figures [held_case bottom [dict create 6 [staircase 6.35e9 {320e6 250e6 230e6 260e6 215e6}]]]
    held_slopes $figures {320 250 230 260 215} 215 320
} -result {1 1 1 1 1 1 1}

test held-top-steepest {the steepest slice at the top edge and the shallowest at the bottom} -body {
    set figures [held_case top [dict create 6 [staircase 6.35e9 {215e6 260e6 230e6 250e6 320e6}]]]
    held_slopes $figures {215 260 230 250 320} 215 320
} -result {1 1 1 1 1 1 1}

test held-falling {a slice where the frequency falls gives a negative K_VCO} -body {
    set figures [held_case falling [dict create 6 [staircase 6.35e9 {250e6 250e6 -100e6 250e6 250e6}]]]
    held_slopes $figures {250 250 -100 250 250} -100 250
} -result {1 1 1 1 1 1 1}

test held-choice-second {of two bands, the one that holds 6.4 GHz is chosen when it comes second} -body {
    set figures [held_case second [dict create \
        5 [staircase 6.45e9 {250e6 250e6 250e6 250e6 250e6}] \
        6 [staircase 6.36e9 {250e6 250e6 250e6 250e6 250e6}]]]
    list [dict get $figures band] [format %.3f [dict get $figures vctrl]]
} -result {6 0.510}

test held-choice-first {of two bands, the one that holds 6.4 GHz is chosen when it comes first} -body {
    set figures [held_case first [dict create \
        5 [staircase 6.36e9 {250e6 250e6 250e6 250e6 250e6}] \
        6 [staircase 6.27e9 {250e6 250e6 250e6 250e6 250e6}]]]
    list [dict get $figures band] [format %.3f [dict get $figures vctrl]]
} -result {5 0.510}

test held-choice-middle {where both bands hold 6.4 GHz, the one nearer the window's middle is chosen} -body {
    set low [held_case nearer_low [dict create \
        5 [staircase 6.39e9 {200e6 200e6 200e6 200e6 200e6}] \
        6 [staircase 6.33e9 {200e6 200e6 200e6 200e6 200e6}]]]
    set high [held_case nearer_high [dict create \
        5 [staircase 6.36e9 {200e6 200e6 200e6 200e6 200e6}] \
        6 [staircase 6.31e9 {200e6 200e6 200e6 200e6 200e6}]]]
    list [dict get $low band] [format %.3f [dict get $low vctrl]] \
        [dict get $high band] [format %.3f [dict get $high vctrl]]
} -result {6 0.700 5 0.550}

test held-choice-none {two bands that miss 6.4 GHz fail} -body {
    held_case none [dict create \
        5 [staircase 6.45e9 {250e6 250e6 250e6 250e6 250e6}] \
        6 [staircase 6.25e9 {250e6 250e6 250e6 250e6 250e6}]]
} -returnCodes error -match glob -result {no held band (5, 6) reaches 6.400 GHz in the window}

test held-amplitude {the tank's differential peak and the mean supply current near 6.4 GHz} -body {
    set figures [held_case amplitude [dict create 6 [staircase 6.3e9 {200e6 300e6 300e6 300e6 300e6}]] 0.4 2.5e-3]
    set point [dict get $figures point]
    list [format %.2f [dict get $point vctrl]] [format %.3f [dict get $point amplitude]] \
        [format %.3f [expr {[dict get $point current] * 1e3}]]
} -result {0.75 0.400 2.500}

# A quarter of the measured half is 1.5 ns on the first level and 1.225 ns on the others
test held-creep {a frequency falling by 1 MHz/ns on every level reads as each level's creep} -body {
    set figures [held_case creep [dict create 6 [staircase 6.35e9 {250e6 250e6 250e6 250e6 250e6}]] 0.8 3.6e-3 -1e15]
    set creeps [lmap point [dict get $figures held 6] {expr {[dict get $point creep] * 1e-6}}]
    list [near [expr {[dict get $figures creep] * 1e-6}] 1.5 0.1] [near [lindex $creeps 0] -1.5 0.1] \
        {*}[lmap creep [lrange $creeps 1 end] {near $creep -1.225 0.1}]
} -result {1 1 1 1 1 1 1}

test held-current-sign {a supply current of the wrong sign fails} -body {
    held_case reversed [dict create 6 [staircase 6.35e9 {250e6 250e6 250e6 250e6 250e6}]] 0.8 -3.6e-3
} -returnCodes error -match glob -result {band 6 at 0.55 V: the oscillator's supply current reads -0.0036 A}

test held-short-window {a staircase that stops below the top of the window fails} -body {
    held_case short [dict create 6 [lrange [staircase 6.35e9 {250e6 250e6 250e6 250e6 250e6}] 0 end-1]]
} -returnCodes error -match glob -result {*held levels run from 0.3500 to 0.7500 V, not from 0.35 to 0.85 V}

test held-gap {a staircase with a level left out fails} -body {
    held_case gap [dict create 6 [lreplace [staircase 6.35e9 {250e6 250e6 250e6 250e6 250e6}] 2 2]]
} -returnCodes error -match glob -result {*held levels 0.3500, 0.4500, 0.6500, 0.7500, 0.8500 V are not evenly spaced}

test held-missing {a run without one of the held files fails} -setup {
    set folder [makeDirectory noheld]
    synthetic_run $folder
    file delete $folder/held_06.dat
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*cannot read*held_06.dat*" $output] [regexp {kvco_m} $output]
} -cleanup {
    removeDirectory noheld
} -result {1 1 0}

test held-garbled {a held file with a field that is not a number fails} -body {
    band_overlap::held_points [file join $cases held_garbled held_06.dat]
} -returnCodes error -match glob -result {*held_06.dat line 5: '0.3S00000000e+00' is not a number}

test held-cpu-missing {a run without the ticks before the held runs fails} -setup {
    set folder [makeDirectory noheldcpu]
    synthetic_run $folder
    file delete $folder/held_cpu_start.txt
} -body {
    lassign [run_script $folder] status output
    list $status [string match "*cannot read*held_cpu_start.txt*" $output] [regexp -line {^(held_)?cpu_s =} $output]
} -cleanup {
    removeDirectory noheldcpu
} -result {1 1 0}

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
    list $status [string match "*cannot read*osc_cpu.txt*" $output] [regexp -line {^cpu_s =} $output]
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
