#!/usr/bin/env tclsh
# Tuning curves of the 16 bands from an osc bench run, drawn by gnuplot into a PNG.
# Usage: tclsh scripts/plot_tuning.tcl RUN_FOLDER ?doc/plots/tuning.png?

source [file join [file dirname [file normalize [info script]]] band_overlap.tcl]

proc write_curves {folder data_path} {
    set channel [open $data_path w]
    for {set code 0} {$code < $band_overlap::bands} {incr code} {
        set path [file join $folder [format band_%02d.dat $code]]
        set curve [band_overlap::tuning_curve $path]
        lassign [band_overlap::band_summary $curve $path] low middle high
        set vctrls [lmap {vctrl frequency} $curve {set vctrl}]
        set bottom [tcl::mathfunc::min {*}$vctrls]
        set top [tcl::mathfunc::max {*}$vctrls]

        # the held ends are drawn as their settled means, the ramp as it ran
        puts $channel "# code $code"
        puts $channel [format "%.4f %.6f" $bottom [expr {$low * 1e-9}]]
        foreach {vctrl frequency} $curve {
            if {$vctrl > $bottom + $band_overlap::hold_tolerance && $vctrl < $top - $band_overlap::hold_tolerance} {
                puts $channel [format "%.4f %.6f" $vctrl [expr {$frequency * 1e-9}]]
            }
        }
        puts $channel [format "%.4f %.6f" $top [expr {$high * 1e-9}]]
        puts $channel "\n"
    }
    close $channel
}

proc plot {data_path png_path} {
    set script [string map [list @DATA@ $data_path @PNG@ $png_path] {
        set terminal pngcairo size 720,480 font ",10"
        set output "@PNG@"
        set title "Oscillator tuning, 16 bands (schematic, tt, osc bench)"
        set xlabel "vctrl (V)"
        set ylabel "frequency (GHz)"
        set xrange [0.3:0.9]
        set grid
        set key bottom right
        set palette defined (0 "#1f3b99", 7.5 "#2ca25f", 15 "#d95f0e")
        set cbrange [0:15]
        set cbtics 0,3,15
        set cblabel "band code"
        set arrow from 0.3,6.25 to 0.9,6.25 nohead dt 2 lc rgb "gray40"
        set arrow from 0.3,6.55 to 0.9,6.55 nohead dt 2 lc rgb "gray40"
        plot for [code=0:15] "@DATA@" index code using 1:2:(code) with lines lw 1.5 lc palette notitle, \
             NaN with lines dt 2 lc rgb "gray40" title "required range"
    }]
    set gnuplot [open "|gnuplot" w]
    puts $gnuplot $script
    close $gnuplot
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: plot_tuning.tcl RUN_FOLDER ?PNG?"
    exit 2
}
set folder [lindex $argv 0]
set png [expr {[llength $argv] == 2 ? [lindex $argv 1] : "doc/plots/tuning.png"}]
set data [file join [file dirname [file normalize $png]] tuning.dat.tmp]
if {[catch {write_curves $folder $data} message]} {
    puts stderr "plot_tuning: $message"
    exit 1
}
if {[catch {plot $data $png} message]} {
    file delete $data
    puts stderr "plot_tuning: gnuplot failed: $message"
    exit 1
}
file delete $data
