# Tests of the model's block fits and its linear loop

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]
source [file join $here .. model linear.tcl]
set cases [file join $here cases fit]
set pi [expr {acos(-1)}]

proc case {name} {
    return [file join $::cases $name]
}

proc error_code {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    return [lrange [dict get $options -errorcode] 0 1]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# least squares

test least_squares-line {a line through exact points} -body {
    lassign [fit::least_squares {{1 0} {1 1} {1 2} {1 3}} {1 3 5 7}] a b
    list [near $a 1 1e-9] [near $b 2 1e-9]
} -result {1 1}

test least_squares-small-unit {a line through three points 15 ps apart, in seconds, is fixed} -body {
    lassign [fit::least_squares {{1 150e-12} {1 165e-12} {1 180e-12}} {97e-15 115e-15 125e-15}] a b
    list [near $b [expr {28e-15 / 30e-12}] 0.01] [near [expr {$a + $b * 165e-12}] [expr {337e-15 / 3}] 1e-17]
} -result {1 1}

test least_squares-singular {points that fix only one coefficient fail} -body {
    error_code {fit::least_squares {{1 2} {1 2} {1 2}} {1 2 3}}
} -result {FIT SINGULAR}

# oscillator

# Held levels on the fit's own schedule: 6.3 GHz + 200 MHz/V, 1 MHz up in half rate, div2 40 ps and
# div_out 100 ps after a tank crossing
set held_schedule [fit::osc_schedule $fit::held_levels $fit::held_time $fit::held_settle 1 $fit::held_first]

test osc_measure-held {each level's frequency, the mode step and the dividers' delays} -body {
    set env(SIGNOFF_VDD) 1.2
    set result [fit::osc_measure $cases 3 $held_schedule]
    set worst 0.0
    foreach point [dict get $result points] {
        lassign $point vctrl frequency
        set worst [expr {max($worst, abs($frequency - 6.3e9 - 200e6 * ($vctrl - 0.6)))}]
    }
    list [llength [dict get $result points]] [expr {$worst < 0.1e6}] [near [dict get $result mode_shift_hz] 1e6 0.05e6] \
        [near [dict get $result div2_delay_s] 40e-12 2e-12] [near [dict get $result divider_phase_s] 100e-12 3e-12]
} -result {7 1 1 1 1}

test osc_measure-swing {the tank's peak and common mode at each level, and between two levels} -body {
    set env(SIGNOFF_VDD) 1.2
    set swing [dict get [fit::osc_measure $cases 3 $held_schedule] swing]
    set worst 0.0
    foreach point $swing {
        lassign $point vctrl peak common
        set worst [expr {max($worst, abs($peak - 0.9 - 0.2 * ($vctrl - 0.6)), abs($common - 0.45 - 0.1 * ($vctrl - 0.6)))}]
    }
    lassign [fit::swing_at $swing 0.62] peak common
    list [llength $swing] [expr {$worst < 0.004}] [near $peak 0.904 0.004] [near $common 0.452 0.001]
} -result {7 1 1 1}

test swing_at-order {levels in either order give the same swing} -body {
    set points {{0.4 0.8 0.40} {0.6 1.0 0.50}}
    lmap order [list $points [lreverse $points]] {
        lmap value [fit::swing_at $order 0.45] {format %.4f $value}
    }
} -result {{0.8500 0.4250} {0.8500 0.4250}}

test swing_at-outside {a control voltage outside the held levels fails} -body {
    list [error_code {fit::swing_at {{0.4 0.8 0.4} {0.6 1.0 0.5}} 0.7}] [error_code {fit::swing_at {{0.4 0.8 0.4}} 0.4}]
} -result {{FIT RANGE} {FIT SHORT}}

test tank_swing-flat {a tank that does not swing fails} -body {
    error_code {fit::tank_swing [lmap k [lrepeat 100 0] {expr {1e-12 * [incr ::flat]}}] [lrepeat 100 0.1] [lrepeat 100 0.9] 0 1}
} -result {FIT SHORT}

test osc_measure-wrong-schedule {a schedule whose levels the run did not hold fails} -body {
    set env(SIGNOFF_VDD) 1.2
    error_code {fit::osc_measure $cases 3 [lreplace $held_schedule 2 2 [lreplace [lindex $held_schedule 2] 1 1 0.5]]}
} -result {FIT GARBLED}

test wrdata-garbled {a garbled oscillator file fails} -body {
    error_code {crossings::read_wrdata [file join $cases ramp_garbled.data] {2 3}}
} -result {CROSSINGS GARBLED}

test osc_measure-missing {a missing run fails} -body {
    error_code {fit::osc_measure $cases 4 $held_schedule}
} -result {CROSSINGS MISSING}

test osc_schedule-levels {levels follow one another, each measured after its settling} -body {
    set schedule [fit::osc_schedule {0.35 0.6 0.85} 1e-9 0.3e-9 0]
    lassign [lindex $schedule 1] name vctrl from to
    list [llength $schedule] $name $vctrl [near $from [expr {$fit::osc_first + 0.3e-9}] 1e-15] \
        [near [lindex $schedule end 1] [expr {$fit::osc_first + 2e-9}] 1e-15]
} -result {4 1 0.6 1 1}

test osc_schedule-held-first {the held band's first level lasts 30 ns, is measured over 15 to 30 ns, and the steps follow} -body {
    lassign [lindex $held_schedule 0] name vctrl from to
    lassign [lindex $held_schedule 1] - - next_from next_to
    list $name $vctrl [near $from 15e-9 1e-15] [near $to 30e-9 1e-15] \
        [near $next_from [expr {30e-9 + $fit::held_settle}] 1e-15] [near $next_to [expr {30e-9 + $fit::held_time}] 1e-15]
} -result {0 0.25 1 1 1 1}

test slice_gains-known {200, 500 and 100 MHz/V between neighbouring held points, in any order} -body {
    set points {{0.85 6.45e9} {0.35 6.35e9} {0.55 6.42e9} {0.45 6.37e9}}
    lmap slice [fit::slice_gains $points] {
        lassign $slice from to gain
        list $from $to [expr {round($gain / 1e6)}]
    }
} -result {{0.35 0.45 200} {0.45 0.55 500} {0.55 0.85 100}}

test slice_gains-falling {a falling slice keeps its sign} -body {
    expr {round([lindex [fit::slice_gains {{0.35 6.35e9} {0.45 6.34e9} {0.55 6.36e9}}] 0 2] / 1e6)}
} -result -100

test slice_gains-short {two points give one slice only, which is too few} -body {
    error_code {fit::slice_gains {{0.35 6.35e9} {0.85 6.45e9}}}
} -result {FIT SHORT}

test slice_gains-repeated {two points at one voltage fail} -body {
    error_code {fit::slice_gains {{0.35 6.35e9} {0.35 6.36e9} {0.85 6.45e9}}}
} -result {FIT GARBLED}

test slice_gains-garbled {a point that is not two numbers fails} -body {
    list [error_code {fit::slice_gains {{0.35 6.35e9} {0.45 abc} {0.85 6.45e9}}}] \
        [error_code {fit::slice_gains {{0.35 6.35e9} {0.45} {0.85 6.45e9}}}]
} -result {{FIT GARBLED} {FIT GARBLED}}

test mean_frequency-held {mean frequency of the first measured level is 6.23 GHz} -body {
    set data [crossings::read_wrdata [file join $cases osc_3.data] {2 3}]
    lassign [lindex $held_schedule 0] name vctrl from to
    near [fit::mean_frequency [dict get $data time] [dict get $data 2] $from $to] 6.23e9 0.1e6
} -result 1

# Known tuning: step 0.025 a code, gain falling with the bank
set known [dict create f_top 6.9e9 step 0.025 c1 -0.09 d1 0.001 c2 0.02 d2 0 c3 0.1 d3 0]
proc tuning_points {known bands} {
    set points [dict create]
    foreach code $bands {
        for {set k 0} {$k <= 40} {incr k} {
            set vctrl [expr {0.35 + 0.5 * $k / 40.0}]
            dict lappend points $code [list $vctrl [fit::band_frequency $known $code $vctrl]]
        }
    }
    return $points
}

test tuning-recovers {the fit over three bands gives back every band's frequency and gain} -body {
    set tuning [fit::tuning [tuning_points $known {0 7 15}]]
    set results {}
    foreach code {3 12} {
        lappend results [near [fit::band_frequency $tuning $code 0.5] [fit::band_frequency $known $code 0.5] 1e5]
        lappend results [near [fit::band_gain $tuning $code 0.8] [fit::band_gain $known $code 0.8] 1e5]
    }
    lappend results [expr {[dict get $tuning rms_hz] < 1e4}]
} -result {1 1 1 1 1}

test band_gain-sign {the gain is positive where frequency rises with vctrl, about 150 MHz/V here} -body {
    set gain [fit::band_gain $known 6 0.6]
    set numeric [expr {([fit::band_frequency $known 6 0.601] - [fit::band_frequency $known 6 0.599]) / 0.002}]
    list [expr {$gain > 100e6 && $gain < 250e6}] [near $gain $numeric 1e5]
} -result {1 1}

test tuning-weighted {a band of weight 10 is followed more closely than an unweighted one} -body {
    set points [tuning_points $known {0 15}]
    dict set points 7 {}
    foreach vctrl {0.35 0.45 0.55 0.65 0.75 0.85} {
        dict lappend points 7 [list $vctrl [expr {[fit::band_frequency $known 7 $vctrl] + 5e6 * ($vctrl - 0.6) / 0.25}]]
    }
    set plain [fit::tuning $points]
    set weighted [fit::tuning $points {7 10.0}]
    set error_plain [expr {abs([fit::band_frequency $plain 7 0.85] - [fit::band_frequency $known 7 0.85] - 5e6)}]
    set error_weighted [expr {abs([fit::band_frequency $weighted 7 0.85] - [fit::band_frequency $known 7 0.85] - 5e6)}]
    expr {$error_weighted < 0.5 * $error_plain}
} -result 1

test tuning-one-band {one band cannot fix the bank step} -body {
    error_code {fit::tuning [tuning_points $known {7}]}
} -result {FIT SHORT}

test tuning-garbled {a point that is not a number fails} -body {
    set points [tuning_points $known {0 15}]
    dict lappend points 15 {0.6 abc}
    error_code {fit::tuning $points}
} -result {FIT GARBLED}

test target_band-lower-code-is-higher {6.4 GHz falls in a middle band; a larger code is a lower frequency} -body {
    lassign [fit::target_band $known 6.4e9 0.35 0.85] band vctrl
    list [expr {$band > 0 && $band < 15}] [near [fit::band_frequency $known $band $vctrl] 6.4e9 1e3] \
        [expr {[fit::band_frequency $known [expr {$band + 1}] $vctrl] < 6.4e9}]
} -result {1 1 1}

test target_band-none {a target above every band fails} -body {
    error_code {fit::target_band $known 8e9 0.35 0.85}
} -result {FIT RANGE}

test mean_frequency-ramp {mean frequency on the flat start of the ramp case is 6.25 GHz} -body {
    set data [crossings::read_wrdata [case ramp.data] {2}]
    near [fit::mean_frequency [dict get $data time] [dict get $data 2] 0 1e-9] 6.25e9 1e6
} -result 1

test stage_delay-known {each output edge 40 ps after a rising input crossing} -body {
    set inputs {}
    for {set k 0} {$k < 40} {incr k} {
        lappend inputs [expr {$k * 156e-12}]
    }
    set outputs {}
    for {set k 1} {$k < 40} {incr k 2} {
        lappend outputs [expr {$k * 156e-12 + 40e-12}]
    }
    near [fit::stage_delay $inputs $outputs] 40e-12 1e-15
} -result 1

test stage_delay-none {output edges before every input crossing fail} -body {
    error_code {fit::stage_delay {1e-9 2e-9} {0.5e-9}}
} -result {FIT SHORT}

# detector

# Held sine of 0.4 V crossing zero rising at phase 0.3 rad, g_m 60 uS, charge out of vctrl for a
# positive held voltage, width 0.25 ns + 40 ps a code, trim flipping at code 13, window at 0.2 V
proc detector_records {args} {
    set options [dict merge {gm 60e-6 amplitude 0.4 shift 0.3 flip 13.4 window 0.2 sign -1 points 8} $args]
    dict with options {}
    set records {}
    for {set k 0} {$k < $points} {incr k} {
        set code [expr {min(31, $k * 32 / $points)}]
        set phase [expr {2 * acos(-1) * $k / $points}]
        set held [expr {$amplitude * sin($phase - $shift)}]
        set width [expr {0.25e-9 + 40e-12 * $code}]
        set after [expr {($phase / (2 * acos(-1)) + 0.25) / 6.4e9}]
        set after [expr {$after - floor($after * 6.4e9) / 6.4e9}]
        lappend records [dict create phase $phase held $held charge [expr {$sign * $gm * $held * $width}] \
            after_buffer $after width $width lead 100e-12 code $code trim [expr {$code > $flip}] \
            trim_difference [expr {1e-3 * ($code - $flip)}] inside [expr {abs($held) < $window}]]
    }
    return $records
}

test detector-known {A, g_m, charge per radian at the mean width, lead and the held zero} -body {
    set result [fit::detector [detector_records]]
    set width [fit::mean [lmap record [detector_records] {dict get $record width}]]
    list [near [dict get $result a_v] 0.4 1e-6] [near [dict get $result gm_s] 60e-6 1e-9] \
        [near [dict get $result charge_per_rad] [expr {-60e-6 * 0.4 * $width}] 1e-18] \
        [near [dict get $result lead_s] 100e-12 1e-15] [near [dict get $result held_shift_rad] 0.3 1e-6] \
        [near [dict get $result held_zero_s] [expr {(0.3 / (2 * acos(-1)) + 0.25) / 6.4e9}] 1e-16]
} -result {1 1 1 1 1 1}

test widths-known {0.25 ns and 40 ps a code from the records' widths} -body {
    set result [fit::widths [detector_records]]
    list [near [dict get $result width0_s] 0.25e-9 1e-15] [near [dict get $result width_step_s] 40e-12 1e-15]
} -result {1 1}

test widths-one-code {records at one code cannot give the width's slope} -body {
    error_code {fit::widths [lmap record [detector_records] {dict set record code 12}]}
} -result {FIT SHORT}

test widths-swapped {a pulse that narrows with the code fails} -body {
    error_code {fit::widths [lmap record [detector_records] {dict set record code [expr {31 - [dict get $record code]}]}]}
} -result {FIT SIGN}

test detector-swapped-sign {charge into vctrl for a positive held voltage gives a negative g_m} -body {
    set result [fit::detector [detector_records sign 1]]
    list [expr {[dict get $result gm_s] < 0}] [expr {[dict get $result charge_per_rad] > 0}]
} -result {1 1}

test detector-double-gm {twice the g_m reads as twice the charge per radian} -body {
    set single [dict get [fit::detector [detector_records]] charge_per_rad]
    set double [dict get [fit::detector [detector_records gm 120e-6]] charge_per_rad]
    near [expr {$double / $single}] 2.0 1e-6
} -result 1

test detector-garbled {a record without its held voltage fails} -body {
    set records [detector_records]
    lset records 3 [dict remove [lindex $records 3] held]
    error_code {fit::detector $records}
} -result {FIT GARBLED}

test detector-short {four periods are too few} -body {
    error_code {fit::detector [lrange [detector_records] 0 3]}
} -result {FIT SHORT}

test window-known {window threshold of 0.2 V from a walk of 32 points} -body {
    near [fit::window [detector_records window 0.2 points 32]] 0.2 0.03
} -result 1

test window-doubled {a threshold of 0.35 V reads as such} -body {
    near [fit::window [detector_records window 0.35 points 32]] 0.35 0.03
} -result 1

test window-stuck {a window comparator that never says inside fails} -body {
    error_code {fit::window [detector_records window 0]}
} -result {FIT WINDOW}

test window_offsets-known {phases where a sample at one phase holds 0.1 and 0.2 V either side, 0.04 V at the zero} -body {
    set offsets [fit::window_offsets 0.4 0.04 {0.1 0.2}]
    lmap offset $offsets {format %.3f [expr {0.4 * sin($offset) + 0.04}]}
} -result {-0.200 -0.100 0.100 0.200}

test window_offsets-across-zero {a held voltage below the zero's own reading lies at a negative phase, in order} -body {
    set offsets [fit::window_offsets 0.5 0.052 {0.04 0.11}]
    list [lmap offset $offsets {format %.3f [expr {0.5 * sin($offset) + 0.052}]}] [expr {[lindex $offsets 2] < 0}] \
        [expr {[lsort -real $offsets] eq $offsets}]
} -result {{-0.110 -0.040 0.040 0.110} 1 1}

test window_offsets-beyond {a held voltage beyond the sine fails} -body {
    error_code {fit::window_offsets 0.2 0.04 {0.1 0.18}}
} -result {FIT WINDOW}

# The controller's search over a comparator that flips at flip: the five deciding records in order
proc search_records {flip {difference_flip {}}} {
    if {$difference_flip eq ""} {
        set difference_flip $flip
    }
    set records {}
    set code 16
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set high [expr {$code > $flip}]
        lappend records [dict create code $code trim $high trim_difference [expr {1e-3 * ($code - $difference_flip)}]]
        if {$high} {
            set code [expr {$code & ~(1 << $bit)}]
        }
        if {$bit > 0} {
            set code [expr {$code | (1 << ($bit - 1))}]
        }
    }
    return $records
}

