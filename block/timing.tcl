# ======================================================================
# timing.tcl    OpenSTA slack of the routed block at one corner
# ======================================================================

proc fail {text} {
    puts "timing: $text"
    exit 1
}

foreach name {CORNER NETLIST SPEF SDC PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}

set corner $::env(CORNER)
set kit    $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

read_liberty $kit/sg13g2_stdcell_$corner.lib
read_liberty lib/emitcells_$corner.lib
read_verilog $::env(NETLIST)
link_design  emitcells_block

read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Wires without parasitics would time as ideal.
read_spef $::env(SPEF)
with_output_to_variable annotation { report_parasitic_annotation }
if {![regexp {Found 0 unannotated drivers\.\s+Found 0 partially unannotated drivers\.} $annotation]} {
    fail "parasitics do not cover the netlist: [string trim $annotation]"
}

# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -min_pulse_width -digits 3

# OpenSTA gives 1e39 where no path is constrained.
set setup [worst_slack -max]
set hold  [worst_slack -min]
if {$setup > 1e30 || $hold > 1e30} {
    fail "no constrained path at $corner"
}

puts [format "timing: %-16s setup slack %.3f ns  hold slack %.3f ns" $corner $setup $hold]
if {$setup < 0 || $hold < 0} {
    fail "negative slack at $corner"
}
