# ======================================================================
# hold_uncertainty.sdc    the block's constraints with 0.5 ns hold uncertainty
# ======================================================================

current_design emitcells_block

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -hold 0.5 [get_clocks clk]

set_input_delay  0.8  -clock clk -clock_fall [get_ports {clear enable serial_in}]
set_output_delay 0.8  -clock clk -clock_fall [all_outputs]
set_load         0.01 [all_outputs]
