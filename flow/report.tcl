# Trim logic sign-off figures

set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

# Load the routed design at both corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Worst slack over both corners, with the derate of the SDC
set setup_slack [worst_slack -max]
set hold_slack [worst_slack -min]
foreach corner {slow fast} {
    puts "report: $corner corner, setup [format %.3f [worst_slack -max -corner $corner]] ns,\
 hold [format %.3f [worst_slack -min -corner $corner]] ns"
}

# Routing violations of the detailed router and antenna violations
set violations 0
set drc [open $reports/5_route_drc.rpt r]
while {[gets $drc line] >= 0} {
    if {[string match "violation type*" $line]} { incr violations }
}
close $drc
check_antennas
set antennas [ant::antenna_violation_count]
puts "report: [expr {$violations}] routing and $antennas antenna violations"

puts "setup_slack_ns = [format %.4f $setup_slack]"
puts "hold_slack_ns = [format %.4f $hold_slack]"
puts "violations = [expr {$violations + $antennas}]"
