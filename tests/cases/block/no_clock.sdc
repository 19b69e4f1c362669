# ======================================================================
# no_clock.sdc    the block's port loads with no clock
# ======================================================================

current_design emitcells_block

set_load 0.01 [all_outputs]
