# =============================================================================
# constraint.sdc: timing constraints of cms_sequencer
# =============================================================================

set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs [delete_from_list [all_inputs] [get_ports clk]]

set_input_delay  4.0 -clock clk $inputs
set_output_delay 4.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
