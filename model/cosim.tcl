# Behavioural loop with the controller RTL through d_cosim: decks, runs and the controller's event log

namespace eval cosim {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Largest time step of the model decks. The adc_bridges that read the divider and the flags
    # add up to one step of jitter, so 8 ps keeps it a sixth of the narrowest dead zone (50 ps).
    # The logic bench's cases were placed at this step, and each case may ask for its own (time_step);
    # the model bench sets its own.
    variable max_step 8p

    # Delay from a tank crossing to div_out of the divider read from the oscillator's phase. 171 ps
    # gives the 172 ps that the flip-flop dividers (div2_model, div16_model) took at an 8 ps step, to
    # which the logic bench's timings were set.
    variable divider_delay 171p

    # Priority of the runs (nice); the logic and model benches raise it to 10 to leave the cores to the
    # loop bench's transistor runs
    variable niceness 0

    variable defaults {
        title       "case"
        f_ref       200e6
        ref_delay   {}
        ref_step    {}
        stop        2e-6
        vctrl       0.6
        phase       0.6
        preset      {}
        bus         {}
        reset_at    {}
        vco         {f_top={vco_f_top} step={vco_step} c1={vco_c1} amplitude={vco_amplitude}}
        gm          {gm={gm_gm} window={gm_window} tau_target={gm_tau_target}}
        pfd         {icp={pfd_icp} d_acq={pfd_d_acq} d_lock={pfd_d_lock} headroom={pfd_headroom}}
        pulser      {}
        div_step    {}
        div_delay   {}
        measure     {}
        params      {}
        stop_when   {}
        spice       {}
        time_step   {}
    }
}

# Compile the controller and its wrapper; defines is a dict of Verilog macros
proc cosim::compile {folder {defines {}}} {
    variable root
    file mkdir $folder
    set command [list iverilog -g2012 -o [file join $folder ctrl.vvp]]
    dict for {name value} $defines {
        lappend command -D$name=$value
    }
    lappend command [file join $root rtl azorel_ctrl.sv] [file join $root model azorel_ctrl_cosim.sv]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "cosim: iverilog failed: $message"
    }
    return [file join $folder ctrl.vvp]
}

# ngspice reads .spiceinit from the folder it runs in, and the osdi must load before the deck is parsed
proc cosim::spiceinit {folder} {
    variable root
    set osdi [file join $root build model vco.osdi]
    if {![file exists $osdi]} {
        error "cosim: $osdi is missing: run make model first"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nosdi '$osdi'"
    close $handle
}

# Register bus and reset as a d_source file. Each event is {time rst_n we addr wdata}, and the
# bus holds each value until the next event.
proc cosim::bus_file {path events} {
    set handle [open $path w]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time rst_n we addr wdata
        set states [list [expr {$rst_n ? "1s" : "0s"}] [expr {$we ? "1s" : "0s"}]]
        for {set bit 3} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($addr >> $bit) & 1 ? "1s" : "0s"}]
        }
        for {set bit 7} {$bit >= 0} {incr bit -1} {
            lappend states [expr {($wdata >> $bit) & 1 ? "1s" : "0s"}]
        }
        puts $handle "[format %.6e $time] [join $states { }]"
    }
    close $handle
}

# Times of the reference's rising and falling edges at the pad
proc cosim::ref_delay {options} {
    if {[dict get $options ref_delay] ne ""} {
        return [dict get $options ref_delay]
    }
    # first edge after the second oscillator crossing, as in loop_tt.spice
    return [expr {(2 - [dict get $options phase]) / 6.4e9 + 25e-12 - 50e-12}]
}

# A register access lasting one logic cycle, placed on falling reference edges so that exactly one
# rising edge of clk100 sees it. n counts reference periods from the first edge.
proc cosim::access {options n we addr wdata} {
    set period [expr {1.0 / [dict get $options f_ref]}]
    set start [expr {[ref_delay $options] + ($n + 0.5) * $period}]
    return [list [list $start 1 $we $addr $wdata] [list [expr {$start + 2 * $period}] 1 0 0 0]]
}

