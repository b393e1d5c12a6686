# ============================================================================
# shadrv_ctrl.sdc              timing constraints of the control logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# clk runs at 1 MHz in test mode, the fastest it ever runs (bursts use 40 to
# 300 kHz). Both edges launch and capture, so every path between a rising-edge
# and a falling-edge flop has half a period. The setup uncertainty between
# opposite edges takes a duty cycle anywhere from 45 to 55 %.
set period 1000.0
set duty   [expr {0.05 * $period}]

create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup -rise_from clk -fall_to clk $duty
set_clock_uncertainty -setup -fall_from clk -rise_to clk $duty

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Neighbours
# ----------------------------------------------------------------------------

# Burst and mode inputs come from the chip's 1.8 V logic through a buffer. The
# sense inputs come from the sense blocks' small inverter back to vddl.
set logic_inputs [get_ports {clk en pd test rst_n listen damped}]
set sense_inputs [get_ports {sense_a sense_b}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $logic_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $sense_inputs

# The bleed net is the heaviest neighbour, 40 fF of wire and the bleeds'
# replica resistors, and bounds every output.
set_load 0.05 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# en, listen and damped change while clk is low and are steady 100 ns before
# the rising edge.
set mode_inputs [get_ports {en listen damped}]

set_input_delay -clock clk -clock_fall -max [expr {0.4 * $period}] $mode_inputs
set_input_delay -clock clk -clock_fall -min 0.0                    $mode_inputs

# A sense bit settles through the output stage and the comparator within
# 300 ns of the edge that changed the bridge, and is latched half a clock
# later. Either edge can change the bridge.
set_input_delay -clock clk -max [expr {0.3 * $period}] $sense_inputs
set_input_delay -clock clk -min 5.0 $sense_inputs
set_input_delay -clock clk -clock_fall -max [expr {0.3 * $period}] -add_delay $sense_inputs
set_input_delay -clock clk -clock_fall -min 5.0 -add_delay $sense_inputs

# pd, test and rst_n are asynchronous. Their clears are released only while
# the flops' inputs equal the cleared values, so removal is not timed, and
# their paths are bounded from the rising edge.
set async_inputs [get_ports {pd test rst_n}]

set_input_delay -clock clk 0.0 $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# The analog blocks and the tester take the outputs without a clock, so the
# outputs get no output delay. Each must settle within 10 ns of the clock edge
# at the pin, 2 % of the shortest half period.
set_max_delay 10.0 -to [all_outputs]
