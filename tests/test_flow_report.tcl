# Tests of the flow bench's readers
package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] flow report.tcl]

# processor time
test cpu-sum {user and system add up} -body {
    flow::cpu_seconds "12.50 3.25 20.10\n"
} -result 15.75
test cpu-garbled {a line without the three figures fails} -body {
    flow::cpu_seconds "Command terminated by signal 9\n"
} -returnCodes error -match glob -result {no processor time*}

# metrics
set metrics {{
	"detailedroute__route__drc_errors__iter:0": 252,
	"detailedroute__route__drc_errors": 3,
	"finish__design__instance__area": 33530.1,
	"finish__design__instance__area__stdcell": 13901.9,
	"finish__design__instance__area": 13901.9
}}
test metric-exact {a longer key with the same start is not taken} -body {
    flow::metric $metrics detailedroute__route__drc_errors
} -result 3
test metric-last {the last of two equal keys holds} -body {
    flow::metric $metrics finish__design__instance__area
} -result 13901.9
test metric-order {of two equal keys, the later value is read} -body {
    flow::metric "{\"area\": 5.0, \"area\": 7.5}" area
} -result 7.5
test metric-order-swapped {in the other order too} -body {
    flow::metric "{\"area\": 7.5, \"area\": 5.0}" area
} -result 5.0
test metric-missing {a missing key fails} -body {
    flow::metric $metrics detailedroute__route__wirelength
} -returnCodes error -result {metric detailedroute__route__wirelength is missing}
test metric-garbled {a value that is not a number fails} -body {
    flow::metric "{\"detailedroute__route__drc_errors\": \"ERR\"}" detailedroute__route__drc_errors
} -returnCodes error -match glob -result {metric detailedroute__route__drc_errors is*}

# slack
test slacks-read {both slacks and their signs} -body {
    flow::slacks "Found 15 unannotated drivers.\nsetup_slack = 4.2131\nhold_slack = -0.0420\n"
} -result {setup_slack 4.2131 hold_slack -0.0420}
test slacks-missing {a missing hold slack fails} -body {
    flow::slacks "setup_slack = 4.2131\n"
} -returnCodes error -result {hold_slack is missing}
test slacks-garbled {a word in place of the number fails} -body {
    flow::slacks "setup_slack = n/a\nhold_slack = 0.1\n"
} -returnCodes error -result {setup_slack is missing}
test slacks-untimed {the endless slack of an untimed design fails} -body {
    flow::slacks "setup_slack = 1e+30\nhold_slack = 0.1\n"
} -returnCodes error -match glob -result {setup_slack is 1e+30*}

# worst over the corners
test worst-each {each slack takes its own worst corner} -body {
    flow::worst {slow {setup_slack 4.2 hold_slack 0.40} fast {setup_slack 6.3 hold_slack 0.13}}
} -result {setup_slack 4.2 hold_slack 0.13}
test worst-swapped {the corners' order does not matter} -body {
    flow::worst {fast {setup_slack 6.3 hold_slack 0.13} slow {setup_slack 4.2 hold_slack 0.40}}
} -result {setup_slack 4.2 hold_slack 0.13}
test worst-negative {a negative slack is the worst} -body {
    flow::worst {slow {setup_slack -0.5 hold_slack 0.2} fast {setup_slack 0.5 hold_slack -0.2}}
} -result {setup_slack -0.5 hold_slack -0.2}
test worst-none {no corner fails} -body {
    flow::worst {}
} -returnCodes error -result {no corner was timed}

# power
set power {finish report_power
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
Total                  9.48e-04   3.00e-04   8.12e-07   1.25e-03 100.0%
Corner: fast
Group                  Internal  Switching    Leakage      Total
Total                  1.47e-03   4.49e-04   5.01e-07   1.92e-03 100.0%
}
test power-corners {each corner's total} -body {
    flow::power $power
} -result {slow 1.25e-03 fast 1.92e-03}
test power-missing {no report fails} -body {
    flow::power "finish report_design_area\n"
} -returnCodes error -result {no power report}
test power-garbled {a total that is not a number fails} -body {
    flow::power "Corner: slow\nTotal 1 2 3 n/a\n"
} -returnCodes error -result {power of slow is "n/a"}

cleanupTests
