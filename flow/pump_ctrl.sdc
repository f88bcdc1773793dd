# ==============================================================================
# pump_ctrl.sdc    Timing constraints of the pump control logic
# ==============================================================================

current_design pump_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition  0.5 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparator sets run 20 to 25 ns after either clock edge and holds it
# through the next edge.

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {en run}]

set_input_delay -max 25.0 -clock clk [get_ports run]
set_input_delay -min 20.0 -clock clk [get_ports run]
set_input_delay -max 25.0 -clock clk -clock_fall -add_delay [get_ports run]
set_input_delay -min 20.0 -clock clk -clock_fall -add_delay [get_ports run]

# en is asynchronous. It clears the flops directly, and its release passes
# the two-flop synchroniser.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set_load 0.01 [get_ports pgood]
set_output_delay 20.0 -clock clk [get_ports pgood]
