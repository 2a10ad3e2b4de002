# Oscillator phase noise from its impulse sensitivity and device noise (schematic estimate)

namespace eval osc_noise {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

    # operating point: the band that holds 6.4 GHz at tt and the model fit's lock point
    variable band 6
    variable vctrl 0.607
    variable frequency 6.4e9

    # Charge kicks, 6 fC or about 1 % of q_max (0.53 pC at tt). Each kick lands 5.618 nominal cycles
    # after the one before, so the kicks' phases spread over the cycle whatever the real frequency is
    # within some percent of 6.4 GHz; a step of exactly 1/N of a cycle would bunch them up on a
    # frequency error of 0.5 %. The phase shift of a kick is read 3 to 5 cycles after it against 2.5
    # cycles before it.
    variable kicks 20
    variable kick_spacing 5.618
    variable kick_charge 6e-15
    variable kick_width 1e-12
    variable settle 6e-9
    variable before_cycles 2.5
    variable after_from 3.0
    variable after_to 5.0
    variable max_step 0.75e-12
    variable harmonics 4

    # dc push into ct at the end of the nudge run, read over 3 ns before and 3 ns from 1.5 ns after
    variable push_current 100e-6
    variable push_wait 1.5e-9
    variable push_window 3e-9

    # Frozen-tank noise runs. A current's level at 1 GHz stands for its white noise near the carrier
    # and its harmonics. What it has above that at the offset (flicker, and the bias cell's noise below
    # the pole of the tail gate's 1 pF) is slow noise, which only Gamma's mean turns into phase noise.
    variable phases 8
    variable offsets {1e6 10e6}
    variable white_frequency 1e9

    # Varactor units, each a pair of gates behind one rhigh each, and the nudge of their source-drain
    # level. The gates settle behind 27 kohm with about 11 ns, and the frequency still falls by some
    # MHz from start-up to 60 ns, so each unit is stepped up and back, 20 ns each, and the mean of the
    # levels before and after takes out the drift. The top unit, with the largest step, goes first.
    variable units {t {XR34 XR35 var_pt var_nt XM44 XM45} m {XR32 XR33 var_pm var_nm XM42 XM43}
        b {XR30 XR31 var_pb var_nb XM40 XM41}}
    variable nudge 50e-3
    variable nudge_first 30e-9
    variable nudge_hold 20e-9
    variable nudge_read 5e-9
    variable nudge_step 3e-12

    variable boltzmann 1.380649e-23

    # processor seconds of the runs made here
    variable cpu_seconds 0.0
}

proc osc_noise::fail {code message} {
    return -code error -errorcode [list OSC_NOISE $code] "osc_noise: $message"
}

# The model bench has the fit loaded already, and sourcing it again would reset its processor count
# and priority
if {[info commands fit::run_decks] eq ""} {
    source [file join $osc_noise::root model fit.tcl]
}

# Deck text

