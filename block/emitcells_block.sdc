# ======================================================================
# emitcells_block.sdc    clock and port budgets of the demonstrator block
# ======================================================================

current_design emitcells_block

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------

# The typical Liberty's widest limit on ltcff_neg_1 is its CLK-low width,
# 0.863 ns, against 0.31 ns of CLK to Q and 0.12 ns of setup. The period
# is four times that width rounded up to a whole nanosecond, twice for the
# low half of a 50% duty cycle and twice again so that the slow corner's
# width of 1.350 ns fits too. ORFS reads the period for ABC from the
# variable clk_period.
set clk_period 4.0

create_clock -name clk -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

# The block's neighbours launch and capture on the falling edge as well.
set port_delay [expr {0.2 * $clk_period}]

set_input_delay  $port_delay -clock clk -clock_fall [get_ports {clear enable serial_in}]
set_output_delay $port_delay -clock clk -clock_fall [all_outputs]
set_load         0.01        [all_outputs]
