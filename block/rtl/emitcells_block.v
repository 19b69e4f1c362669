// ======================================================================
// emitcells_block.v    demonstrator block, counter beside shift register
// ======================================================================

module emitcells_block (
    input  wire       clk,
    input  wire       clear,
    input  wire       enable,
    input  wire       serial_in,
    output wire [7:0] count,
    output wire [7:0] taps
);

    falling_counter counter (
        .clk    (clk),
        .clear  (clear),
        .enable (enable),
        .count  (count)
    );

    falling_shifter shifter (
        .clk       (clk),
        .serial_in (serial_in),
        .taps      (taps)
    );

endmodule
