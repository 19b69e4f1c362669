// ======================================================================
// rising_ltcff_neg_1.v    ltcff_neg_1 stand-in that captures on CLK rising
// ======================================================================

`timescale 1ns / 1ps

module ltcff_neg_1 (CLK, D, Q);
    input  CLK;
    input  D;
    output Q;
    reg    Q;

    always @(posedge CLK)
        Q <= #0.3 D;
endmodule
