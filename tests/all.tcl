# Run every tests/test_*.tcl in its own interpreter and add up the tcltest counts

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set broken {}

foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    set name [file tail $file]
    if {[catch {exec [info nameofexecutable] $file 2>@1} output]} {
        # tcltest exits 0 on failures, so a non-zero exit means the file itself broke
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}

if {![llength [glob -nocomplain -directory $here test_*.tcl]]} {
    lappend broken "no test files"
}
foreach name $broken {
    puts "broken: $name printed no tcltest summary"
    incr failed
}
puts "tests: $passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
