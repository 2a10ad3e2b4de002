# Linear loop of the sub-sampling PLL: open-loop gain, bandwidth, phase margin and phase-step response

namespace eval linear {
    variable pi [expr {acos(-1)}]
}

proc linear::fail {code message} {
    return -code error -errorcode [list LINEAR $code] "linear: $message"
}

# complex numbers as {re im}
proc linear::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc linear::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc linear::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc linear::magnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Loop parameters (dict, SI units):
#   kd        detector gain, A per radian of oscillator phase (charge per radian over T_ref)
#   kvco      oscillator gain, Hz/V
#   r c1 c2   loop filter, with c2 including the wire on vctrl
#   delay     from the sample to the middle of the g_m pulse, s
proc linear::check {loop} {
    foreach name {kd kvco r c1 c2 delay} {
        if {![dict exists $loop $name] || ![string is double -strict [dict get $loop $name]]} {
            fail PARAMETER "the loop has no number for $name"
        }
    }
    foreach name {kd kvco r c1 c2} {
        if {[dict get $loop $name] <= 0} {
            fail PARAMETER "$name must be positive, not [dict get $loop $name]"
        }
    }
}

# Open-loop gain L(j w) = kd * Z(j w) * 2 pi kvco / (j w) * exp(-j w delay)
proc linear::open_loop {loop omega} {
    variable pi
    dict with loop {}
    set s [list 0.0 $omega]
    set branch [add [list $r 0.0] [div {1.0 0.0} [list 0.0 [expr {$omega * $c1}]]]]
    set admittance [add [list 0.0 [expr {$omega * $c2}]] [div {1.0 0.0} $branch]]
    set impedance [div {1.0 0.0} $admittance]
    set gain [mul [list [expr {$kd * 2 * $pi * $kvco}] 0.0] $impedance]
    set gain [div $gain $s]
    return [mul $gain [list [expr {cos($omega * $delay)}] [expr {-sin($omega * $delay)}]]]
}

# Crossover (Hz) and phase margin (degrees); |L| falls monotonically with frequency for this loop
proc linear::margin {loop} {
    variable pi
    check $loop
    set low [expr {2 * $pi * 1e3}]
    set high [expr {2 * $pi * 1e10}]
    if {[magnitude [open_loop $loop $low]] < 1 || [magnitude [open_loop $loop $high]] > 1} {
        fail RANGE "the open-loop gain does not cross unity between 1 kHz and 10 GHz"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[magnitude [open_loop $loop $middle]] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set omega [expr {sqrt($low * $high)}]
    lassign [open_loop $loop $omega] re im
    set phase [expr {atan2($im, $re) * 180 / $pi}]
    return [list [expr {$omega / (2 * $pi)}] [expr {180 + $phase}]]
}

# Closed-loop -3 dB bandwidth (Hz): the highest frequency at which |L / (1 + L)| is 1/sqrt(2)
proc linear::bandwidth {loop} {
    variable pi
    check $loop
    set points 400
    set last {}
    set found {}
    for {set k 0} {$k <= $points} {incr k} {
        set omega [expr {2 * $pi * 1e3 * pow(1e7, double($k) / $points)}]
        set value [closed_loop $loop $omega]
        if {$last ne "" && $last >= sqrt(0.5) && $value < sqrt(0.5)} {
            set found [list $previous $omega]
        }
        set last $value
        set previous $omega
    }
    if {![llength $found]} {
        fail RANGE "the closed-loop gain does not fall through -3 dB between 1 kHz and 10 GHz"
    }
    lassign $found low high
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        if {[closed_loop $loop $middle] >= sqrt(0.5)} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high) / (2 * $pi)}]
}

proc linear::closed_loop {loop omega} {
    set gain [open_loop $loop $omega]
    magnitude [div $gain [add {1.0 0.0} $gain]]
}

# Noise transfers {|H|² |1-H|²} at omega: H = L/(1+L) carries the detector's input to the output, and
# 1-H = 1/(1+L) carries the oscillator's own phase
proc linear::transfer {loop omega} {
    set gain [open_loop $loop $omega]
    set error [div {1.0 0.0} [add {1.0 0.0} $gain]]
    list [expr {[magnitude [mul $gain $error]] ** 2}] [expr {[magnitude $error] ** 2}]
}

# The worst of several {name bandwidth margin} records against the bandwidth limits low to high, and
# the smallest margin. A bandwidth is judged by its ratio to the nearer limit (bandwidth / low or
# high / bandwidth, below 1 outside), because it moves in proportion to the loop gain: 7.4 MHz (1.08)
# is nearer the 8 MHz limit than 3.5 MHz (1.17) is to 3 MHz. Returns {bandwidth_record margin_record
# ratio}, the first record of equals.
proc linear::worst {records low high} {
    if {![llength $records]} {
        fail SHORT "no operating point to judge"
    }
    set worst_bandwidth {}
    set worst_margin {}
    foreach record $records {
        if {[llength $record] != 3} {
            fail GARBLED "a record is not {name bandwidth margin}: $record"
        }
        lassign $record name bandwidth margin
        if {![string is double -strict $bandwidth] || ![string is double -strict $margin] || $bandwidth <= 0} {
            fail GARBLED "$name has no bandwidth and margin to judge: $record"
        }
        set ratio [expr {min($bandwidth / $low, $high / $bandwidth)}]
        if {$worst_bandwidth eq "" || $ratio < $worst_ratio} {
            set worst_bandwidth $record
            set worst_ratio $ratio
        }
        if {$worst_margin eq "" || $margin < [lindex $worst_margin 2]} {
            set worst_margin $record
        }
    }
    return [list $worst_bandwidth $worst_margin $worst_ratio]
}

# Sampled phase-step response of the linear loop. The detector delivers kd * error * period as a
# charge at each reference edge; between edges the filter's two capacitors share it through R and the
# oscillator integrates its frequency error. Returns the phase error (s of oscillator time) at each
# of count edges, starting from error0 and filter voltages relative to the settled point.
proc linear::step_response {loop period error0 count {vc0 0.0} {vz0 0.0}} {
    variable pi
    check $loop
    if {![dict exists $loop f_osc]} {
        fail PARAMETER "the loop has no f_osc"
    }
    dict with loop {}
    set substeps 50
    set dt [expr {double($period) / $substeps}]
    set error $error0
    set vc $vc0
    set vz $vz0
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result $error
        set charge [expr {-$kd * 2 * $pi * $f_osc * $error * $period}]
        set vc [expr {$vc + $charge / $c2}]
        for {set j 0} {$j < $substeps} {incr j} {
            set current [expr {($vc - $vz) / $r}]
            set vc [expr {$vc - $current * $dt / $c2}]
            set vz [expr {$vz + $current * $dt / $c1}]
            # a positive error means the oscillator leads, so a higher frequency grows it
            set error [expr {$error + $kvco * $vc * $dt / $f_osc}]
        }
    }
    return $result
}
