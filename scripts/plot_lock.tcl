# Lock transient plot (doc/plots/lock.png) from the loop bench's closed-loop run
#   tclsh scripts/plot_lock.tcl RUN_FOLDER OUTPUT.png

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: plot_lock.tcl RUN_FOLDER OUTPUT.png"
    exit 2
}
lassign $argv folder output
set found {}
if {[file isdirectory $folder]} {
    set found [split [string trim [exec find $folder -name loop.data]] \n]
}
if {[llength $found] != 1} {
    puts stderr "plot_lock: expected one loop.data under $folder, found [llength $found]"
    exit 1
}
set file [lindex $found 0]
set run [file tail [file dirname $file]]

# sampling phase at each reference edge, vctrl sampled at the same edges
set data [crossings::read_wrdata $file {2 4 12}]
set times [dict get $data time]
set oscillator [crossings::edges $times [dict get $data 2] 0.0]
set reference [crossings::edges $times [dict get $data 4] 0.4]
if {[llength $reference] < 2} {
    puts stderr "plot_lock: too few reference edges in $file"
    exit 1
}
set table [file rootname $output].tmp
set handle [open $table w]
foreach edge $reference {
    set phase [expr {[crossings::offset $edge $oscillator] * 1e12}]
    set vctrl [crossings::value_at $times [dict get $data 12] $edge]
    puts $handle [format "%.4f %.4f %.5f" [expr {$edge * 1e9}] $phase $vctrl]
}
close $handle

set script [string map [list @TABLE@ $table @OUTPUT@ $output @RUN@ $run] {
set terminal pngcairo size 720,480 font ",10"
set output "@OUTPUT@"
set multiplot layout 2,1 title "Whole transistor loop at tt, schematic (loop bench run @RUN@)"
set grid
set ylabel "sampling phase (ps)"
unset xlabel
plot "@TABLE@" using 1:2 with linespoints pt 7 ps 0.4 notitle
set xlabel "time (ns)"
set ylabel "vctrl (V)"
plot "@TABLE@" using 1:3 with lines lw 2 notitle
unset multiplot
}]
if {[catch {exec -ignorestderr gnuplot << $script} message]} {
    file delete $table
    puts stderr "plot_lock: gnuplot: $message"
    exit 1
}
file delete $table
puts "wrote $output"
