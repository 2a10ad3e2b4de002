# Verdicts of the loop bench at one corner from the figures it printed, against the locked rows
#   tclsh scripts/lock_report.tcl OUTPUT LIMITS.toml ?CORNER?
# It exits 0 when the whole transistor loop locked (loop.locked is 1) and 1 otherwise, whatever the
# other rows. Rows of typical alone are listed at slow and fast too where the bench printed their
# figures (make lock CORNER=slow), but are not counted as missed there.

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: lock_report.tcl OUTPUT LIMITS.toml ?CORNER?"
    exit 2
}
lassign $argv output limits corner
if {$corner eq ""} {
    set corner tt
}
set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}

proc read_text {path} {
    if {[catch {open $path} handle]} {
        puts stderr "lock_report: cannot read $path"
        exit 2
    }
    set text [read $handle]
    close $handle
    return $text
}

# Figures: the bench's own "name = value" lines (its command.log under the sim's folder), or signoff's
# summary line "loop tt: name=value, name=value ..."; the last value of a name counts
set figures [dict create]
foreach line [split [read_text $output] \n] {
    if {[regexp "^\\s*(\[a-z_\]+)\\s*=\\s*($number)\\s*\$" $line -> name value]} {
        dict set figures $name $value
    } elseif {[regexp {^loop [a-z]+: } $line]} {
        foreach {- name value} [regexp -all -inline "(\[a-z_\]+)=($number)" $line] {
            dict set figures $name $value
        }
    }
}

# rows of the loop bench: name, figure, min, max and corners of each [[spec]] table
set rows {}
set row {}
foreach line [concat [split [read_text $limits] \n] {[[end]]}] {
    set line [string trim $line]
    if {[string match {\[*} $line]} {
        if {[dict exists $row figure] && [string match loop.* [dict get $row figure]]} {
            lappend rows $row
        }
        set row [expr {$line eq {[[spec]]} ? [dict create corners {}] : {}}]
        continue
    }
    if {![dict size $row]} {
        continue
    }
    if {[regexp {^(name|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
        dict set row $key $value
    } elseif {[regexp "^(min|max)\\s*=\\s*($number)" $line -> key value]} {
        dict set row $key $value
    } elseif {[regexp {^corners\s*=\s*\[(.*)\]} $line -> list]} {
        dict set row corners [regsub -all {[",]} $list " "]
    }
}
if {![llength $rows]} {
    puts stderr "lock_report: $limits holds no row on the loop bench"
    exit 2
}

set missed {}
puts [format "%-26s %-28s %12s  %-12s %s" row figure value limit verdict]
foreach row $rows {
    set corners [dict get $row corners]
    set judged [expr {![llength $corners] || [lsearch -exact $corners $corner] >= 0}]
    set figure [dict get $row figure]
    set name [string range $figure [string length loop.] end]
    if {!$judged && ![dict exists $figures $name]} {
        continue
    }
    set limit {}
    if {[dict exists $row min]} {
        lappend limit ">= [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend limit "<= [dict get $row max]"
    }
    if {![dict exists $figures $name]} {
        set value "not printed"
        set verdict missed
    } else {
        set value [dict get $figures $name]
        set verdict met
        if {[dict exists $row min] && $value < [dict get $row min]} {
            set verdict missed
        }
        if {[dict exists $row max] && $value > [dict get $row max]} {
            set verdict missed
        }
    }
    if {!$judged} {
        append verdict " (row at [join $corners {, }])"
    } elseif {$verdict ne "met"} {
        lappend missed [dict get $row name]
    }
    puts [format "%-26s %-28s %12s  %-12s %s" [dict get $row name] $figure $value [join $limit {, }] $verdict]
}

foreach name {cycles_correction_start_ps cycles_correction_end_ps cycles_drift_ps cycles_drift_end_ps lock_offset_ps
        phase_spread_ps settle_phase_spread_ps whole_cpu_minutes cpu_minutes} {
    if {[dict exists $figures $name]} {
        puts "$name = [dict get $figures $name]"
    }
}
if {[llength $missed]} {
    puts "missed at $corner: [join $missed {, }]"
} else {
    puts "every loop row met at $corner"
}

if {![dict exists $figures locked]} {
    puts "the whole transistor loop printed no lock verdict"
    exit 1
}
if {[dict get $figures locked] != 1} {
    puts "the whole transistor loop did not lock at $corner"
    exit 1
}
puts "the whole transistor loop locked at $corner"
exit 0