proc osc_noise::level {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

proc osc_noise::band_lines {} {
    variable band
    set lines [list "vsup vdd 0 {vdd}" "ven en 0 {vdd}"]
    foreach bit {3 2 1 0} {
        lappend lines "vb$bit band$bit 0 [level [expr {($band >> $bit) & 1}]]"
    }
    return $lines
}

# The osc bench's loads: wire to each reader, the bias cell, isobuf into the sampler and its clocks,
# div2 into div16's input, outbuf at full rate
proc osc_noise::reader_lines {} {
    return [list \
        "cw_iso_p tankp 0 9f" "cw_iso_n tankn 0 9f" "cw_div_p tankp 0 9f" "cw_div_n tankn 0 9f" \
        "cw_out_p tankp 0 9f" "cw_out_n tankn 0 9f" \
        "xiso tankp tankn samp samn ib_iso vdd 0 isobuf" \
        "cw_sam_p samp 0 4.5f" "cw_sam_n samn 0 4.5f" \
        "xsam samp samn clk_s clk_sb vsp vsn vdd 0 sampler" \
        "cw_vsp vsp 0 4.5f" "cw_vsn vsn 0 4.5f" "cgm_p vsp 0 15f" "cgm_n vsn 0 15f" \
        "vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)" "rclk clk_src clk_in 50" "cw_clk_in clk_in 0 15f" \
        "xck1 clk_a clk_in vdd 0 sg13g2_inv_2" "xck2 clk_s clk_a vdd 0 sg13g2_inv_8" \
        "xck3 clk_b clk_a vdd 0 sg13g2_inv_2" "xck4 clk_sb clk_b vdd 0 sg13g2_inv_8" \
        "cw_clk_s clk_s 0 4.5f" "cw_clk_sb clk_sb 0 4.5f" \
        "xdiv tankp tankn divp divn ib_div2 vdd 0 div2" \
        "cw_divp divp 0 30f" "cw_divn divn 0 30f" "cin16_p divp 0 10f" "cin16_n divn 0 10f" \
        "xout tankp tankn divp divn half clkp clkn ib_out vdd 0 outbuf" \
        "vhalf half_src 0 0" "rhalf half_src half 1k" "cw_half half 0 30f" \
        "cw_clkp clkp 0 45f" "cw_clkn clkn 0 45f" "cl_clkp clkp 0 50f" "cl_clkn clkn 0 50f"]
}

proc osc_noise::bias_lines {} {
    return [list \
        "xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias" \
        "rgm ib_gm 0 10k" "rpfd ib_pfd 0 10k"]
}

proc osc_noise::write_deck {path title header netlist lines} {
    variable root
    set text [list "* $title" ".include \"$header\"" ".include sg13g2_stdcell.spice" ".include \"$netlist\"" \
        ".include \"[file join $root netlist coil.spice]\""]
    set handle [open $path w]
    puts $handle [join [concat $text $lines [list ".end"]] \n]
    close $handle
    return $path
}

# Kick times (starts of the pulses), one list a node: the tank node's kicks first, then the tail's
proc osc_noise::kick_times {} {
    variable kicks
    variable kick_spacing
    variable frequency
    variable settle
    set period [expr {1.0 / $frequency}]
    set times {}
    for {set k 0} {$k < 2 * $kicks} {incr k} {
        lappend times [expr {$settle + $k * $kick_spacing * $period}]
    }
    return [list [lrange $times 0 [expr {$kicks - 1}]] [lrange $times $kicks end]]
}

proc osc_noise::kick_stop {} {
    variable kick_spacing
    variable frequency
    return [expr {[lindex [kick_times] 1 end] + ($kick_spacing + 0.5) / $frequency}]
}

# Triangle pulses of kick_width carrying charge each; a charge of zero keeps the same corners
proc osc_noise::kick_pwl {times charge} {
    variable kick_width
    set peak [expr {2.0 * $charge / $kick_width}]
    set points [list 0 0]
    foreach time $times {
        lappend points [format %.6e $time] 0 [format %.6e [expr {$time + $kick_width / 2}]] [format %.6e $peak] \
            [format %.6e [expr {$time + $kick_width}]] 0
    }
    return "pwl([join $points])"
}

# Loaded oscillator at band and vctrl with the kicks into tankp and ct (scale 1) or their corners
# alone (scale 0)
proc osc_noise::kick_deck {dir name header netlist scale} {
    variable vctrl
    variable kick_charge
    variable max_step
    lassign [kick_times] tank_times tail_times
    set stop [kick_stop]
    set charge [expr {$scale * $kick_charge}]
    set lines [band_lines]
    lappend lines \
        "vctl vctrl 0 $vctrl" "cw_vctrl vctrl 0 45f" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco" \
        "xcoil tankp tankn ct 0 coil" \
        {*}[bias_lines] {*}[reader_lines] \
        "ikick_tank 0 tankp [kick_pwl $tank_times $charge]" \
        "ikick_tail 0 ct [kick_pwl $tail_times $charge]" \
        ".ic v(tankp)=0.65 v(tankn)=0.55 v(divp)=1.1 v(divn)=0.7 v(xdiv.masterp)=1.1 v(xdiv.mastern)=0.7" \
        ".options method=trap" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(tankp) v(tankn) v(ct)" \
        "tran 0.25p [format %.6e $stop] 0 $max_step" \
        "wrdata [file join $dir $name.data] v(tankp)-v(tankn) v(tankp) v(tankn) v(ct)" \
        "rusage all" ".endc"
    return [write_deck [file join $dir $name.sp] "osc_noise: charge kicks, scale $scale" $header $netlist $lines]
}

# Runs decks through the fit's runner (its own .spiceinit, /usr/bin/time, log check) at jobs at a time
proc osc_noise::run {decks jobs} {
    variable cpu_seconds
    set saved_jobs $fit::jobs
    set before $fit::cpu_seconds
    set fit::jobs $jobs
    try {
        fit::run_decks $decks
    } trap {FIT} {message} {
        fail NGSPICE [string map {"fit: " ""} $message]
    } finally {
        set fit::jobs $saved_jobs
        set cpu_seconds [expr {$cpu_seconds + $fit::cpu_seconds - $before}]
    }
}

# Nudge run

# The vco with each varactor unit's source and drain on a node of its own, stepped up by nudge and
# back behind a source inside the cell, one unit after the other. A rise of the source-drain level is
# a fall of the gate's own bias, so the unit's gate gain is minus the frequency step over the nudge.
proc osc_noise::nudge_subckt {netlist} {
    variable units
    variable nudge
    set text [fit::read_file $netlist]
    if {![regexp {(?s)\n\.subckt vco (.*?)\n\.ends} $text -> body]} {
        fail GARBLED "$netlist has no .subckt vco"
    }
    set sources {}
    foreach {unit entry} $units {up back} [lrange [dict get [nudge_times] levels] 1 end] {
        foreach device [lrange $entry 4 5] {
            set pattern "\n$device vctrl (\\S+) vctrl "
            if {![regexp $pattern $body]} {
                fail GARBLED "$netlist: $device is not a varactor between vctrl and a gate"
            }
            regsub $pattern $body "\n$device vctrl_$unit \\1 vctrl_$unit " body
        }
        lappend sources [format "vnudge_%s vctrl_%s vctrl pwl(0 0 %.4e 0 %.4e %g %.4e %g %.4e 0)" $unit $unit \
            $up [expr {$up + 100e-12}] $nudge $back $nudge [expr {$back + 100e-12}]]
    }
    return ".subckt vco_nudge $body\n[join $sources \n]\n.ends vco_nudge"
}

# Level changes: start-up, then each unit up and back, the push at the last; reads end at each
proc osc_noise::nudge_times {} {
    variable units
    variable nudge_first
    variable nudge_hold
    variable push_wait
    variable push_window
    set levels [list 0.0]
    set time $nudge_first
    foreach {unit entry} $units {
        lappend levels $time [expr {$time + $nudge_hold}]
        set time [expr {$time + 2 * $nudge_hold}]
    }
    return [dict create levels $levels push $time stop [expr {$time + $push_wait + $push_window}]]
}

# Loaded oscillator with the nudged vco, and the dc push into ct at its end
proc osc_noise::nudge_deck {dir header netlist} {
    variable vctrl
    variable push_current
    variable nudge_step
    set times [nudge_times]
    set push [dict get $times push]
    set lines [list [nudge_subckt $netlist]]
    lappend lines {*}[band_lines] \
        "vctl vctrl 0 $vctrl" "cw_vctrl vctrl 0 45f" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco_nudge" \
        "xcoil tankp tankn ct 0 coil" \
        {*}[bias_lines] {*}[reader_lines] \
        [format "ipush 0 ct pwl(0 0 %.4e 0 %.4e %g)" $push [expr {$push + 100e-12}] $push_current] \
        ".ic v(tankp)=0.65 v(tankn)=0.55 v(divp)=1.1 v(divn)=0.7 v(xdiv.masterp)=1.1 v(xdiv.mastern)=0.7" \
        ".options method=trap" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "save v(tankp) v(tankn)" \
        "tran 1p [format %.4e [dict get $times stop]] 0 $nudge_step" \
        "wrdata [file join $dir nudge.data] v(tankp)-v(tankn)" \
        "rusage all" ".endc"
    return [write_deck [file join $dir nudge.sp] "osc_noise: varactor nudges and dc push" $header $netlist $lines]
}

# Gate gains of the units in Hz/V (k_b, k_m, k_t and their sum k_sum) and the push's frequency step
proc osc_noise::nudge_measure {dir} {
    variable units
    variable nudge
    variable nudge_first
    variable nudge_read
    variable push_wait
    variable push_window
    set data [crossings::read_wrdata [file join $dir nudge.data] {2}]
    set times [dict get $data time]
    set wave [dict get $data 2]
    set timing [nudge_times]
    set read {}
    foreach level [lrange [dict get $timing levels] 1 end] {
        lappend read [fit::mean_frequency $times $wave [expr {$level - $nudge_read}] $level]
    }
    set push [dict get $timing push]
    lappend read [fit::mean_frequency $times $wave [expr {$push - $nudge_read}] $push]
    set result [dict create]
    set sum 0.0
    set index 0
    foreach {unit entry} $units {
        lassign [lrange $read $index [expr {$index + 2}]] before up after
        set gain [expr {-($up - ($before + $after) / 2) / $nudge}]
        dict set result k_$unit $gain
        set sum [expr {$sum + $gain}]
        incr index 2
    }
    dict set result k_sum $sum
    set before [fit::mean_frequency $times $wave [expr {$push - $push_window}] $push]
    set after [fit::mean_frequency $times $wave [expr {$push + $push_wait}] [expr {$push + $push_wait + $push_window}]]
    dict set result push_hz [expr {$after - $before}]
    return $result
}

# Impulse sensitivity

proc osc_noise::interpolate {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index < 0 || $index + 1 >= [llength $times]} {
        fail RANGE "no sample around [format %.4g $time] s"
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Mean time shift of the kicked run's crossings against the free run's nearest crossing of the same
# direction, over the kicked run's crossings in [from, to)
proc osc_noise::window_shift {free kicked from to} {
    set shifts {}
    foreach direction {rise fall} {
        set reference [dict get $free $direction]
        foreach time [dict get $kicked $direction] {
            if {$time >= $from && $time < $to} {
                lappend shifts [expr {$time - [lindex $reference [crossings::nearest $time $reference]]}]
            }
        }
    }
    if {[llength $shifts] < 2} {
        fail SHORT "only [llength $shifts] crossings between [format %.4g $from] and [format %.4g $to] s"
    }
    return [expr {[tcl::mathop::+ {*}$shifts] / [llength $shifts]}]
}

proc osc_noise::crossing_sets {times wave} {
    return [dict create rise [crossings::edges $times $wave 0.0 rise] fall [crossings::edges $times $wave 0.0 fall]]
}

# Gamma at each kick: {phase gamma}, the phase in radians from the differential wave's last rising
# zero crossing before the kick's centre. A kick that makes the crossings come earlier advances the
# phase, so charge into a node while it rises gives a positive Gamma.
proc osc_noise::kick_gammas {free kicked times charge q_max} {
    variable kick_width
    variable before_cycles
    variable after_from
    variable after_to
    set pi [expr {acos(-1)}]
    set rises [dict get $kicked rise]
    set result {}
    foreach time $times {
        set centre [expr {$time + $kick_width / 2}]
        set index [lsearch -sorted -real -bisect $rises $centre]
        if {$index < 2 || $index + 1 >= [llength $rises]} {
            fail RANGE "no rising crossings around the kick at [format %.4g $time] s"
        }
        set period [expr {([lindex $rises $index] - [lindex $rises [expr {$index - 2}]]) / 2.0}]
        set phase [expr {2 * $pi * fmod(($centre - [lindex $rises $index]) / $period, 1.0)}]
        set before [window_shift $free $kicked [expr {$time - $before_cycles * $period}] $time]
        set after [window_shift $free $kicked [expr {$time + $after_from * $period}] [expr {$time + $after_to * $period}]]
        set advance [expr {-2 * $pi * ($after - $before) / $period}]
        lappend result [list $phase [expr {$advance * $q_max / $charge}]]
    }
    return $result
}

# Fourier series of Gamma to the given harmonic by least squares: {dc a1 b1 a2 b2 ...} for
# dc + sum(a_n cos(n phi) + b_n sin(n phi))
proc osc_noise::fourier {points harmonics} {
    set rows {}
    set values {}
    foreach point $points {
        lassign $point phase gamma
        set row [list 1.0]
        for {set n 1} {$n <= $harmonics} {incr n} {
            lappend row [expr {cos($n * $phase)}] [expr {sin($n * $phase)}]
        }
        lappend rows $row
        lappend values $gamma
    }
    return [fit::least_squares $rows $values]
}

proc osc_noise::series_at {coefficients phase} {
    set value [lindex $coefficients 0]
    set n 1
    foreach {a b} [lrange $coefficients 1 end] {
        set value [expr {$value + $a * cos($n * $phase) + $b * sin($n * $phase)}]
        incr n
    }
    return $value
}

proc osc_noise::series_rms {coefficients} {
    set sum [expr {pow([lindex $coefficients 0], 2)}]
    foreach {a b} [lrange $coefficients 1 end] {
        set sum [expr {$sum + ($a * $a + $b * $b) / 2}]
    }
    return [expr {sqrt($sum)}]
}

# Phase noise of a current into a node and of a voltage on a varactor gate

# Hajimiri and Lee, "Jitter and Phase Noise in Ring Oscillators", eq. (8) for white noise and
# eqs. (11) and (12) for flicker, where Gamma_dc takes the place of Gamma_rms. Their eq. (12),
# kappa = Gamma_rms / (q_max omega_0) sqrt(S_i / 2), is a phase diffusion of Gamma^2 S_i / (2 q_max^2)
# per second, so
#   L(f) = 10 log10( Gamma^2 * S_i / (2 q_max^2 (2 pi f)^2) )
# with S_i the one-sided current density in A^2/Hz. weighted is Gamma^2 * S_i in A^2/Hz, averaged over
# the phases for a cyclostationary source.
proc osc_noise::current_pn {weighted q_max offset} {
    set pi [expr {acos(-1)}]
    if {$weighted <= 0} {
        fail RANGE "no noise to convert (Gamma^2 S = $weighted)"
    }
    return [expr {10 * log10($weighted / (2 * $q_max * $q_max * pow(2 * $pi * $offset, 2)))}]
}

# Frequency noise K^2 S_v (Hz^2/Hz) to L(f) = S_f / (2 f^2), from narrowband FM
proc osc_noise::voltage_pn {gain density offset} {
    set value [expr {$gain * $gain * $density}]
    if {$value <= 0} {
        fail RANGE "no noise to convert (K^2 S = $value)"
    }
    return [expr {10 * log10($value / (2.0 * $offset * $offset))}]
}

proc osc_noise::power_sum {levels} {
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + pow(10, $level / 10.0)}]
    }
    return [expr {10 * log10($sum)}]
}