test trim-known {a comparator flipping at 13.4 is high at 14 and low at 13, so the search ends at 13} -body {
    set records [search_records 13.4]
    lassign [fit::trim $records] code crossing
    list [lmap record $records {dict get $record code}] $code [near $crossing 13.4 1e-6]
} -result {{16 8 12 14 13} 13 1}

test trim-offset {a comparator flipping at 20.6 ends the search at code 20 whatever the charges say} -body {
    lassign [fit::trim [search_records 20.6 13.4]] code crossing
    list $code [near $crossing 13.4 1e-6]
} -result {20 1}

test trim-low-flip {a flip at 5.5 gives 16, 8, 4, 6, 5 and ends at 5} -body {
    set records [search_records 5.5]
    list [lmap record $records {dict get $record code}] [lindex [fit::trim $records] 0]
} -result {{16 8 4 6 5} 5}

test trim-bracket {the search's reads bracket a flip at 13.4 between codes 13 and 14} -body {
    fit::trim_bracket [search_records 13.4]
} -result {13 14}

test trim-stuck {a trim comparator low at every code ends at 31, where the sequencer stops in CALFAIL} -body {
    error_code {fit::trim [search_records 40]}
} -result {FIT CALFAIL}

test trim-high {a trim comparator high at every code ends at 0, CALFAIL} -body {
    error_code {fit::trim [search_records -1]}
} -result {FIT CALFAIL}

