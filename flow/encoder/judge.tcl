# Encoder timing and routing check

proc fail {message} {
    puts "encoder_flow: $message"
    exit 1
}

foreach name {ENCODER_RESULTS ENCODER_LOGS ENCODER_SDC SLOW_LIB_FILES FAST_LIB_FILES PDK_ROOT} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
set results $::env(ENCODER_RESULTS)
if {![file exists $results/6_final.odb]} { fail "the flow left no 6_final.odb" }
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# load both corners and the routed database
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]

# extract the routed nets with maximum RC for the slow corner and minimum RC for the fast one
define_process_corner -ext_model_index 0 X
foreach {corner extreme} {slow max fast min} {
    extract_parasitics -ext_model_file $rules.$extreme.calibre
    write_spef $results/judge_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $results/judge_$corner.spef
}

# refuse a design that leaves paths untimed
with_output_to_variable problems { check_setup -verbose -unconstrained_endpoints }
if {[string trim $problems] ne ""} { fail "check_setup found problems:\n$problems" }

# take the worst slack of each corner
set setup_worst 1e30
set hold_worst 1e30
foreach corner {slow fast} {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    if {abs($setup) > 1e3 || abs($hold) > 1e3} { fail "no timed path at the $corner corner" }
    puts [format "encoder_flow: %s corner, setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
    set setup_worst [expr {min($setup_worst, $setup)}]
    set hold_worst [expr {min($hold_worst, $hold)}]
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

# count antenna violations on the routed nets
set antennas [check_antennas]

# read the detailed router's violation count
set metrics $::env(ENCODER_LOGS)/5_2_route.json
if {![file exists $metrics]} { fail "the router left no $metrics" }
set handle [open $metrics]
set text [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $text -> route_errors]} {
    fail "no violation count in $metrics"
}
puts "encoder_flow: $route_errors detailed-route violations, $antennas antenna violations"

puts [format "setup_slack_ns = %.3f" $setup_worst]
puts [format "hold_slack_ns = %.3f" $hold_worst]
puts "violations = [expr {$route_errors + $antennas}]"