# Coil

# Series loss and half inductance from the coil's pi model. At the carrier a series R behind L_half
# is a current 4kT R / (omega L_half)^2 into each tank node.
proc osc_noise::coil {} {
    variable root
    variable number
    set text [fit::read_file [file join $root netlist coil.spice]]
    if {![regexp -line "^l_p\\s+\\S+\\s+\\S+\\s+($number)n\\s*$" $text -> inductance]
            || ![regexp -line "^r_p\\s+\\S+\\s+\\S+\\s+($number)\\s*$" $text -> resistance]} {
        fail GARBLED "netlist/coil.spice: no l_p in nH or r_p in ohm"
    }
    return [list [expr {$inductance * 1e-9}] $resistance]
}

# Frozen-tank noise runs

# Outputs of each noise run: the currents held at the tank nodes and ct (through a 1 ohm CCVS each),
# and every varactor gate's voltage
proc osc_noise::noise_outputs {} {
    variable units
    set outputs [dict create tank_p v(sense_p) tank_n v(sense_n) tail v(sense_c)]
    foreach {unit entry} $units {
        foreach node [lrange $entry 2 3] {
            dict set outputs $node v(xvco.$node)
        }
    }
    return $outputs
}

# The vco and its bias cell with tankp, tankn and ct held at one phase of the cycle after another. The
# coil goes, since its inductors would short the held voltages, and so do the readers, which hang only
# gates on the tank. KLU is left off because it breaks .noise.
proc osc_noise::noise_deck {dir header netlist frozen} {
    variable vctrl
    variable white_frequency
    set lines [band_lines]
    lappend lines "vctl vctrl 0 $vctrl" \
        "xvco tankp tankn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco" \
        {*}[bias_lines] \
        [format "vtp tankp 0 dc %.5f ac 1" [lindex $frozen 0 1]] \
        [format "vtn tankn 0 dc %.5f" [lindex $frozen 0 2]] \
        [format "vct ct 0 dc %.5f" [lindex $frozen 0 3]] \
        "hsense_p sense_p 0 vtp 1" "hsense_n sense_n 0 vtn 1" "hsense_c sense_c 0 vct 1" \
        ".control" "set num_threads=1" "set filetype=ascii"
    set plot 0
    foreach point $frozen {
        lassign $point index tank_p tank_n tail
        lappend lines [format "alter vtp dc = %.5f" $tank_p] [format "alter vtn dc = %.5f" $tank_n] \
            [format "alter vct dc = %.5f" $tail]
        dict for {name output} [noise_outputs] {
            lappend lines "noise $output vtp dec 1 1e6 [format %g $white_frequency] 1" \
                "setplot noise[expr {2 * $plot + 1}]" \
                "write [file join $dir noise_${index}_$name.raw]"
            incr plot
        }
    }
    lappend lines "rusage all" ".endc"
    return [write_deck [file join $dir noise.sp] "osc_noise: device noise on the frozen tank" $header $netlist $lines]
}

