# The fit at a corner as its own process: tclsh model/fit_run.tcl DIR RESULT ?PROGRESS?
# writes fit::characterise's dict to RESULT, or "error" and the message; exits 1 on an error. With
# PROGRESS it first writes there, as "ok" and a dict, the band, its control voltage for 6.4 GHz and its
# gain, as soon as the fit knows them.
# The loop bench runs it beside its probes at every corner, before the settling run that needs it.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh model/fit_run.tcl DIR RESULT ?PROGRESS?"
    exit 2
}
lassign $argv dir result progress
source [file join [file dirname [file normalize [info script]]] fit.tcl]

# written whole under another name and then renamed, so that a reader never sees half of it
proc write_atomic {path text} {
    set handle [open $path.part w]
    puts $handle $text
    close $handle
    file rename -force $path.part $path
}

if {$progress ne ""} {
    set status [catch {fit::characterise $dir [list apply {{path partial} {write_atomic $path [list ok $partial]}} \
        $progress]} value]
} else {
    set status [catch {fit::characterise $dir} value]
}
write_atomic $result [list [expr {$status ? "error" : "ok"}] $value]
exit $status
