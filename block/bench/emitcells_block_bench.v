// ======================================================================
// emitcells_block_bench.v    counter and shift register against a model
// ======================================================================

`timescale 1ns / 1ps

module emitcells_block_bench;

    parameter integer CYCLES = 1000;
    parameter integer SEED   = 5;

    // The clock has the SDC's period of 4 ns and starts high. Inputs change
    // SETTLE after the rising edge, and the outputs are compared SETTLE
    // before each edge, well after the cells' CLK-to-Q delay.
    localparam real SETTLE = 0.5;
    localparam real HALF   = 2.0;

    // Mismatches printed before the rest are only counted
    localparam integer SHOWN = 10;

    reg        clk       = 1'b1;
    reg        clear     = 1'b0;
    reg        enable    = 1'b0;
    reg        serial_in = 1'b0;
    wire [7:0] count;
    wire [7:0] taps;

    emitcells_block block (
        .clk       (clk),
        .clear     (clear),
        .enable    (enable),
        .serial_in (serial_in),
        .count     (count),
        .taps      (taps)
    );

    // ------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------

    reg [7:0] expected_count;
    reg [7:0] expected_taps;
    reg       count_known;
    integer   taps_known;

    integer seed;
    integer draw;
    integer cycle;
    integer mismatches;
    integer wraps;
    integer clears;

    task compare(input [8*24-1:0] phase);
        integer index;
        begin
            if (count_known && count !== expected_count) begin
                mismatches = mismatches + 1;
                if (mismatches <= SHOWN)
                    $display("bench: cycle %0d %0s: count %b, expected %b", cycle, phase, count, expected_count);
            end
            for (index = 0; index < taps_known; index = index + 1) begin
                if (taps[index] !== expected_taps[index]) begin
                    mismatches = mismatches + 1;
                    if (mismatches <= SHOWN)
                        $display("bench: cycle %0d %0s: taps[%0d] %b, expected %b",
                                 cycle, phase, index, taps[index], expected_taps[index]);
                end
            end
        end
    endtask

    // ------------------------------------------------------------------
    // Cycles
    // ------------------------------------------------------------------

    // The first cycle clears the counter. Later a clear comes once in 256
    // cycles on average and enable is high in seven cycles of eight.
    initial begin
        seed        = SEED;
        count_known = 1'b0;
        taps_known  = 0;
        mismatches  = 0;
        wraps       = 0;
        clears      = 0;

        for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
            #(SETTLE);
            draw      = $random(seed);
            clear     = cycle == 0 || draw[7:0] == 8'd0;
            enable    = draw[10:8] != 3'd0;
            serial_in = draw[16];

            #(HALF - 2 * SETTLE);
            compare("before the falling edge");
            #(SETTLE);
            clk = 1'b0;

            if (clear) begin
                if (count_known && expected_count != 8'd0) clears = clears + 1;
                expected_count = 8'd0;
                count_known    = 1'b1;
            end else if (enable) begin
                if (expected_count == 8'd255) wraps = wraps + 1;
                expected_count = expected_count + 8'd1;
            end
            expected_taps = {expected_taps[6:0], serial_in};
            if (taps_known < 8) taps_known = taps_known + 1;

            #(HALF - SETTLE);
            compare("after the falling edge");
            #(SETTLE);
            clk = 1'b1;
        end

        // A run that never wraps the counter or clears it mid-count has
        // not exercised the carry into bit 7 or the clear.
        if (mismatches == 0 && wraps > 0 && clears > 0) begin
            $display("bench: pass, %0d cycles, seed %0d, %0d wraps, %0d clears", CYCLES, SEED, wraps, clears);
            $finish;
        end
        $display("bench: FAIL, %0d cycles, seed %0d, %0d mismatches, %0d wraps, %0d clears",
                 CYCLES, SEED, mismatches, wraps, clears);
        $fatal(1);
    end

endmodule
