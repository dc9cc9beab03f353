current_design sar_ctrl

set period 62.5
set decision 10.0
set budget [expr {0.2 * $period}]

# clocks
create_clock -name clk -period $period [get_ports clk]

# The clock gates pass clk through to their gated nets, so those nets carry clk itself and need no
# clock of their own. The gates' enables are timed by the clock-gating cell's own setup and hold.

# clkc is fire_edge xor fire_copy. The generated clock is placed on the xor
# output because one on a register output stops the clock tree builder.
proc clkc_gate {} {
  set pin [get_pins -of_objects [get_nets clkc] -filter "direction == output"]
  while {[string match "*buf*" [get_property [get_cells -of_objects $pin] ref_name]]} {
    set input [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
    set pin [get_pins -of_objects [get_nets -of_objects $input] -filter "direction == output"]
  }
  return $pin
}
create_generated_clock -name clkc -source [get_ports clk] -edges {2 3 4} [clkc_gate]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the ports that face fibsar_core drive its drawn routes, the blocks' own wiring and their input
# gates (fibsar_core's extraction, rounded up by 5 fF for the gates)
set_load 0.095 [get_ports clkc]
set_load 0.075 [get_ports trk]
set_load 0.015 [get_ports rst]
set_load 0.195 [get_ports pre]
set_load 0.175 [get_ports doze]
set_load 0.045 [get_ports {up[*] dn[*]}]

# inputs
set_input_delay -clock clk -max $budget [get_ports {pd start idle}]
set_input_delay -clock clk -min 1.0 [get_ports {pd start idle}]

# The power gate latches pd at every rising edge, so no flop is clocked at the edge before a
# release of pd. The removal checks of the resets are therefore false, and the release is timed
# by the recovery checks against the next edge.
set_false_path -hold -from [get_ports pd] -to [all_registers -async_pins]

# The comparator fires on the falling clk edge and its decision is registered
# at the next rising edge, so cmp arrives half a period plus the decision time
# after the rising edge.
set_input_delay -clock clk -max [expr {$period / 2 + $decision}] [get_ports cmp]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports cmp]

# outputs
# clkc gets no output delay because it is a clock, and the comparator's timing
# comes back through cmp.
set outputs [get_ports {trk rst up[*] dn[*] pre doze data[*] valid raw[*]}]
set_output_delay -clock clk -max $budget $outputs
set_output_delay -clock clk -min 0.0 $outputs
