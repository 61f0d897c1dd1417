# =============================================================================
# slack.tcl  Worst setup and hold slack at one Liberty corner
# =============================================================================

# -----------------------------------------------------------------------------
# Design at one corner
# -----------------------------------------------------------------------------
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design  $::env(FLOW_TOP)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Checks and paths
# -----------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns  = %.4f" [worst_slack -min]]
