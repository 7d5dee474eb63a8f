# Clezta sequencer constraints

current_design seq

# clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# HIT and BUSY leave the channel to a 1 pF pin, as in the whole-channel benches; RST drives the
# reset switch's gate inverter and HOLD the shaper's hold-switch driver (a small inverter on
# VDDA), each with about 20 fF of wire
set_load 1.0 [get_ports {hit busy}]
set_load 0.025 [get_ports {rst hold}]

# asynchronous inputs
# None of these has a clock. The comparator outputs and rst_n's release pass through two-flop
# synchronisers, and pol changes only while rst_n holds the sequencer, so their wire delay into
# the registers is bounded and hold is not timed.
set asynchronous_inputs [get_ports {whi wlo disc pol rst_n}]
set_max_delay 3.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# outputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
