current_design th_ctrl

set period 50.0
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]

# clk_run is clk gated by the latch. -combinational keeps its latency on the clk to clk_run
# arc, where OpenSTA would otherwise trace it through the latch that drives the gate.
create_generated_clock -name clk_run -source [get_ports clk] -combinational [get_ports clk_run]

# The count's clock is clk | pd through one NOR gate, whose other input is a port and not a
# register, so clk propagates through it inverted and needs no generated clock. The gate's
# clocking check on pd falls under the pd bound below.

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# pd_force goes to clock_gen beside clk_run and must settle before clk_run rises
set_output_delay -max 5.0 -clock clk_run [get_ports pd_force]
set_output_delay -min 0.0 -clock clk_run [get_ports pd_force]

# the wake controls and ready are read a period or more after they change
set wake_outputs [get_ports {wake_short wake_short_b wake_tie ready}]
set_output_delay -max 5.0 -clock clk $wake_outputs
set_output_delay -min 0.0 -clock clk $wake_outputs

# PD is asynchronous. Its release goes through the two-flop synchroniser and its assertion
# forces the outputs at once, so it keeps a 10 ns bound on every path and no hold check.
set_input_delay 0.0 -clock clk [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
