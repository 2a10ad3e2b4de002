#!/usr/bin/env tclsh
# Phase noise by source and in total after the loop, from the model bench's noise budget at tt
# Usage: tclsh scripts/plot_phase_noise.tcl RUN_FOLDER OUTPUT.png

if {[llength $argv] != 2} {
    puts stderr "usage: plot_phase_noise.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output

set found {}
if {[file isdirectory $folder]} {
    set found [split [string trim [exec find $folder -name densities.dat]] \n]
}
if {[llength $found] != 1} {
    puts stderr "plot_phase_noise: expected one densities.dat under $folder, found [llength $found]"
    exit 1
}
set data [lindex $found 0]

# column names from the header line, which must name f_hz first and total last
set handle [open $data]
set text [read $handle]
close $handle
set header [lsearch -inline -regexp [split $text \n] {^# f_hz }]
set names [lrange $header 2 end]
if {[lindex $names end] ne "total" || [llength $names] < 2} {
    puts stderr "plot_phase_noise: $data has no header line of f_hz, the terms and total"
    exit 1
}
set rows [llength [lsearch -all -regexp [split $text \n] {^[0-9]}]]
if {$rows < 2} {
    puts stderr "plot_phase_noise: $data holds $rows rows"
    exit 1
}

set curves {}
set column 2
foreach name $names {
    if {$name eq "total"} {
        lappend curves "\"$data\" using 1:$column with lines lw 2.5 lc rgb \"black\" title \"total\""
    } else {
        lappend curves "\"$data\" using 1:$column with lines lw 1.5 title \"[string map {_ { }} $name]\""
    }
    incr column
}
set script [string map [list @PNG@ $output @CURVES@ [join $curves ", \\\n    "]] {
    set terminal pngcairo size 720,480 font ",10"
    set output "@PNG@"
    set title "Phase noise at 6.4 GHz after the loop by source, tt (model estimate from the noise budget)"
    set xlabel "offset frequency (Hz)"
    set ylabel "L(f) (dBc/Hz)"
    set logscale x
    set format x "10^{%L}"
    set xrange [1e4:1e8]
    set yrange [-170:-70]
    set grid
    set key top right
    plot @CURVES@
}]
if {[catch {
    set gnuplot [open "|gnuplot" w]
    puts $gnuplot $script
    close $gnuplot
} message]} {
    puts stderr "plot_phase_noise: gnuplot failed: $message"
    exit 1
}
if {![file exists $output] || [file size $output] == 0} {
    puts stderr "plot_phase_noise: gnuplot wrote no $output"
    exit 1
}
