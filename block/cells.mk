# ======================================================================
# cells.mk    project cells that the demonstrator block instantiates
# ======================================================================

# Read by the project's Makefile and by the block's flow settings. A cell
# listed here brings its LEF, Liberty and GDS into the flow, and the RTL
# must instantiate it.
BLOCK_CELLS := ltcff_neg_1 ulpff_neg_1 tgff_neg_1
