# ======================================================================
# make_tracks.tcl    routing tracks on the cells' grid
# ======================================================================

# The platform's own tracks give Metal1 a 0.48 um pitch in y and Metal2
# a 0.42 um pitch in x, which misses the cells' grid. The generator
# puts each pin's access point on a Metal2 track at a whole number of
# 0.48 um sites from the cell's edge, and counts Metal1 tracks at 0.42 um,
# a ninth of the row height. Every routing layer here takes both pitches
# from the die's origin, so the tracks repeat alike in every site and row.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# Top metals as the platform draws them
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