# Write the deck of one case. Options are those of cosim::defaults.
proc cosim::deck {folder options} {
    variable root
    variable max_step
    variable divider_delay
    variable defaults
    set options [dict merge $defaults $options]
    foreach key [dict keys $options] {
        if {![dict exists $defaults $key]} {
            error "cosim: unknown option $key"
        }
    }
    dict with options {}

    set period [expr {1.0 / $f_ref}]
    set delay [ref_delay $options]
    set ramp 100e-12
    set high [expr {$period / 2 - $ramp}]

    # reset released after 2 ns, bus idle on CTRL
    set events [list {0 0 0 0 0} {2e-9 1 0 0 0}]
    if {$reset_at ne ""} {
        lassign $reset_at from to
        lappend events [list $from 0 0 0 0] [list $to 1 0 0 0]
    }
    foreach event $bus {
        lappend events {*}$event
    }
    bus_file [file join $folder bus.txt] $events

    set lines {}
    lappend lines "* Azorel behavioural loop with the controller: $title" ""
    lappend lines ".param vdd=1.2" ".temp 25"
    lappend lines ".include [file join $root model params_tt.spice]"
    lappend lines ".include [file join $root model blocks.spice]"
    foreach {name value} $params {
        lappend lines ".param $name=$value"
    }
    if {$spice ne ""} {
        lappend lines ".options $spice"
    }
    lappend lines "" "Vdd vdd 0 {vdd}" ""

    # reference through 50 ohm, 100 ps edges; a phase step swaps to a second source while both are low
    lappend lines "* reference"
    set node [expr {$ref_step eq "" ? "ref_source" : "ref_a"}]
    lappend lines [format "Vref_a $node 0 PULSE(0 1.6 %.6e %.3e %.3e %.6e %.6e)" $delay $ramp $ramp $high $period]
    if {$ref_step ne ""} {
        lassign $ref_step step_time step_size
        set cycles [expr {ceil(($step_time - $delay) / $period)}]
        set swap [expr {$delay + $cycles * $period + 0.75 * $period}]
        lappend lines [format "Vref_b ref_b 0 PULSE(0 1.6 %.6e %.3e %.3e %.6e %.6e)" \
            [expr {$delay + $step_size}] $ramp $ramp $high $period]
        lappend lines [format "Bref ref_source 0 V = time < %.6e ? v(ref_a) : v(ref_b)" $swap]
    }
    lappend lines "Rref ref_source ref_in 50" "Cref ref_in 0 15f" ""

    lappend lines "* loop"
    lappend lines "Xbias en ib_vco ib_iso ib_gm ib_div2 ib_pfd ib_out vmid vb_var vref_win vref_trim vref_lo vref_hi vdd 0 bias_model"
    lappend lines "Xvco outp outn ct vctrl band3 band2 band1 band0 ib_vco vb_var en vdd 0 vco_model $vco"
    lappend lines "Xiso outp outn samp_p samp_n ib_iso vdd 0 isobuf_model"
    lappend lines "Xsampler samp_p samp_n clk_s clk_sb vsp vsn vdd 0 sampler_model"
    lappend lines "Xpulser ref_in clk_s clk_sb pul ref_cmos clk100 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en vdd 0 pulser_model $pulser"
    lappend lines "Xgm vsp vsn pul clk_s vctrl ib_gm vref_win vref_trim win_out trim_cmp vdd 0 gm_model $gm"
    lappend lines "Xlpf vctrl 0 lpf_model" "Cvctrl vctrl 0 45f" ""

    lappend lines "* frequency helper"
    # divide by 32, read from the oscillator's phase
    set divider "xvco.phase %s vdd 0 divider_phase_model delay=$divider_delay"
    if {$div_delay ne ""} {
        lappend lines "Xdiv [format $divider div_raw]"
        lappend lines "Adiv_in \[div_raw\] \[div_now\] bridge_cmos"
        lappend lines [format "Adiv_late div_now div_late delay_extra"]
        lappend lines [format ".model delay_extra d_buffer(rise_delay=%.4g fall_delay=%.4g input_load=1f)" $div_delay $div_delay]
        lappend lines "Adiv_out \[div_late\] \[div_out\] drive_cmos"
    } elseif {$div_step eq ""} {
        lappend lines "Xdiv [format $divider div_out]"
    } else {
        # A second path 50 ps longer is selected between two divider edges, so no edge is lost or doubled.
        lassign $div_step step_time direction
        set cycles [expr {ceil(($step_time - $delay) / $period)}]
        set swap [expr {$delay + $cycles * $period + 0.25 * $period}]
        lassign [expr {$direction eq "later" ? {0 1.2} : {1.2 0}}] before after
        lappend lines "Xdiv [format $divider div_raw]"
        lappend lines [format "Vselect select 0 PWL(0 %s %.6e %s %.6e %s)" $before $swap $before [expr {$swap + 20e-12}] $after]
        lappend lines "Adiv_in \[div_raw select\] \[div_now select_digital\] bridge_cmos"
        lappend lines "Adiv_late div_now div_late delay_step"
        lappend lines ".model delay_step d_buffer(rise_delay=50p fall_delay=50p input_load=1f)"
        lappend lines "Aselect_n select_digital select_low gate_inv"
        lappend lines "Adiv_a \[div_now select_low\] div_early_path gate_and"
        lappend lines "Adiv_b \[div_late select_digital\] div_late_path gate_and"
        lappend lines "Adiv_or \[div_early_path div_late_path\] div_selected gate_or"
        lappend lines "Adiv_out \[div_selected\] \[div_out\] drive_cmos"
    }
    lappend lines "Xpfd ref_cmos div_out fll_en dz_lock clamp vmid vctrl vref_lo vref_hi up_seen dn_seen slow_seen fast_seen"
    lappend lines "+ vc_low vc_high clr ib_pfd vdd 0 pfd_cp_model $pfd" ""

    # controller: vector order as in azorel_ctrl_cosim.sv, most significant bit first
    set bus_nodes {d_rst_n d_we d_addr3 d_addr2 d_addr1 d_addr0 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0}
    set flags {up_seen dn_seen slow_seen fast_seen vc_low vc_high win_out trim_cmp}
    set flag_nodes [lmap flag $flags {string cat d_ $flag}]
    set outputs {en band3 band2 band1 band0 wcode4 wcode3 wcode2 wcode1 wcode0 ss_en fll_en dz_lock clamp clr half lock lol cal_fail}
    set output_nodes [lmap name $outputs {string cat d_ $name}]
    set rdata_nodes {d_rdata7 d_rdata6 d_rdata5 d_rdata4 d_rdata3 d_rdata2 d_rdata1 d_rdata0}
    set inputs [list d_rst_n d_clk100 {*}[lrange $bus_nodes 1 end] {*}$flag_nodes]

    # d_cosim hands the controller's outputs to ngspice at its next input event, so they reach the
    # loop up to half a clk100 period after the edge that made them.
    lappend lines "* controller"
    lappend lines "Abus \[$bus_nodes\] bus_source"
    lappend lines ".model bus_source d_source(input_file=\"bus.txt\")"
    lappend lines "Aflags \[clk100 $flags\] \[d_clk100 $flag_nodes\] bridge_cmos"
    lappend lines "Actrl \[$inputs\] \[$rdata_nodes $output_nodes\] ctrl_cosim"
    # ngspice lowercases the deck, so the files it opens are named relative to the run folder
    lappend lines ".model ctrl_cosim d_cosim simulation=\"ivlng\" sim_args=\[\"ctrl.vvp\"\] delay=1p"
    lappend lines "Aoutputs \[$output_nodes\] \[$outputs\] drive_cmos"
    lappend lines ""

    # A condition that ends the run early: a controller output crossing mid-supply after a given time
    if {$stop_when ne ""} {
        lassign $stop_when node sense after
        set level [expr {$sense eq "rise" ? "v($node)" : "(1.2 - v($node))"}]
        lappend lines [format "Bstop stop_flag 0 V = time > %.6e ? %s : 0" $after $level] "Rstop stop_flag 0 1g" ""
    }

    lappend lines [format ".ic v(vctrl)=%g v(xlpf.mid)=%g v(xvco.phase)=%g" $vctrl $vctrl $phase] ""

    lappend lines ".control" "set num_threads=1"
    if {$stop_when ne ""} {
        lappend lines "save vctrl stop_flag" "stop when v(stop_flag) > 0.6"
    } else {
        lappend lines "save vctrl"
    }
    lappend lines [format "tran 1n %.6e 0 %s" $stop [expr {$time_step eq "" ? $max_step : $time_step}]]
    lappend lines "rusage time"
    lappend lines "let vctrl_end = v(vctrl)\[length(v(vctrl)) - 1\]" "echo vctrl_end = \$&vctrl_end"
    lappend lines "let tran_end = time\[length(time) - 1\]" "echo tran_end = \$&tran_end"
    foreach line $measure {
        lappend lines $line
    }
    lappend lines ".endc" "" ".end"

    set path [file join $folder deck.spice]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# Compile, write and run one case in folder; returns the ngspice log
proc cosim::run {folder options} {
    file mkdir $folder
    set defines {}
    if {[dict exists $options preset]} {
        set defines [dict get $options preset]
    }
    if {![file executable /usr/bin/time]} {
        error "cosim: /usr/bin/time is missing, so no processor time can be read"
    }
    compile $folder $defines
    spiceinit $folder
    set deck [deck $folder $options]
    file delete -force [file join $folder ctrl_events.log]
    file delete -force [file join $folder cpu.txt]
    set here [pwd]
    cd $folder
    set status [catch {exec /usr/bin/time -f "%U %S" -o cpu.txt nice -n $cosim::niceness ngspice -b $deck > run.log 2>@1}]
    cd $here
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted|Cannot open.*$} $log problem]} {
        error "cosim: ngspice in $folder: $problem"
    }
    if {$status || ![regexp {Total analysis time} $log]} {
        error "cosim: ngspice did not finish in $folder (see run.log)"
    }
    if {![file exists [file join $folder ctrl_events.log]]} {
        error "cosim: the controller wrote no event log in $folder"
    }
    return "$log\nprocessor_s = [processor_time [file join $folder cpu.txt]]\n"
}