test trim-wrong-order {records whose codes are not the search's fail} -body {
    set records [search_records 13.4]
    lset records 2 [dict replace [lindex $records 2] code 10]
    error_code {fit::trim $records}
} -result {FIT SEARCH}

test trim-short {four decisions are not a search} -body {
    error_code {fit::trim [lrange [search_records 13.4] 0 3]}
} -result {FIT SHORT}

test trim-falls-again {a comparator that falls again above its flip fails} -body {
    set records [search_records 13.4]
    lset records 1 [dict replace [lindex $records 1] trim 1]
    error_code {fit::trim $records}
} -result {FIT TRIM}

test trim-swapped {a replica charge that falls with the code fails} -body {
    set records [lmap record [search_records 13.4] {
        dict set record trim_difference [expr {-[dict get $record trim_difference]}]
    }]
    error_code {fit::trim $records}
} -result {FIT SIGN}

test trim-garbled {a decision without its replica difference fails} -body {
    set records [search_records 13.4]
    lset records 3 [dict remove [lindex $records 3] trim_difference]
    error_code {fit::trim $records}
} -result {FIT GARBLED}

# A detector run's wrdata whose tank column (15) swings 0.86 V peak after 1 ns and 2 V before it
proc tank_file {name} {
    set rows [list "time [lrepeat 14 v]"]
    for {set k 0} {$k <= 400} {incr k} {
        set time [expr {$k * 5e-12}]
        set peak [expr {$time < 1e-9 ? 2.0 : 0.86}]
        lappend rows "$time [lrepeat 13 0.0] [expr {$peak * sin(2 * acos(-1) * 6.4e9 * $time + 0.3)}]"
    }
    return [file dirname [makeFile [join $rows \n] $name.data]]
}

