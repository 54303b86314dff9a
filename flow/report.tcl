# ------------------------------------------------------------------------------
# report.tcl  slack of the routed beisar_cal at one corner
# ------------------------------------------------------------------------------

read_liberty $::env(CAL_LIB)
read_db      $::env(CAL_RESULTS)/6_final.odb
read_sdc     $::env(CAL_SDC)
read_spef    $::env(CAL_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ==============================================================================
# Checks
# ==============================================================================
# A port without its delay or an unconstrained endpoint would leave paths out
# of the slack, so any problem that check_setup finds stops the report.

check_setup -verbose -no_input_delay -no_output_delay -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks > $::env(CAL_CHECK)
if {[file size $::env(CAL_CHECK)] > 0} {
  puts "error: check_setup reported problems in $::env(CAL_CHECK)"
  exit 1
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]
puts [format "slack %s %s %.4f %.4f" $::env(CAL_CORNER) $::env(CAL_PERIOD_NS) $setup $hold]
