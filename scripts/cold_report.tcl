# Table of the cold-start sweep from the model bench's logs, one a corner, against the cold_start row
#   tclsh scripts/cold_report.tcl LIMITS.toml TABLE.md CORNER=LOG ...
# Exits 1 when a corner's sweep did not finish, a start did not lock, or a lock came after the row's limit.

if {[llength $argv] < 3} {
    puts stderr "usage: cold_report.tcl LIMITS.toml TABLE.md CORNER=LOG ..."
    exit 2
}
set argv [lassign $argv limits table]
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        puts stderr "cold_report: cannot read $path"
        exit 2
    }
    set text [read $handle]
    close $handle
    return $text
}

# limit of the cold_start row
if {![regexp "name = \"cold_start\"\[^\\\[\]*\nmax = ($number)" [read_text $limits] -> limit]} {
    puts stderr "cold_report: $limits has no cold_start row with a max"
    exit 2
}

set rows {}
set failures {}
foreach argument $argv {
    if {![regexp {^([a-z]+)=(.+)$} $argument -> corner log]} {
        puts stderr "cold_report: $argument is not CORNER=LOG"
        exit 2
    }
    set text [read_text $log]
    set starts 0
    foreach line [split $text \n] {
        if {[regexp "^cold start at ($number) MHz from band (\\d+) \\((.*) predicted, (.*)\\): (.*)\$" $line -> \
                reference band predicted made result]} {
            incr starts
            if {[regexp "(${number}) us with the bias" $result -> total]} {
                set lock [format %.2f $total]
                if {$total > $limit} {
                    lappend failures "$corner $reference MHz band $band: lock at $total us"
                }
            } else {
                set lock "none ($result)"
                lappend failures "$corner $reference MHz band $band: $result"
            }
            lappend rows [list $corner $reference $band $predicted $made $lock]
        } elseif {[string match "cold start at *" $line]} {
            puts stderr "cold_report: unreadable line in $log: $line"
            exit 2
        }
    }
    if {![regexp -line {^sweep: .*$} $text summary]} {
        lappend failures "$corner: the sweep did not finish ([string trim [lindex [split [string trim $text] \n] end]])"
    } else {
        puts "$corner $summary"
    }
    if {!$starts} {
        lappend failures "$corner: no cold start in $log"
    }
}

set handle [open $table w]
puts $handle "| Corner | Reference (MHz) | First band | Moves predicted | Moves made | Lock (us) |"
puts $handle "|---|---|---|---|---|---|"
foreach row $rows {
    puts $handle "| [join $row { | }] |"
}
close $handle
puts [read_text $table]

if {[llength $failures]} {
    puts "cold starts missed (limit $limit us):"
    foreach failure $failures {
        puts "  $failure"
    }
    exit 1
}
puts "every start locked within $limit us"
