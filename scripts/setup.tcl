# Tools and packages that make test and make lock need, checked before any long run

# Debian packages that a new machine may lack, installed when we run as root
set packages {
    gnuplot   gnuplot-nox
    gawk      gawk
    time      time
    python3   python3
}

# Tools of the machine image, which no package here provides
set image_tools {xschem ngspice openvaf signoff iverilog vvp yosys magic klayout openroad sta}

proc found {tool} {
    if {$tool eq "time"} {
        return [file executable /usr/bin/time]
    }
    return [expr {[auto_execok $tool] ne ""}]
}

set missing_packages {}
foreach {tool package} $packages {
    if {![found $tool]} {
        lappend missing_packages $package
    }
}
if {[llength $missing_packages]} {
    if {[exec id -u] ne "0"} {
        puts stderr "setup: missing Debian packages: $missing_packages (install them as root: apt-get install $missing_packages)"
        exit 1
    }
    puts "setup: installing $missing_packages"
    if {[catch {
        exec apt-get update -qq
        exec env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends {*}$missing_packages
    } message options]} {
        # apt-get writes progress to stderr, so only its exit status counts
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            puts stderr "setup: apt-get failed: $message"
            exit 1
        }
    }
    auto_reset
}

set missing {}
foreach {tool package} $packages {
    if {![found $tool]} {
        lappend missing $tool
    }
}
foreach tool $image_tools {
    if {![found $tool]} {
        lappend missing $tool
    }
}
if {[llength $missing]} {
    puts stderr "setup: missing tools: $missing"
    exit 1
}

# the kit and the stock flow
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]
if {![file isdirectory $kit]} {
    puts stderr "setup: no ihp-sg13g2 kit at $kit (set PDK_ROOT)"
    exit 1
}
if {![info exists env(FLOW_HOME)] || ![file isdirectory [file join $env(FLOW_HOME) platforms ihp-sg13g2]]} {
    puts stderr "setup: FLOW_HOME does not hold the stock flow's ihp-sg13g2 platform"
    exit 1
}
puts "setup: every tool found, kit at $kit"
