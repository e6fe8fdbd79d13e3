// Wake sequencer of the column preamplifier.
// While pd is high every flop sits in asynchronous reset or set and the clock is gated off, so the bias is off
// and the amplifier is clamped and in reset. The release of pd passes a two-stage synchroniser whose second stage
// is the bias enable, and a 4-bit counter then releases the clamp 12 clocks and the amplifier reset 16 clocks
// after en. From then on a row reset starts when row_rst is high at two successive clock edges, and the same
// counter keeps rst high for at least 15 clocks, and for as long as row_rst stays high, because the weak reset
// switch needs about 1.5 us to drain the feedback capacitor at the slow corner.
// gsel selects the gain on g4 and g2 (2'b00 gain 8, 2'b01 gain 4, 2'b11 gain 2, and 2'b10 is ignored). It is
// taken only at clock edges inside a reset, and a change during a read waits for the next row reset.

module wake_sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       row_rst,
    input  logic [1:0] gsel,
    output logic       en,
    output logic       rst,
    output logic       clamp,
    output logic       g4,
    output logic       g2,
    output logic       ready
);

    localparam logic [3:0] ClampLast = 4'd11;
    localparam logic [3:0] ResetLast = 4'd15;
    localparam logic [3:0] RowLast = 4'd14;

    logic       clk_gated;
    logic       sync_first;
    logic [3:0] count;
    logic       row_seen;
    logic       row_start;
    logic       row_done;
    logic       rst_release;
    logic       mode_load;

    // Clock gate
    // A single static gate, never a latch-based clock gate, because the sleep
    // budget cannot carry the leakage and clock-pin current of one. Releasing
    // pd while clk is high makes a rising edge here. Every flop except
    // sync_first and row_seen then holds its reset value, and row_seen is
    // sampled again many times before ready.
    assign clk_gated = clk & ~pd;

    // Release synchroniser
    always_ff @(posedge clk_gated or posedge pd)
        if (pd) begin
            sync_first <= 1'b0;
            en         <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            en         <= sync_first;
        end

    // Wake and row reset counter
    // The count stops at 15, which ends the wake. After ready it restarts
    // from 0 with each row reset, and the clamp and ready flops, which only
    // ever move once, ignore it.
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            count <= '0;
        else if (row_start)
            count <= '0;
        else if (en && count != ResetLast)
            count <= count + 4'd1;

    // Clamp release
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            clamp <= 1'b1;
        else if (en && count == ClampLast)
            clamp <= 1'b0;

    // Reset release
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            ready <= 1'b0;
        else if (en && count == ResetLast)
            ready <= 1'b1;

    // Row reset filter
    // row_rst must be high at two successive edges, so a glitch or a pulse
    // shorter than one clock period never closes the reset switch.
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            row_seen <= 1'b0;
        else
            row_seen <= row_rst;

    assign row_start = ready && !rst && row_rst && row_seen;

    // A row reset is done on the 15th edge after its start, where the count
    // reaches 14 or has stopped at 15, and the wake's reset on the edge that
    // raises ready.
    assign row_done = (ready && count == RowLast) || (en && count == ResetLast);

    // Amplifier reset
    assign rst_release = rst && row_done && !row_rst;

    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            rst <= 1'b1;
        else if (row_start)
            rst <= 1'b1;
        else if (rst_release)
            rst <= 1'b0;

    // Gain select
    // The mode loads at every edge that finds rst high and leaves it high, so neither the edge that starts a
    // row reset nor the one that ends it moves a select switch. It also waits for en, so that the edge made by a
    // release of pd in the high clock phase leaves both flops at their reset value. The code 2'b10 would select
    // g2 alone, a gain of 2.67, and is ignored. A change between gain 8 and gain 2 passes through gain 4 for one
    // clock, so g4 and g2 never switch on the same edge and g2 is never high without g4.
    assign mode_load = en && rst && !rst_release && gsel != 2'b10;

    always_ff @(posedge clk_gated or posedge pd)
        if (pd) begin
            g4 <= 1'b0;
            g2 <= 1'b0;
        end else if (mode_load) begin
            g4 <= gsel[0] || g2;
            g2 <= gsel[1] && g4;
        end

endmodule
