# Tests of the model bench's measurements

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model azorel.tcl]

proc error_message {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Controller events as cosim::events gives them: {time_s name value}
set cold_events {
    {0 state 0} {29.6e-9 state 1} {1.98e-6 state 2} {2.26e-6 band 4} {3.03e-6 state 3}
    {9.5e-6 state 4} {10.0e-6 state 5} {10.2e-6 wcode 12} {10.3e-6 state 6} {12.862e-6 lock 1}
}

test lock_time-known {lock 12.86 us after the release of reset at 2 ns} -body {
    lassign [model::lock_time $cold_events] time state
    list [near $time 12.860e-6 1e-12] $state
} -result {1 6}

test lock_time-none {no lock flag gives no time and the last state} -body {
    model::lock_time [lrange $cold_events 0 end-4]
} -result {{} 4}

test lock_time-lock-low {a lock flag written low is not a lock} -body {
    lindex [model::lock_time {{0 lock 0} {5e-6 state 7}}] 0
} -result {}

set mode_events {
    {0 band 8} {0 wcode 16} {0 lock 0} {20e-9 band 6} {20e-9 wcode 12} {20e-9 lock 1}
    {0.5e-6 write 0 3} {0.5e-6 half 1} {0.9e-6 lock 0} {1.1e-6 lock 1} {1.5e-6 write 0 1} {1.5e-6 half 0}
    {1.7e-6 band 5}
}

test mode_counts-known {one band move and one lock drop after the preset, two writes, locked at the start} -body {
    model::mode_counts $mode_events 0.2e-6
} -result {1 1 2 1}

test mode_counts-preset {the preset's own code writes before the start are not counted} -body {
    lindex [model::mode_counts $mode_events 0.2e-6] 0
} -result 1

test mode_counts-quiet {no moves and no drops in a quiet run} -body {
    model::mode_counts [lrange $mode_events 0 7] 0.2e-6
} -result {0 0 1 1}

test mode_counts-unlocked {a run whose lock fell before the start reads as not locked} -body {
    lindex [model::mode_counts {{0 lock 1} {0.1e-6 lock 0} {0.5e-6 write 0 3}} 0.2e-6] 3
} -result 0

test difference_pct-known {a 2 ps difference on a 10 ps peak is 20 %} -body {
    near [model::difference_pct {11e-12 9e-12 5e-12 1e-12} {10e-12 6e-12 4e-12 0.0} 1e-12 0.0] 20.0 1e-9
} -result 1

test difference_pct-flat {a reference response without a step fails} -body {
    error_message {model::difference_pct {1e-12 1e-12} {0.0 0.0} 0.0 0.0}
} -result {model: the reference response has no step}

# Fitted values of the plan's loop: 72 uS, A = 0.6 V, code 6 gives 0.5 ns, 225 MHz/V everywhere
set parameters [dict create trim_code 6 width0_s 0.26e-9 width_step_s 40e-12 gm_s 72e-6 a_v 0.6 \
    r_ohm 3.3e3 c1_f 60e-12 c2_f 3e-12 lead_s 100e-12 vctrl_lock_v 0.6 kvco_lock_hz_per_v 225e6 \
    kvco_slices {{0.35 0.45 225e6} {0.45 0.55 225e6} {0.55 0.65 225e6} {0.65 0.75 225e6} {0.75 0.85 225e6}}]

test loop-gain {the detector gain is g_m A tau / T_ref, 4.32 uA/rad} -body {
    near [dict get [model::loop $parameters 225e6] kd] 4.32e-6 1e-9
} -result 1

test loop_rows-plan {the plan's loop: 4.5 MHz and 64 degrees in every slice and at lock} -body {
    lassign [model::loop_rows $parameters] records bandwidth margin
    list [llength $records] [lindex $records end 0] [near [lindex $bandwidth 1] 4.5e6 0.1e6] [near [lindex $margin 2] 64.2 0.5]
} -result {6 {lock 0.600 V} 1 1}

# The same detector with almost no C2 and no delay is the textbook type-2 loop: with K = K_d 2 pi K_VCO,
# w_n^2 = K / C1 and zeta = R sqrt(K C1) / 2, the -3 dB bandwidth is
# w_n sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)) and the margin atan(w_c R C1). The pulse's own
# 0.25 ns delay keeps the model's loop within 2 % and 1 degree of these.
set textbook [dict replace $parameters c2_f 1e-15 lead_s 0.0]

proc textbook {kvco} {
    set pi [expr {acos(-1)}]
    set gain [expr {4.32e-6 * 2 * $pi * $kvco}]
    set natural [expr {sqrt($gain / 60e-12)}]
    set zeta [expr {3.3e3 / 2 * sqrt($gain * 60e-12)}]
    set a [expr {1 + 2 * $zeta * $zeta}]
    return [expr {$natural * sqrt($a + sqrt($a * $a + 1)) / (2 * $pi)}]
}

# Held points {vctrl frequency} 0.1 V apart from 0.35 V, rising by the given gains (Hz/V) in turn
proc held_points {gains} {
    set points {{0.35 6.35e9}}
    foreach gain $gains {
        lassign [lindex $points end] vctrl frequency
        lappend points [list [expr {$vctrl + 0.1}] [expr {$frequency + 0.1 * $gain}]]
    }
    return $points
}

proc slice_rows {gains {lock_v 0.6} {lock_gain 400e6}} {
    set parameters [dict replace $::textbook kvco_slices [fit::slice_gains [held_points $gains]] \
        vctrl_lock_v $lock_v kvco_lock_hz_per_v $lock_gain]
    return [model::loop_rows $parameters]
}

test textbook-known {the model's loop follows the textbook loop at 150 and 520 MHz/V} -body {
    set results {}
    foreach kvco {150e6 520e6} {
        set loop [model::loop $textbook $kvco]
        lappend results [near [expr {[linear::bandwidth $loop] / [textbook $kvco]}] 1.0 0.02]
    }
    set results
} -result {1 1}

test loop_rows-steep-middle {the steepest slice, mid-window, is worst for bandwidth at 8.4 MHz, the flattest for margin} -body {
    lassign [slice_rows {300e6 420e6 520e6 450e6 330e6}] records bandwidth margin ratio
    list [llength $records] [lindex $bandwidth 0] [near [expr {[lindex $bandwidth 1] / [textbook 520e6]}] 1.0 0.03] \
        [expr {$ratio < 1}] [lindex $margin 0] [near [lindex $margin 2] 79.5 1.5]
} -result {6 {0.55-0.65 V} 1 1 {0.35-0.45 V} 1}

test loop_rows-lock {a lock point steeper than every slice is worst, and its gain is the one judged} -body {
    lassign [slice_rows {300e6 420e6 520e6 450e6 330e6} 0.612 600e6] records bandwidth
    list [lindex $bandwidth 0] [near [lindex $records end 1] 600e6 1] [near [expr {[lindex $bandwidth 1] / [textbook 600e6]}] 1.0 0.03]
} -result {{lock 0.612 V} 1 1}

test loop_rows-low-edge {the flattest slice at either edge is worst for bandwidth at 2.1 MHz, and for margin} -body {
    set results {}
    foreach gains [list {100e6 180e6 220e6 210e6 190e6} [lreverse {100e6 180e6 220e6 210e6 190e6}]] {
        lassign [slice_rows $gains 0.6 220e6] records bandwidth margin
        lappend results [lindex $bandwidth 0] [near [expr {[lindex $bandwidth 1] / [textbook 100e6]}] 1.0 0.03] \
            [lindex $margin 0]
    }
    set results
} -result {{0.35-0.45 V} 1 {0.35-0.45 V} {0.75-0.85 V} 1 {0.75-0.85 V}}

test loop_rows-missing {a fit without slices, or with a garbled one, fails} -body {
    list [error_message {model::loop_rows [dict remove $parameters kvco_slices]}] \
        [error_message {model::loop_rows [dict replace $parameters kvco_slices {}]}] \
        [error_message {model::loop_rows [dict replace $parameters kvco_slices {{0.35 0.45 abc}}]}] \
        [error_message {model::loop_rows [dict replace $parameters kvco_slices {{0.35 225e6}}]}]
} -result {{model: the fit gives no kvco_slices} {model: the fit gives no K_VCO slice} {linear: the loop has no number for kvco} {model: unreadable K_VCO slice: 0.35 225e6}}

# Reference pulses as cosim::deck writes them: 100 ps ramps, high for half a period less a ramp
proc reference {f_ref {low_cut 0.0}} {
    set period [expr {1.0 / $f_ref}]
    format "Vref_a ref_source 0 PULSE(0 1.6 3.0e-10 1.000e-10 1.000e-10 %.6e %.6e)\nRref ref_source ref_in 50\n" \
        [expr {$period / 2 - 100e-12 + $low_cut}] $period
}

test reference_low_phase-known {a 200 MHz reference is low for 2.5 ns, 204.7 MHz for 2.443 ns} -body {
    list [near [model::reference_low_phase [reference 200e6]] 2.5e-9 1e-15] \
        [near [model::reference_low_phase [reference 204.7e6]] 2.4426e-9 1e-13]
} -result {1 1}

test check_reference-short-low {a reference low for 2.3 ns fails the sampler model's opening} -body {
    error_message {model::check_reference [reference 200e6 0.2e-9]}
} -result {model: the reference is low for 2.300 ns, and the sampler model, open from 2.15 ns after clk_s rises, needs 2.40 ns to hold a settled value}

test check_reference-range-ends {both ends of the reference range pass} -body {
    list [expr {[model::check_reference [reference 195.3e6]] > 2.5e-9}] [expr {[model::check_reference [reference 204.7e6]] < 2.45e-9}]
} -result {1 1}

test reference_low_phase-step {a reference stepped 300 ps earlier while low is low 300 ps less once} -body {
    set text "Vref_a ref_a 0 PULSE(0 1.6 3e-10 1e-10 1e-10 2.4e-09 5e-09)\nVref_b ref_b 0 PULSE(0 1.6 0 1e-10 1e-10 2.4e-09 5e-09)\n"
    append text "Bref ref_source 0 V = time < 1.405e-8 ? v(ref_a) : v(ref_b)\n"
    near [model::reference_low_phase $text] 2.2e-9 1e-15
} -result 1

test check_reference-step-fails {that step fails the check, a step 300 ps later passes} -body {
    set text "Vref_a ref_a 0 PULSE(0 1.6 3e-10 1e-10 1e-10 2.4e-09 5e-09)\nVref_b ref_b 0 PULSE(0 1.6 6e-10 1e-10 1e-10 2.4e-09 5e-09)\n"
    append text "Bref ref_source 0 V = time < 1.405e-8 ? v(ref_a) : v(ref_b)\n"
    list [string match "model: the reference is low for 2.200 ns*" [error_message {model::check_reference [string map {6e-10 0} $text]}]] \
        [near [model::check_reference $text] 2.5e-9 1e-15]
} -result {1 1}

test check_reference-none {a deck without a reference pulse fails} -body {
    error_message {model::check_reference "Rref ref_source ref_in 50\n"}
} -result {model: the deck has no reference pulse}

test spice_number-suffixes {scale suffixes and units after them, and a token that is no number} -body {
    list [model::spice_number 100p] [model::spice_number 2.5n] [model::spice_number 4meg] [model::spice_number 1.6] \
        [model::spice_number 20ps] [model::spice_number {{vdd}}]
} -result {1e-10 2.5e-9 4000000.0 1.6 2e-11 {}}

test check_reference-suffixes {the phase-step deck's reference, written with suffixes, is low for 2.5 ns} -body {
    near [model::check_reference "vref ref_source 0 pulse(0 1.6 2.1e-10 100p 100p 2.4e-09 5e-09)"] 2.5e-9 1e-15
} -result 1

test check_reference-garbled {a reference pulse with an expression in it fails} -body {
    error_message {model::check_reference "vref ref_source 0 pulse(0 {vdd} 2.1e-10 100p 100p 2.4e-09 5e-09)"}
} -result {model: unreadable reference pulse: vref ref_source 0 pulse(0 {vdd} 2.1e-10 100p 100p 2.4e-09 5e-09)}

test controller_constants-rtl {the controller's counts from its RTL} -body {
    set constants [model::controller_constants]
    dict with constants {}
    list $BIAS_CYCLES $SEARCH_STEPS [expr {$SETTLE_CYCLES + $SLIP_CYCLES}] $MOVES_MAX
} -result {200 4 80 2}

test controller_constants-missing {an RTL without the bias count fails} -body {
    error_message {model::controller_constants [makeFile "localparam int SEARCH_STEPS = 4;" no_bias.sv]}
} -result "model: [file join [temporaryDirectory] no_bias.sv] has no localparam int BIAS_CYCLES"

test search_time-known {bias and four whole search steps: 520 cycles of clk100, 5.2 us at 200 MHz} -body {
    set constants {BIAS_CYCLES 200 SETTLE_CYCLES 16 SLIP_CYCLES 64 SEARCH_STEPS 4}
    list [near [model::search_time $constants 200e6] 5.2e-6 1e-12] [near [model::search_time $constants 195.3e6] 5.3251e-6 1e-9]
} -result {1 1}

# Bands about 63 MHz apart near 6.4 GHz at 190 to 200 MHz/V: (f_top / f)^2 = 1 + step code + c1 (vctrl - 0.6)
set tuning [dict create f_top 6.95e9 step 0.022869 c1 -0.071 d1 0 c2 0 d2 0 c3 0 d3 0]
set window {0.35 0.85}
set reach {0.1 1.1}

test fll_moves-none {a band whose lock voltage lies inside the window needs no move} -body {
    lassign [fit::target_band $tuning 6.4e9 0.35 0.85] band
    model::fll_moves $tuning $band 6.4e9 $window $reach 2
} -result 0

test fll_moves-window {band 7 holds 6.4 GHz at 0.33 V: one window move; band 6 cannot reach it: a slip, then that move} -body {
    list [expr {[fit::band_voltage $tuning 7 6.4e9 0.1 1.1] < 0.35}] [model::fll_moves $tuning 7 6.4e9 $window $reach 2] \
        [model::fll_moves $tuning 6 6.4e9 $window $reach 2]
} -result {1 1 2}

test fll_moves-calfail {a band three steps away cannot lock with two moves} -body {
    model::fll_moves $tuning 5 6.4e9 $window $reach 2
} -result {}

test worst_first_band-higher {at 200 MHz band 7, above the target, needs a move and band 8 none} -body {
    model::worst_first_band $tuning 200e6 0.6 $window $reach 2 1.0
} -result {7 1}

test worst_first_band-lower {at 201.25 MHz band 8, below the target, needs a move and band 7 none} -body {
    model::worst_first_band $tuning 201.25e6 0.6 $window $reach 2 1.0
} -result {8 1}

test worst_first_band-none {a target no band comes near at vmid fails} -body {
    error_message {model::worst_first_band $tuning 150e6 0.6 $window $reach 2 1.0}
} -result {model: no band lies within a band step of 4.8000 GHz at vmid}

test first_bands-both {at 200 MHz bands 7 and 8 lie within a band step at vmid, 7 above the target with a move} -body {
    lmap start [model::first_bands $tuning 200e6 0.6 $window $reach 2 1.0] {lrange $start 0 1}
} -result {{7 1} {8 0}}

test sweep_references-known {nine points over 195.3 to 204.7 MHz are 1.175 MHz apart, both ends included} -body {
    set references [model::sweep_references 195.3e6 204.7e6 9]
    list [llength $references] [near [lindex $references 0] 195.3e6 1] [near [lindex $references 1] 196.475e6 1] \
        [near [lindex $references end] 204.7e6 1]
} -result {9 1 1 1}

test sweep_references-falling {a range given high to low fails} -body {
    error_message {model::sweep_references 204.7e6 195.3e6 9}
} -result {model: a sweep needs two points or more over a rising range}

test move_kinds-slip-then-window {a slip flagged in the count before the first move, none before the second} -body {
    model::move_kinds {{0 band 8} {30e-9 state 3} {35e-9 band 6} {1.0e-6 slow_seen 1} {1.3e-6 band 5}
        {2.6e-6 band 4} {3e-6 state 4}} 6 1.28e-6
} -result {slip window}

test move_kinds-window-then-slip {the same moves with the flags the other way round} -body {
    model::move_kinds {{0 band 8} {30e-9 state 3} {35e-9 band 6} {1.3e-6 band 5} {2.0e-6 fast_seen 1}
        {2.6e-6 band 6} {3e-6 state 4}} 6 1.28e-6
} -result {window slip}

test move_kinds-old-slip {a slip flagged more than a count before a move does not make it a slip move} -body {
    model::move_kinds {{0 band 8} {30e-9 state 3} {35e-9 band 6} {0.5e-6 slow_seen 1} {2.6e-6 band 5}} 6 1.28e-6
} -result {window}

test band_moves-known {band changes after FLL begins, the preset's own change a cycle later excluded} -body {
    model::band_moves {{0 band 8} {0 state 0} {30e-9 state 3} {35e-9 band 6} {1.3e-6 band 7} {2.6e-6 band 6} {3e-6 state 4}} 6
} -result 2

test band_moves-default-band {a start in the register's own band has no preset change to leave out} -body {
    model::band_moves {{0 band 8} {0 state 0} {30e-9 state 3} {1.3e-6 band 9} {3e-6 state 4}} 8
} -result 1

cleanupTests
