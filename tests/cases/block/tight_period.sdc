# ======================================================================
# tight_period.sdc    the block's constraints at a 1 ns period
# ======================================================================

current_design emitcells_block

create_clock -name clk -period 1.0 [get_ports clk]

set_input_delay  0.5  -clock clk -clock_fall [get_ports {clear enable serial_in}]
set_output_delay 0.5  -clock clk -clock_fall [all_outputs]
set_load         0.01 [all_outputs]