test detector_tank-known {the tank's peak after a time, not before it} -body {
    set folder [tank_file tank]
    near [fit::detector_tank $folder tank 1e-9] 0.86 0.01
} -result 1

test detector_tank-missing {a missing run fails} -body {
    error_code {fit::detector_tank $cases no_such_run 0}
} -result {CROSSINGS MISSING}

# Holds of four periods at codes 16 and 8: one of them reads the other way before its end
proc hold_records {} {
    set records {}
    foreach code {16 16 16 16 8 8 8 8} trim {1 1 1 1 1 0 0 0} {
        lappend records [dict create code $code trim $trim]
    }
    return $records
}

test search_decisions-known {the last period of each hold decides, and one hold read the other way first} -body {
    lassign [fit::search_decisions [hold_records] 4] decisions unsettled
    list [lmap record $decisions {list [dict get $record code] [dict get $record trim]}] $unsettled
} -result {{{16 1} {8 0}} 0}

test search_decisions-unsettled {a read the other way in the middle of a hold counts} -body {
    set records [hold_records]
    lset records 6 [dict replace [lindex $records 6] trim 1]
    lindex [fit::search_decisions $records 4] 1
} -result 1

test search_decisions-moving-code {a code that moves inside a hold fails} -body {
    set records [hold_records]
    lset records 2 [dict replace [lindex $records 2] code 8]
    error_code {fit::search_decisions $records 4}
} -result {FIT SEARCH}

