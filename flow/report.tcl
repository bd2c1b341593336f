#-------------------------------------------------------------------------------
# report.tcl            slack and antennas of the routed gain_ctl
#-------------------------------------------------------------------------------
# One corner a session, so no corner's clock latency leaks into another's.
read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# ---- constraints -------------------------------------------------------------
check_setup -verbose

# ---- slack -------------------------------------------------------------------
puts "endpoints [llength [sta::endpoints]]"
puts "worst setup [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "worst hold [expr {[sta::worst_slack_cmd min] * 1e9}]"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# ---- antennas ----------------------------------------------------------------
puts "antenna nets [check_antennas]"
