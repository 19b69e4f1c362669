// ======================================================================
// falling_shifter.v    8-bit shift register on the falling clock edge
// ======================================================================

// Each stage names its cell, so a new row cell joins the block by taking
// over stages here or in the counter.
module falling_shifter (
    input  wire       clk,
    input  wire       serial_in,
    output wire [7:0] taps
);

    ulpff_neg_1 stage0 (.CLK(clk), .D(serial_in), .Q(taps[0]));
    ulpff_neg_1 stage1 (.CLK(clk), .D(taps[0]),   .Q(taps[1]));
    ulpff_neg_1 stage2 (.CLK(clk), .D(taps[1]),   .Q(taps[2]));
    ulpff_neg_1 stage3 (.CLK(clk), .D(taps[2]),   .Q(taps[3]));
    tgff_neg_1  stage4 (.CLK(clk), .D(taps[3]),   .Q(taps[4]));
    tgff_neg_1  stage5 (.CLK(clk), .D(taps[4]),   .Q(taps[5]));
    tgff_neg_1  stage6 (.CLK(clk), .D(taps[5]),   .Q(taps[6]));
    tgff_neg_1  stage7 (.CLK(clk), .D(taps[6]),   .Q(taps[7]));

endmodule
