# Tests of the loop bench's model comparison and the detector walk's lock point

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. model azorel.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Fitted figures at tt from the model bench (model/README.md, the loop worked by hand), with K_VCO at
# the lock voltage and the pulse's lead from t_d = lead + tau/2 = 0.49 ns
set parameters [dict create trim_code 12 width0_s 0.292e-9 width_step_s 39.8e-12 gm_s 59.2e-6 a_v 0.437 \
    r_ohm 3.29e3 c1_f 60.1e-12 c2_f 3.00e-12 lead_s 0.105e-9]
set nominal [model::loop $parameters 261e6]
set third [dict replace $nominal c1 [expr {[dict get $nominal c1] / 3}]]

# Phase-step responses of the linear loop from the whole deck's 25 ps, over edges edges
proc response {loop edges} {
    linear::step_response $loop 5e-9 25e-12 $edges
}

test agreement-self {the nominal loop against itself reads 0 over 40 cycles} -body {
    set responses [response $nominal 41]
    near [model::difference_pct $responses $responses 0.0 0.0] 0.0 1e-9
} -result 1

test agreement-third-c1 {a third of C1 reads 22.6 %, over 20 %, over 40 cycles in either order} -body {
    set model [response $nominal 41]
    set run [response $third 41]
    set one [model::difference_pct $model $run 0.0 0.0]
    set other [model::difference_pct $run $model 0.0 0.0]
    list [expr {$one > 20}] [expr {$other > 20}] [near $one 22.56 0.3]
} -result {1 1 1}

test agreement-ten-cycles {over the first ten cycles the same pair reads only about 8.5 %} -body {
    set difference [model::difference_pct [response $nominal 11] [response $third 11] 0.0 0.0]
    list [expr {$difference < 20}] [near $difference 8.66 0.3]
} -result {1 1}

test agreement-shorter-run {a run shorter than the model is compared over its own edges only} -body {
    set short [model::difference_pct [response $nominal 41] [response $third 11] 0.0 0.0]
    near $short [model::difference_pct [response $nominal 11] [response $third 11] 0.0 0.0] 1e-9
} -result 1

test agreement-scaled {a run 1.2 times the model differs by a sixth of its own peak, 16.7 %} -body {
    set model [response $nominal 41]
    set run [lmap value $model {expr {1.2 * $value}}]
    near [model::difference_pct $model $run 0.0 0.0] [expr {100 * 0.2 / 1.2}] 1e-6
} -result 1

test agreement-finals {each response is taken from its own final phase} -body {
    set model [response $nominal 41]
    set run [lmap value $model {expr {$value + 3e-12}}]
    list [near [model::difference_pct $model $run 0.0 3e-12] 0.0 1e-9] \
        [near [model::difference_pct $model $run 3e-12 0.0] 0.0 1e-9]
} -result {1 0}

test agreement-garbled {a phase that is no number fails} -body {
    catch {model::difference_pct {1e-12 x 0.0} {2e-12 1e-12 0.0} 0.0 0.0}
} -result 1

# Detector walk at one code: a held sine of 0.4 V crossing zero at 0.3 rad after the buffer's crossing,
# 60 uS at 0.77 ns, and a charge offset that moves the lock point off the held zero
proc walk {charge_offset {gain 60e-6}} {
    set records {}
    for {set k 0} {$k < 8} {incr k} {
        set phase [expr {2 * acos(-1) * $k / 8}]
        set held [expr {0.4 * sin($phase - 0.3)}]
        lappend records [dict create phase $phase held $held charge [expr {-$gain * $held * 0.77e-9 + $charge_offset}] \
            width 0.77e-9 lead 0.1e-9 after_buffer [expr {$phase / (2 * acos(-1) * 6.4e9)}]]
    }
    return $records
}

# The zero of -g_m A tau sin(phase - 0.3) + Q0 on its falling side
proc lock_expected {charge_offset} {
    expr {asin($charge_offset / (60e-6 * 0.4 * 0.77e-9)) / (2 * acos(-1) * 6.4e9)}
}

test lock-offset-none {without a charge offset the lock point is the held zero} -body {
    near [dict get [fit::detector [walk 0.0]] lock_offset_s] 0.0 1e-16
} -result 1

test lock-offset-sign {a charge offset of +2 fC puts the lock point 2.70 ps later, -2 fC as much earlier} -body {
    set later [dict get [fit::detector [walk 2e-15]] lock_offset_s]
    set earlier [dict get [fit::detector [walk -2e-15]] lock_offset_s]
    list [near $later [lock_expected 2e-15] 1e-15] [near $later 2.70e-12 0.01e-12] \
        [near $earlier [expr {-[lock_expected 2e-15]}] 1e-15]
} -result {1 1 1}

test lock-offset-gain {twice the g_m halves the offset that the same charge gives} -body {
    set single [dict get [fit::detector [walk 1e-15]] lock_offset_s]
    set double [dict get [fit::detector [walk 1e-15 120e-6]] lock_offset_s]
    near [expr {$single / $double}] 2.0 0.01
} -result 1

test lock-offset-wrong-sign {charge into vctrl for a positive held voltage locks half a period away} -body {
    near [expr {abs([dict get [fit::detector [walk 0.0 -60e-6]] lock_offset_s])}] [expr {0.5 / 6.4e9}] 1e-16
} -result 1

test lock-offset-no-zero {a charge that never crosses zero gives no lock point} -body {
    dict exists [fit::detector [walk 20e-15]] lock_offset_s
} -result 0

test lock-offset-garbled {a record without its charge fails} -body {
    set records [walk 0.0]
    lset records 2 [dict remove [lindex $records 2] charge]
    catch {fit::detector $records}
} -result 1

cleanupTests
