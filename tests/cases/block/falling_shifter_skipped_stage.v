// ======================================================================
// falling_shifter_skipped_stage.v    shift register whose stage2 skips stage1
// ======================================================================

module falling_shifter (
    input  wire       clk,
    input  wire       serial_in,
    output wire [7:0] taps
);

    ltcff_neg_1 stage0 (.CLK(clk), .D(serial_in), .Q(taps[0]));
    ltcff_neg_1 stage1 (.CLK(clk), .D(taps[0]),   .Q(taps[1]));
    ltcff_neg_1 stage2 (.CLK(clk), .D(taps[0]),   .Q(taps[2]));
    ltcff_neg_1 stage3 (.CLK(clk), .D(taps[2]),   .Q(taps[3]));
    ltcff_neg_1 stage4 (.CLK(clk), .D(taps[3]),   .Q(taps[4]));
    ltcff_neg_1 stage5 (.CLK(clk), .D(taps[4]),   .Q(taps[5]));
    ltcff_neg_1 stage6 (.CLK(clk), .D(taps[5]),   .Q(taps[6]));
    ltcff_neg_1 stage7 (.CLK(clk), .D(taps[6]),   .Q(taps[7]));

endmodule