# An ngspice ascii raw file: a dict of each vector's name and values
proc osc_noise::read_raw {path} {
    variable number
    set text [fit::read_file $path]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $text -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $text -> points]} {
        fail GARBLED "$path: no variable or point count"
    }
    set start [string first "\nVariables:\n" $text]
    set values [string first "\nValues:\n" $text]
    if {$start < 0 || $values < 0} {
        fail GARBLED "$path: no Variables or Values section"
    }
    set names {}
    foreach line [split [string trim [string range $text [expr {$start + 12}] $values]] \n] {
        set fields [split [string trim $line] \t]
        if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
            fail GARBLED "$path: garbled variable line \"$line\""
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        fail GARBLED "$path: [llength $names] variables where the header says $count"
    }
    set tokens [regexp -all -inline {\S+} [string range $text [expr {$values + 9}] end]]
    if {[llength $tokens] != $points * ($count + 1)} {
        fail GARBLED "$path: [llength $tokens] values for $points points of $count variables"
    }
    set result [dict create]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * ($count + 1)}]
        if {[lindex $tokens $base] != $point} {
            fail GARBLED "$path: point $point is out of order"
        }
        foreach name $names token [lrange $tokens [expr {$base + 1}] [expr {$base + $count}]] {
            if {![string is double -strict $token]} {
                fail GARBLED "$path: \"$token\" is not a number"
            }
            dict lappend result $name $token
        }
    }
    return $result
}