# User and system seconds that /usr/bin/time wrote for one process
proc cosim::processor_time {path} {
    if {![file exists $path]} {
        error "cosim: no processor time in $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set line [lindex [split [string trim $text] \n] end]
    if {![regexp {^([0-9.]+) ([0-9.]+)$} $line -> user system]} {
        error "cosim: unreadable processor time in $path: $line"
    }
    return [format %.2f [expr {$user + $system}]]
}

# The controller's events as a list of {time_s name value}
proc cosim::events {folder} {
    set handle [open [file join $folder ctrl_events.log]]
    set result {}
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -inline -all {\S+} $line]
        if {[llength $fields] < 2 || ![string is wide [lindex $fields 0]]} {
            close $handle
            error "cosim: unreadable event line in $folder: $line"
        }
        lassign $fields time name value
        lappend result [list [expr {[lindex $fields 0] * 1e-12}] $name [lrange $fields 2 end]]
    }
    close $handle
    return $result
}

# Processor seconds of a run that cosim::run returned. ngspice's own "analysis time" is elapsed
# time on this machine, so it is not read.
proc cosim::cpu_seconds {log} {
    if {![regexp -line {^processor_s = ([0-9.]+)$} $log -> seconds]} {
        error "cosim: no processor time in the log"
    }
    return $seconds
}
