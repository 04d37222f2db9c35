# rubvco_selftest constraints

# Load the mean-arrival helpers
source /opt/signoff/sdc.tcl

# Look up registers, refusing a name that matches nothing
proc selftest_registers {pattern} {
  set cells [get_cells $pattern]
  if {![llength $cells]} {
    error "rubvco_selftest.sdc: no register matches $pattern"
  }
  return $cells
}

# Define the clocks
create_clock -name ref_clk -period 25.0 [get_ports ref_clk]

# clk_div is timed at 200 MHz, above the specification's 170 MHz, because code 0
# at the fast corner and at the crossings already reaches about 182 MHz.
create_clock -name clk_div -period 5.0 [get_ports clk_div]

set_clock_uncertainty -setup 0.2 [all_clocks]

# Hold every net to a fanout of 16
# The kit's Liberty sets no fanout limit, so without this repair_design would leave
# high-fanout nets alone and the fanout count would check nothing.
set_max_fanout 16 [current_design]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Set drivers, loads and derates
set data_inputs [all_inputs -no_clocks]
set data_outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $data_outputs
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Budget the tester pins against ref_clk
# Once the tree is built, the delays count from the register clock pin nearest the
# mean arrival, so that the tree's latency does not eat into the budgets.
set ref_clk_pins [at_mean_arrival ref_clk]
set tester_outputs [get_ports {band[*] scan_out scan_valid pass done}]
set_input_delay {*}$ref_clk_pins -max 5.0 $data_inputs
set_input_delay {*}$ref_clk_pins -min 0.0 $data_inputs
set_output_delay {*}$ref_clk_pins -max 5.0 $tester_outputs
set_output_delay {*}$ref_clk_pins -min 0.0 $tester_outputs

# gate_retimed is launched by clk_div and only observed, so it is budgeted against its own clock.
set clk_div_pins [at_mean_arrival clk_div]
set_output_delay {*}$clk_div_pins -max 1.0 [get_ports gate_retimed]
set_output_delay {*}$clk_div_pins -min 0.0 [get_ports gate_retimed]

# Bound the normal-mode band multiplexer. The bound holds the 5 ns input and output
# delays, which leaves about 2 ns inside the block.
set_max_delay 13.0 -from [get_ports {band_in[*]}] -to [get_ports {band[*]}]

# The gate enters clk_div through the two-flop retiming and the clear reaches the
# clear synchroniser's asynchronous sets, so both are held to one clk_div period
# of data path with no hold check.
set into_clk_div [selftest_registers {gate$* clear$*}]
set_max_delay 5.0 -ignore_clock_latency -from $into_clk_div -to [get_clocks clk_div]
set_false_path -hold -from $into_clk_div -to [get_clocks clk_div]

# rst_n releases gate_meta and gate_retimed while their D input is low, so it is
# asynchronous to clk_div and only bounded. The bound counts from ref_clk and
# holds its 5 ns input delay.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks clk_div]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks clk_div]

# The count is taken 4 ref_clk cycles after the gate fell, when it has been still for
# at least two clk_div edges. It is bounded by one ref_clk period instead of a synchroniser.
set count_bits [selftest_registers {count[*]*}]
set_max_delay 25.0 -ignore_clock_latency -from $count_bits -to [get_clocks ref_clk]
set_false_path -hold -from $count_bits -to [get_clocks ref_clk]
