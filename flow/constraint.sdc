# ------------------------------------------------------------------------------
# constraint.sdc  sequencer timing for the stock flow
# ------------------------------------------------------------------------------
set period      50.0
set async_bound  5.0

# ---- clock ----
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---- derate ----
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ---- neighbours ----
# Inputs come from the macro pins and the comparator. Outputs go to the clock
# driver, the divider's level shifter and the ready pin, all on the die.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# ---- outputs ----
set data_outputs [get_ports {run active ready discharge}]
set_output_delay -clock clk -max [expr {0.5 * $period}] $data_outputs
set_output_delay -clock clk -min 0.0                    $data_outputs

# pump_clk is timed as data from both edges of clk. A falling edge is captured
# by the next rising one half a period later, so this output delay bounds the
# gated clock's insertion delay to 5 ns.
set_output_delay -clock clk -max [expr {0.5 * $period - 5.0}] [get_ports pump_clk]
set_output_delay -clock clk -min 0.0                          [get_ports pump_clk]

# ---- asynchronous inputs ----
# en gates the root clock and resets every flop. cmp_out feeds a two-flop
# synchroniser and clears run directly. Neither has a clock relation to clk,
# so their paths get a bound instead of a setup check. The bound keeps the
# synchronisers' resolution time and makes the clear of run prompt.
set async_inputs [get_ports {en cmp_out}]

# The zero delay only gives the ports a launching clock. The bound sets the budget.
set_input_delay -clock clk 0.0 $async_inputs

# bound of the asynchronous paths
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs

# no hold or removal check, the synchronisers take either edge
set_false_path -hold -from $async_inputs