test search_decisions-partial {periods that are not whole holds fail} -body {
    error_code {fit::search_decisions [lrange [hold_records] 0 6] 4}
} -result {FIT SHORT}

test phase_edges-place {edges 5 ns apart put the sample 50 ps after each at 1.0 rad plus its offset} -body {
    set edges [fit::phase_edges 1.0 50e-12 {0.0 0.5}]
    set phases [lmap edge $edges {
        set turns [expr {6.4e9 * ($edge + 50e-12)}]
        expr {2 * acos(-1) * ($turns - floor($turns))}
    }]
    list [expr {[llength $edges] - $fit::detector_settle}] [near [lindex $phases 0] 1.0 1e-6] [near [lindex $phases end] 1.5 1e-6] \
        [near [expr {[lindex $edges 2] - [lindex $edges 1]}] 5e-9 1e-15]
} -result {2 1 1 1}

# dead zone

# pump of 0.6 mA beyond a 100 ps zone, plus 40 fC when it turns on
proc zone_walk {side zone current {step 10e-12}} {
    set errors {}
    set charges {}
    for {set k 3} {$k < 30} {incr k} {
        set error [expr {$k * $step}]
        set charge [expr {$error > $zone ? $current * ($error - $zone) + 40e-15 : 0.0}]
        lappend errors [expr {$side * $error}]
        lappend charges [expr {$side * $charge}]
    }
    return [list $errors $charges]
}