# Device groups, by instance path (ngspice puts n. before a kit device and r. before a MIM
# capacitor's series resistor)
proc osc_noise::group_of {device} {
    set path [regsub {^[a-z]\.} $device ""]
    switch -regexp -- $path {
        {^xvco\.xm[12]\.} { return pair }
        {^xvco\.(xm[3-8]|xc1)\.} - {^xbias\.} - {^rgm$} - {^rpfd$} { return tail }
        {^xvco\.(xm2[0-9]|xm3[01]|xr1[0-7]|x[1-4]|xc1[0-7]|xc2)\.} { return bank }
        {^xvco\.(xm4[0-5]|xr3[0-5]|xr4[01]|xm50|xc3[0-5])\.} { return varactor }
    }
    fail UNKNOWN "no noise group for device $device"
}

# Squared densities of one output by group at each frequency: a dict of group and list, plus
# frequency, total and, for a gate, own (the gate's own rhigh). Each device's vector is the root of its
# share; its parts (flicker, thermal and so on) follow it under longer names and are left out.
proc osc_noise::group_densities {raw {own {}}} {
    set names [dict keys $raw]
    set devices {}
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach index [regexp -all -indices -inline {[_ ]} $name] {
            set prefix [string range $name 0 [expr {[lindex $index 0] - 1}]]
            if {$prefix ne "onoise" && [dict exists $raw $prefix]} {
                set part 1
                break
            }
        }
        if {!$part} {
            lappend devices [string range $name 7 end]
        }
    }
    if {![dict exists $raw frequency] || ![dict exists $raw onoise_spectrum] || ![llength $devices]} {
        fail GARBLED "a noise run without its frequency, total or devices"
    }
    set frequencies [dict get $raw frequency]
    set result [dict create frequency $frequencies total [lmap value [dict get $raw onoise_spectrum] {expr {$value * $value}}]]
    foreach group {pair tail bank varactor} {
        dict set result $group [lrepeat [llength $frequencies] 0.0]
    }
    dict set result own [lrepeat [llength $frequencies] 0.0]
    foreach device $devices {
        set group [group_of $device]
        set squares [lmap value [dict get $raw onoise_$device] {expr {$value * $value}}]
        dict set result $group [lmap sum [dict get $result $group] square $squares {expr {$sum + $square}}]
        if {$own ne "" && [string match -nocase "*.$own.*" $device]} {
            dict set result own $squares
        }
    }
    # the groups must account for the total
    foreach index [lsearch -all [dict get $result frequency] *] {
        set sum 0.0
        foreach group {pair tail bank varactor} {
            set sum [expr {$sum + [lindex [dict get $result $group] $index]}]
        }
        set total [lindex [dict get $result total] $index]
        if {abs($sum - $total) > 1e-3 * $total} {
            fail GARBLED "the devices' noise adds to [format %.4g $sum] where the total is [format %.4g $total]"
        }
    }
    return $result
}

