# ============================================================================
# figures.tcl                  routed slack, antenna and reset mask figures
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

# ----------------------------------------------------------------------------
# Reset mask margin
# ----------------------------------------------------------------------------

# A clear drops both flops of a double-edge pair, and their XOR can pulse for
# the skew between them. Each gated output must reach its forced level through
# its mask before a pulse through a cleared flop can reach the same pin. Both
# are read at the input of the output's port buffer, where the race has been
# decided, so the buffer's unequal rise and fall delays stay out of it. Each
# entry is the clear, its asserting edge and the level that it forces on each
# output.
set clears {
  {pd    rise {req_a 0 req_b 0 enable_p 0 enable_n 0 brake 0 bleed 1}}
  {test  rise {req_a 0 req_b 0 enable_p 0 brake 0 bleed 0}}
  {test  fall {req_a 0 req_b 0 enable_p 0 enable_n 1}}
  {rst_n fall {req_a 0 req_b 0 enable_p 0 enable_n 0 brake 1 bleed 0}}
}

# The clears are asynchronous and carry no hold check in the SDC, so the
# fastest path through a flop needs a minimum delay of its own here.
unset_path_exceptions -hold -from [get_ports {pd test rst_n}]
set_min_delay 0 -to [all_outputs]
set flop_outputs [get_pins -of_objects [all_registers] -filter "direction == output"]

# Arrival at the input of the buffer that drives the path's end port
proc buffer_arrival {ends} {
  if {[llength $ends] == 0} { return "" }
  set points [get_property [lindex $ends 0] points]
  set input  [get_property [lindex $points end-2] pin]
  set output [get_property [lindex $points end-1] pin]
  set buffer [get_cells -of_objects $output]
  if {[get_full_name [get_cells -of_objects $input]] ne [get_full_name $buffer]
      || ![string match "*buf*" [get_property $buffer ref_name]]} {
    error "[get_full_name $output] is not a port buffer"
  }
  return [get_property [lindex $points end-2] arrival]
}

set least_margin 1e9
set least_at ""
foreach corner $corners {
  foreach clear $clears {
    lassign $clear port edge forced
    foreach {output level} $forced {
      set to_forced [expr {$level ? "-rise_to" : "-fall_to"}]
      set to_pulse  [expr {$level ? "-fall_to" : "-rise_to"}]

      sta::set_preset_clr_arcs_enabled 0
      set mask [buffer_arrival [find_timing_paths -${edge}_from [get_ports $port] \
        $to_forced [get_ports $output] -path_delay max -corner $corner]]
      sta::set_preset_clr_arcs_enabled 1
      set pulse [buffer_arrival [find_timing_paths -${edge}_from [get_ports $port] \
        -through $flop_outputs $to_pulse [get_ports $output] -path_delay min \
        -corner $corner]]
      sta::set_preset_clr_arcs_enabled 0

      if {$pulse eq ""} {
        puts [format "mask margin %-8s %-5s %s to %-8s: no pulse path" $corner $port $edge $output]
        continue
      }
      if {$mask eq ""} {
        error "$port $edge reaches $output through a flop but not through its mask"
      }
      set margin [expr {$pulse - $mask}]
      puts [format "mask margin %-8s %-5s %s to %-8s: mask %.3f ns, pulse %.3f ns, margin %.3f ns" \
        $corner $port $edge $output $mask $pulse $margin]
      if {$margin < $least_margin} {
        set least_margin $margin
        set least_at "$port $edge to $output, $corner"
      }
    }
  }
}
if {$least_at eq ""} {
  error "no mask and pulse path pair was timed"
}
puts "mask margin least at $least_at"
puts [format "mask_margin_ns = %.3f" $least_margin]
