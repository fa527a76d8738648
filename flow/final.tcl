# WORST SLACK BY CORNER
# read by the flow bench
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        puts $report "$corner $check [format %.4f [sta::worst_slack -corner $corner -$delay]]"
    }
}
close $report

# NETLIST WITH EVERY CELL
# taps, decaps and fill stay in, with their supplies, for the power-down bench
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_cells.v