proc osc_noise::at_frequency {densities key frequency} {
    set index 0
    foreach value [dict get $densities frequency] {
        if {abs($value - $frequency) <= 1e-6 * $frequency} {
            return [lindex [dict get $densities $key] $index]
        }
        incr index
    }
    fail MISSING "no noise at [format %g $frequency] Hz"
}

# Whole measurement

# Kelvin from the header's .temp, or ngspice's default of 27 C
proc osc_noise::header_temperature {header} {
    variable number
    set celsius 27.0
    regexp -nocase -line "^\\.temp\\s+($number)\\s*$" [fit::read_file $header] -> celsius
    return [expr {$celsius + 273.15}]
}

# Values of tankp, tankn and ct at phases equally spaced over one cycle, from a rising crossing of the
# free run's differential wave one cycle before its end: {index tankp tankn ct} each
proc osc_noise::frozen_points {data rises period stop} {
    variable phases
    set times [dict get $data time]
    set index [lsearch -sorted -real -bisect $rises [expr {$stop - 2 * $period}]]
    if {$index < 0} {
        fail SHORT "no rising crossing to freeze the tank at"
    }
    set start [lindex $rises $index]
    set points {}
    for {set k 0} {$k < $phases} {incr k} {
        set time [expr {$start + $k * $period / $phases}]
        set point [list $k]
        foreach column {3 4 5} {
            lappend point [interpolate $times [dict get $data $column] $time]
        }
        lappend points $point
    }
    return $points
}

