# Lock transient plot from the loop bench: the whole transistor deck (loop.data, drawn by `make lock`) or
# the settling run (settling.data, CI)
#   tclsh scripts/plot_lock.tcl RUN_FOLDER OUTPUT.png ?loop|settling? ?CORNER?

source [file join [file dirname [file normalize [info script]]] crossings.tcl]

if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: plot_lock.tcl RUN_FOLDER OUTPUT.png ?loop|settling? ?CORNER?"
    exit 2
}
lassign $argv folder output name corner
if {$name eq ""} {
    set name loop
}
if {$corner eq ""} {
    set corner tt
}
if {![regexp {^[a-z]+$} $corner]} {
    puts stderr "plot_lock: unknown corner \"$corner\""
    exit 2
}
set titles [list \
    loop "Whole transistor loop at $corner, schematic" \
    settling "Settling run at $corner: model oscillator and dividers, the other blocks as transistors (schematic)"]
if {![dict exists $titles $name]} {
    puts stderr "plot_lock: unknown run $name (loop or settling)"
    exit 2
}
set found {}
if {[file isdirectory $folder]} {
    set found [split [string trim [exec find $folder -name $name.data]] \n]
}
if {[llength $found] != 1} {
    puts stderr "plot_lock: expected one $name.data under $folder, found [llength $found]"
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
# Phase relative to its value at the last edge, unwrapped: each step is folded into one oscillator period
set final [crossings::offset [lindex $reference end] $oscillator]
set period [expr {([lindex $oscillator end] - [lindex $oscillator 0]) / ([llength $oscillator] - 1)}]
set rows {}
set previous {}
foreach edge $reference {
    set phase [crossings::wrap [expr {[crossings::offset $edge $oscillator] - $final}] $period]
    if {$previous ne ""} {
        set phase [expr {$previous + [crossings::wrap [expr {$phase - $previous}] $period]}]
    }
    set previous $phase
    lappend rows [list [expr {$edge * 1e9}] [expr {$phase * 1e12}] [crossings::value_at $times [dict get $data 12] $edge]]
}
# the last edge must read zero after unwrapping, or a step was folded the wrong way
set drift [expr {[lindex $rows end 1]}]
set shift [expr {round($drift / ($period * 1e12)) * $period * 1e12}]

set table [file rootname $output].tmp
set handle [open $table w]
foreach row $rows {
    lassign $row time phase vctrl
    puts $handle [format "%.4f %.4f %.5f" $time [expr {$phase - $shift}] $vctrl]
}
close $handle

# closing time and initial error, written by the loop bench beside its data
set start_file [file join [file dirname $file] $name.start]
if {[catch {open $start_file} handle]} {
    puts stderr "plot_lock: cannot read $start_file"
    exit 1
}
set start_line [string trim [read $handle]]
close $handle
if {[llength $start_line] != 2 || ![string is double -strict [lindex $start_line 0]]
        || ![string is double -strict [lindex $start_line 1]]} {
    puts stderr "plot_lock: $start_file must hold the closing time in ns and the initial error in ps"
    exit 1
}
lassign $start_line closed_ns initial_ps

set script [string map [list @TABLE@ $table @OUTPUT@ $output @TITLE@ [dict get $titles $name] @RUN@ $run @CLOSED@ $closed_ns \
    @INITIAL@ [format %.1f $initial_ps]] {
set terminal pngcairo size 720,480 font ",10"
set output "@OUTPUT@"
set multiplot layout 2,1 title "@TITLE@ (loop bench run @RUN@)"
set grid
set ylabel "phase from final (ps)"
unset xlabel
set arrow 1 from @CLOSED@, graph 0 to @CLOSED@, graph 1 nohead dt 2
set label 1 "loop closed, initial error @INITIAL@ ps" at @CLOSED@, graph 0.9 offset 1,0
plot "@TABLE@" using 1:2 with linespoints pt 7 ps 0.4 notitle
set xlabel "time (ns)"
unset label 1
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
