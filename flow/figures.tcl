# ============================================================================
# figures.tcl                  routed slack and antenna figures
# ============================================================================

# ----------------------------------------------------------------------------
# Design at every corner
# ----------------------------------------------------------------------------

set corners {slow slow_hot fast}

define_corners {*}$corners
read_liberty -corner slow     $::env(SLOW_LIB)
read_liberty -corner slow_hot $::env(SLOW_HOT_LIB)
read_liberty -corner fast     $::env(FAST_LIB)
read_db   $::env(RESULTS)/6_final.odb
read_sdc  $::env(SDC)

# read_db keeps no propagated clocks, and timing without them is ideal
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $::env(RESULTS)/6_final.spef
}

# ----------------------------------------------------------------------------
# Reports for the log
# ----------------------------------------------------------------------------

check_setup -verbose
foreach corner $corners {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

foreach corner $corners {
  puts [format "%s corner: setup %.3f ns, hold %.3f ns" $corner \
    [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}

set setup [worst_slack -max]
set hold  [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  error "no constrained path was timed"
}
set antenna_nets [check_antennas]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "antenna_nets = $antenna_nets"