# Gamma^2 S summed over the phases' outputs for one group of current sources at one offset: white
# (read at white_frequency) through Gamma(phi)^2, slow noise (the rest at the offset) through the mean
# of Gamma(phi) times its root. At the tail the first is Gamma's second harmonic at work and the second
# its mean.
proc osc_noise::weighted_current {noise group offset sensitivities} {
    variable phases
    variable white_frequency
    set pi [expr {acos(-1)}]
    set total 0.0
    foreach {output series shift} $sensitivities {
        set white 0.0
        set flicker 0.0
        for {set k 0} {$k < $phases} {incr k} {
            set densities [dict get $noise $k $output]
            set gamma [series_at $series [expr {2 * $pi * $k / $phases + $shift}]]
            set level [at_frequency $densities $group $white_frequency]
            set rest [expr {max([at_frequency $densities $group $offset] - $level, 0.0)}]
            set white [expr {$white + $gamma * $gamma * $level / $phases}]
            set flicker [expr {$flicker + $gamma * sqrt($rest) / $phases}]
        }
        set total [expr {$total + $white + $flicker * $flicker}]
    }
    return $total
}

proc osc_noise::phase_mean {noise output key offset} {
    variable phases
    set sum 0.0
    for {set k 0} {$k < $phases} {incr k} {
        set sum [expr {$sum + [at_frequency [dict get $noise $k $output] $key $offset] / $phases}]
    }
    return $sum
}

