# OpenSTA on the routed controller at one corner: netlist, the flow's SPEF, our constraints and a derate
foreach name {FLOW_LIBERTY FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_DERATE_PCT FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design azorel_ctrl
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set derate [expr {$::env(FLOW_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# reports for the reader
sta::redirect_file_begin $::env(FLOW_REPORT)
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

puts "setup_slack = [format %.4f [worst_slack -max]]"
puts "hold_slack = [format %.4f [worst_slack -min]]"
