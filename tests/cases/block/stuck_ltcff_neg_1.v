// ======================================================================
// stuck_ltcff_neg_1.v    ltcff_neg_1 stand-in whose Q never leaves x
// ======================================================================

`timescale 1ns / 1ps

module ltcff_neg_1 (CLK, D, Q);
    input  CLK;
    input  D;
    output Q;
    reg    Q;
endmodule