test dead_zone-up {zone and current from an upward walk} -body {
    set result [fit::dead_zone {*}[zone_walk 1 100e-12 0.6e-3]]
    list [near [dict get $result zone] 100e-12 10e-12] [near [dict get $result i_cp] 0.6e-3 1e-6]
} -result {1 1}

test dead_zone-down {zone and current from a downward walk, in the other order} -body {
    lassign [zone_walk -1 250e-12 0.3e-3 20e-12] errors charges
    set result [fit::dead_zone [lreverse $errors] [lreverse $charges]]
    list [near [dict get $result zone] 250e-12 20e-12] [near [dict get $result i_cp] 0.3e-3 1e-6]
} -result {1 1}

test dead_zone-wrong-sign {charge of the wrong sign beyond the zone fails} -body {
    lassign [zone_walk 1 100e-12 0.6e-3] errors charges
    error_code {fit::dead_zone $errors [lmap charge $charges {expr {-$charge}}]}
} -result {FIT SIGN}

test dead_zone-no-zone {a walk that starts beyond the zone fails} -body {
    error_code {fit::dead_zone {*}[zone_walk 1 0 0.6e-3]}
} -result {FIT SHORT}

test dead_zone-garbled {a charge that is not a number fails} -body {
    lassign [zone_walk 1 100e-12 0.6e-3] errors charges
    error_code {fit::dead_zone $errors [lreplace $charges 5 5 nan?]}
} -result {FIT GARBLED}

# loop filter

