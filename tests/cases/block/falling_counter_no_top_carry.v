// ======================================================================
// falling_counter_no_top_carry.v    counter whose carry never reaches bit 7
// ======================================================================

module falling_counter (
    input  wire       clk,
    input  wire       clear,
    input  wire       enable,
    output wire [7:0] count
);

    wire [7:0] next = clear  ? 8'd0
                    : enable ? {count[7], count[6:0] + 7'd1}
                    :          count;

    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : bits
            ltcff_neg_1 register (.CLK(clk), .D(next[index]), .Q(count[index]));
        end
    endgenerate

endmodule
