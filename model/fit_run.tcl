# The fit at a corner as its own process: tclsh model/fit_run.tcl DIR RESULT
# writes fit::characterise's dict to RESULT, or "error" and the message; exits 1 on an error.
# The loop bench runs it beside its probes at typical, before the settling run that needs it.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh model/fit_run.tcl DIR RESULT"
    exit 2
}
lassign $argv dir result
source [file join [file dirname [file normalize [info script]]] fit.tcl]
set status [catch {fit::characterise $dir} value]
set handle [open $result w]
if {$status} {
    puts $handle [list error $value]
} else {
    puts $handle [list ok $value]
}
close $handle
exit $status
