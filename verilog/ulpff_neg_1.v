// ======================================================================
// ulpff_neg_1.v    behavioural model, written by emitcells verilog
// ======================================================================
// Delays, setup and hold are the tables' entries at a clock and data
// slew of 0.3294 ns, delays at a load of four sg13g2_inv_1 inputs (0.0114698 pF).
// Setup and hold are the larger of D's rise and fall constraints.
// Read from:
//   build/lib/emitcells_typ_1p20V_25C.lib
//   $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (sg13g2_inv_1 pin A)

`timescale 1ns / 1ps

module ulpff_neg_1 (CLK, D, Q);
    input  CLK;
    input  D;
    output Q;
    reg    Q;

    always @(negedge CLK)
        Q <= D;

    specify
        specparam clock_to_q_rise = 0.3286;
        specparam clock_to_q_fall = 0.3759;
        specparam setup_time      = 0.3944;
        specparam hold_time       = 0.5730;
        specparam active_width    = 0.8144;
        specparam other_width     = 0.3424;

        (negedge CLK => (Q +: D)) = (clock_to_q_rise, clock_to_q_fall);
        $setuphold(negedge CLK, D, setup_time, hold_time);
        $width(negedge CLK, active_width);
        $width(posedge CLK, other_width);
    endspecify
endmodule