proc filter_admittance {frequency r c1 c2} {
    set w [expr {2 * acos(-1) * $frequency}]
    set x [expr {-1.0 / ($w * $c1)}]
    list [expr {$r / ($r * $r + $x * $x)}] [expr {$w * $c2 - $x / ($r * $r + $x * $x)}]
}

test filter-known {3.3 kohm, 60 pF and 3 pF from two admittances} -body {
    set result [fit::filter 1e3 [filter_admittance 1e3 3.3e3 60e-12 3e-12] 100e6 [filter_admittance 100e6 3.3e3 60e-12 3e-12]]
    list [near [dict get $result r_ohm] 3.3e3 1] [near [dict get $result c1_f] 60e-12 0.1e-12] \
        [near [dict get $result c2_f] 3e-12 0.01e-12]
} -result {1 1 1}

test filter-inductive {an admittance of the wrong sign fails} -body {
    error_code {fit::filter 1e3 {0 -1e-6} 100e6 {3e-4 2e-3}}
} -result {FIT SIGN}

# logs and the parameter file

test check_log-finished {a finished run gives its analysis time} -body {
    fit::check_log [case finished_run.txt]
} -result 12.5

test check_log-error {an ngspice error fails, whatever else the log says} -body {
    error_code {fit::check_log [case error_run.txt]}
} -result {FIT NGSPICE}

test check_log-unfinished {a run without its analysis time fails} -body {
    error_code {fit::check_log [case unfinished_run.txt]}
} -result {FIT NGSPICE}

test check_log-missing {a missing log fails} -body {
    error_code {fit::check_log [case no_such.log]}
} -result {FIT MISSING}

proc parameters {} {
    set parameters [dict create]
    foreach key {f_top_hz step c1 c2 c3 d1 d2 d3 mode_shift_hz a_v gm_s width0_s width_step_s lead_s trim_code
            window_v d_acq_s d_lock_s i_cp_a divider_phase_s r_ohm c1_f c2_f} {
        dict set parameters $key 1.5
    }
    return $parameters
}

test model_params-lines {every parameter becomes a .param line} -body {
    set text [fit::model_params [parameters]]
    list [regexp -line {^\.param osc_f_top\s+= 1\.500000e\+00$} $text] [regexp -all -line {^\.param } $text]
} -result {1 28}

test model_params-missing {a missing parameter fails} -body {
    error_code {fit::model_params [dict remove [parameters] gm_s]}
} -result {FIT MISSING}

test model_params-garbled {a parameter that is not a number fails} -body {
    error_code {fit::model_params [dict replace [parameters] lpf_r x r_ohm 3k3]}
} -result {FIT GARBLED}

# linear loop: the plan's loop (4.32 uA/rad, 225 MHz/V, 3.3 kohm, 60 pF, 3 pF and 45 fF)

set plan [dict create kd 4.32e-6 kvco 225e6 r 3.3e3 c1 60e-12 c2 3.045e-12 delay 0 f_osc 6.4e9]

test linear-margin {crossover 3.10 MHz and margin 64.9 degrees} -body {
    lassign [linear::margin $plan] crossover margin
    list [near $crossover 3.10e6 0.01e6] [near $margin 64.9 0.1]
} -result {1 1}

test linear-bandwidth {closed-loop -3 dB at 4.53 MHz, and twice the gain moves it well up} -body {
    list [near [linear::bandwidth $plan] 4.53e6 0.02e6] \
        [expr {[linear::bandwidth [dict replace $plan kd 8.64e-6]] > 7e6}]
} -result {1 1}

test linear-delay {a 1 ns delay takes 1.1 degrees at 3.1 MHz} -body {
    lassign [linear::margin [dict replace $plan delay 1e-9]] crossover margin
    near $margin [expr {64.9 - 360 * 3.1e6 * 1e-9}] 0.1
} -result 1

test linear-negative-gain {a negative detector gain fails} -body {
    error_code {linear::margin [dict replace $plan kd -4.32e-6]}
} -result {LINEAR PARAMETER}

test linear-worst-order {the worst bandwidth and margin whichever order the records come in} -body {
    set first {{a 4.0e6 60} {b 7.5e6 52}}
    set second {{c 3.2e6 55} {d 5e6 50}}
    lmap records [list $first [lreverse $first] $second [lreverse $second]] {
        lmap record [lrange [linear::worst $records 3e6 8e6] 0 1] {lindex $record 0}
    }
} -result {{b b} {b b} {c d} {c d}}

