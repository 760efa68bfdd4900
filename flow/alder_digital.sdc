# ==============================================================================
# alder_digital.sdc : clock and port constraints of the register
# ==============================================================================

current_design alder_digital

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 384.615
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# COMP comes from the SR latch, which changes only after the latch evaluates
# on the falling edge, so it is timed from that edge with the 60 ns decision
# time as its latest arrival.

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_input_delay -clock clk -clock_fall -max 60.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports comp]
set_input_delay -clock clk -max 20.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0  [get_ports rst_n]

# The TRIM pins are set once on the tester and held, so their paths through
# the decoder to the trim lines are not timed.
set_false_path -from [get_ports {trim[*]}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# The trial code drives the DAC buffers, which leave the rest of the high
# phase for settling.

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
