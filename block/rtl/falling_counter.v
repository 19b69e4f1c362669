// ======================================================================
// falling_counter.v    8-bit counter on the falling clock edge
// ======================================================================

module falling_counter (
    input  wire       clk,
    input  wire       clear,
    input  wire       enable,
    output wire [7:0] count
);

    // Next state
    wire [7:0] next = clear  ? 8'd0
                    : enable ? count + 8'd1
                    :          count;

    // Registers
    genvar index;
    generate
        for (index = 0; index < 8; index = index + 1) begin : bits
            ltcff_neg_1 register (.CLK(clk), .D(next[index]), .Q(count[index]));
        end
    endgenerate

endmodule
