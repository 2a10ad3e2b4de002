# Behavioural loop at tt: run it and judge its lock
#   tclsh model/run_loop.tcl OUTPUT_FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 1} {
    puts stderr "usage: run_loop.tcl OUTPUT_FOLDER"
    exit 2
}
set folder [file normalize [lindex $argv 0]]
set osdi [file join $root build model vco.osdi]
if {![file exists $osdi]} {
    puts stderr "run_loop: $osdi is missing: run make model first"
    exit 1
}
file mkdir $folder

# ngspice reads .spiceinit from the folder it runs in, and the osdi must load before the deck is parsed
set handle [open [file join $folder .spiceinit] w]
puts $handle "set num_threads=1\nosdi '$osdi'"
close $handle

cd $folder
file delete -force loop_tt.txt
if {[catch {exec ngspice -b [file join $root model loop_tt.spice] > loop_tt.log 2>@1}]} {
    # the log and the data decide
}
set handle [open loop_tt.log]
set log [read $handle]
close $handle
if {[regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted} $log problem]} {
    puts stderr "run_loop: ngspice: $problem (see $folder/loop_tt.log)"
    exit 1
}

if {[catch {exec tclsh [file join $root scripts lock_verdict.tcl] loop_tt.txt} verdict]} {
    puts stderr "run_loop: $verdict"
    exit 1
}
puts $verdict
if {![regexp -line {^locked = 1$} $verdict]} {
    puts stderr "run_loop: the behavioural loop did not lock (see $folder)"
    exit 1
}
puts "behavioural loop at tt: locked"