test linear-worst-ratio {7.4 MHz is nearer 8 MHz than 3.5 MHz is to 3 MHz, as a ratio} -body {
    lassign [linear::worst {{low 3.5e6 60} {high 7.4e6 60}} 3e6 8e6] bandwidth margin ratio
    list [lindex $bandwidth 0] [near $ratio [expr {8 / 7.4}] 1e-9]
} -result {high 1}

test linear-worst-outside {of two offenders the one further out by ratio is worst, on either side and in either order} -body {
    set low_worse {{low 2.7e6 60} {high 8.3e6 60}}
    set high_worse {{low 2.9e6 60} {high 8.6e6 60}}
    lmap records [list $low_worse [lreverse $low_worse] $high_worse [lreverse $high_worse]] {
        lassign [linear::worst $records 3e6 8e6] bandwidth margin ratio
        list [lindex $bandwidth 0] [expr {$ratio < 1}]
    }
} -result {{low 1} {low 1} {high 1} {high 1}}

test linear-worst-garbled {a record without a number, a short record and no record at all fail} -body {
    list [error_code {linear::worst {{a 4e6 60} {b abc 50}} 3e6 8e6}] [error_code {linear::worst {{a 4e6}} 3e6 8e6}] \
        [error_code {linear::worst {} 3e6 8e6}]
} -result {{LINEAR GARBLED} {LINEAR GARBLED} {LINEAR SHORT}}

test linear-step-response {a 10 ps step crosses zero near edge 18, undershoots by 17 % and settles} -body {
    set response [linear::step_response $plan 5e-9 10e-12 200]
    set crossing [lsearch -exact [lmap value $response {expr {$value < 0}}] 1]
    set lowest [tcl::mathfunc::min {*}$response]
    list [expr {$crossing >= 16 && $crossing <= 20}] [near [expr {$lowest / 10e-12}] -0.17 0.03] \
        [expr {abs([lindex $response end]) < 0.01e-12}]
} -result {1 1 1}

test process_seconds-known {user and system seconds add up} -body {
    near [fit::process_seconds [makeFile "12.50 0.75" time_ok.txt]] 13.25 1e-9
} -result 1

test process_seconds-failed-run {the times after a failed run's status line still count} -body {
    near [fit::process_seconds [makeFile "Command exited with non-zero status 1\n3.00 0.50" time_failed.txt]] 3.5 1e-9
} -result 1

test process_seconds-garbled {a file without the two times fails} -body {
    error_code {fit::process_seconds [makeFile "Command terminated by signal 9" time_garbled.txt]}
} -result {FIT GARBLED}

test process_seconds-missing {a missing file fails} -body {
    error_code {fit::process_seconds [file join $cases no_such.time]}
} -result {FIT MISSING}

test receiver_measure-range {a first edge outside the reference's low phase fails} -body {
    list [error_code {fit::receiver_measure $cases 3e-9}] [error_code {fit::receiver_measure $cases 0}]
} -result {{FIT RANGE} {FIT RANGE}}

test search_lines-bits {the first decision clears bit 4 on trim_cmp and sets bit 3, the last touches bit 0 alone} -body {
    set env(SIGNOFF_VDD) 1.2
    set lines [join [fit::search_lines {10e-9 15e-9 20e-9 25e-9 30e-9}] \n]
    list [regexp {bcode4 0 wcode4 I = 0.2 \* \(v\(decide0\) \* v\(trim_high\) \* \(0 - v\(wcode4\)\)\)} $lines] \
        [regexp {bcode3 0 wcode3 I = 0.2 \* \(v\(decide1\) \* v\(trim_high\) \* \(0 - v\(wcode3\)\) \+ v\(decide0\) \* \(1.2 - v\(wcode3\)\)\)} $lines] \
        [regexp {bcode0 0 wcode0 I = 0.2 \* \(v\(decide4\) \* v\(trim_high\) \* \(0 - v\(wcode0\)\) \+ v\(decide3\) \* \(1.2 - v\(wcode0\)\)\)} $lines]
} -result {1 1 1}

cleanupTests