# Runs the kicks, the nudges and the noise runs in dir on the corner's header and netlist and returns
# a dict: gamma_rms, gamma_dc, q_max_c, sources {name l1m_dbc l10m_dbc}, total_l1m_dbc,
# total_l10m_dbc, and the figures behind them
proc osc_noise::measure {dir header netlist} {
    variable kick_charge
    variable harmonics
    variable offsets
    variable units
    variable push_current
    variable boltzmann
    variable cpu_seconds
    set pi [expr {acos(-1)}]
    foreach file [list $header $netlist] {
        if {![file readable $file]} {
            fail MISSING "cannot read $file"
        }
    }
    set temperature [header_temperature $header]
    file mkdir $dir
    set cpu_start $cpu_seconds

    # kicked and free runs
    run [list [kick_deck $dir free $header $netlist 0] [kick_deck $dir kicked $header $netlist 1]] 2
    set free_data [crossings::read_wrdata [file join $dir free.data] {2 3 4 5}]
    set kicked_data [crossings::read_wrdata [file join $dir kicked.data] {2}]
    set free [crossing_sets [dict get $free_data time] [dict get $free_data 2]]
    set kicked [crossing_sets [dict get $kicked_data time] [dict get $kicked_data 2]]
    lassign [kick_times] tank_times tail_times
    set first [lindex $tank_times 0]
    set stop [kick_stop]

    # q_max = C_node V_peak, C_node from the carrier and L_half, so that it holds the bank and
    # varactors at their large-signal value. The tail's Gamma is scaled by the tank's q_max too.
    set frequency [fit::mean_frequency [dict get $free_data time] [dict get $free_data 2] $first $stop]
    set period [expr {1.0 / $frequency}]
    lassign [coil] inductance resistance
    set omega [expr {2 * $pi * $frequency}]
    set capacitance [expr {1.0 / ($omega * $omega * $inductance)}]
    set low Inf
    set high -Inf
    foreach time [dict get $free_data time] value [dict get $free_data 3] {
        if {$time >= $first && $time <= $stop} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    set q_max [expr {$capacitance * ($high - $low) / 2}]

    set tank_points [kick_gammas $free $kicked $tank_times $kick_charge $q_max]
    set tail_points [kick_gammas $free $kicked $tail_times $kick_charge $q_max]
    set tank_series [fourier $tank_points $harmonics]
    set tail_series [fourier $tail_points $harmonics]
    set result [dict create frequency_hz $frequency q_max_c $q_max kick_share [expr {$kick_charge / $q_max}] \
        gamma_rms [series_rms $tank_series] gamma_dc [lindex $tail_series 0] \
        gamma_tail_second [expr {hypot([lindex $tail_series 3], [lindex $tail_series 4])}] \
        tank_points $tank_points tail_points $tail_points]

    # nudges, push and frozen-tank noise
    set frozen [frozen_points $free_data [dict get $free rise] $period $stop]
    run [list [nudge_deck $dir $header $netlist] [noise_deck $dir $header $netlist $frozen]] 2
    set nudged [nudge_measure $dir]
    dict set result gains $nudged
    dict set result gamma_dc_push [expr {2 * $pi * $q_max * [dict get $nudged push_hz] / $push_current}]

    set noise [dict create]
    foreach point $frozen {
        set k [lindex $point 0]
        dict for {name output} [noise_outputs] {
            set own {}
            foreach {unit entry} $units {
                set gate [lsearch [lrange $entry 2 3] $name]
                if {$gate >= 0} {
                    set own [string tolower [lindex $entry $gate]]
                }
            }
            dict set noise $k $name [group_densities [read_raw [file join $dir noise_${k}_$name.raw]] $own]
        }
    }

    # sources at each offset
    set sensitivities [list tank_p $tank_series 0.0 tank_n $tank_series $pi tail $tail_series 0.0]
    set coil_current [expr {4 * $boltzmann * $temperature * $resistance / pow($omega * $inductance, 2)}]
    set levels [dict create]
    foreach offset $offsets {
        foreach group {pair tail bank varactor} {
            dict lappend levels $group [current_pn [weighted_current $noise $group $offset $sensitivities] $q_max $offset]
        }
        dict lappend levels coil [current_pn [expr {2 * pow([series_rms $tank_series], 2) * $coil_current}] $q_max $offset]

        # each rhigh on its own gate, half the unit's gain; the rest of a gate's noise comes from the
        # shared ladder and taps, so it is added in amplitude over the gates
        set coherent 0.0
        foreach {unit entry} $units {
            set gain [expr {[dict get $nudged k_$unit] / 2}]
            set own 0.0
            foreach gate [lrange $entry 2 3] {
                set own [expr {$own + [phase_mean $noise $gate own $offset]}]
                set rest [expr {[phase_mean $noise $gate total $offset] - [phase_mean $noise $gate own $offset]}]
                set coherent [expr {$coherent + abs($gain) * sqrt(max($rest, 0.0))}]
            }
            dict lappend levels rhigh_$unit [voltage_pn $gain $own $offset]
        }
        dict lappend levels gate_bias [voltage_pn 1.0 [expr {$coherent * $coherent}] $offset]
    }
    set sources {}
    dict for {name pair} $levels {
        lappend sources [list $name {*}$pair]
    }
    dict set result sources $sources
    foreach offset $offsets key {total_l1m_dbc total_l10m_dbc} column {1 2} {
        dict set result $key [power_sum [lmap source $sources {lindex $source $column}]]
    }
    dict set result cpu_s [expr {$cpu_seconds - $cpu_start}]
    return $result
}
