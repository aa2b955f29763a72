# ONE CORNER FROM THE ROUTED DESIGN
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(STA_LIBERTY)

set ::clock_tree_built 1
read_sdc $::env(TANPHI_SDC)
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC because a load set later is timed wrongly until the SPEF is read again.
read_spef $::env(FLOW_RESULTS)/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unclocked or unconstrained endpoint would drop out of the worst slack unseen
if {![check_setup -verbose]} {
  error "check_setup found paths that this timing does not cover"
}

# DETAIL FOR THE LOG
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

# FIGURES
set report [open $::env(STA_REPORT) w]
puts $report "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.3f [worst_slack -min]]"
close $report
