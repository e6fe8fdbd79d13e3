// Wake sequencer of the column preamplifier.
// While pd is high every flop sits in asynchronous reset or set and the clock is gated off, so the bias is off
// and the amplifier is clamped and in reset. The release of pd passes a two-stage synchroniser whose second stage
// is the bias enable, and a 4-bit counter then releases the clamp 12 clocks and the amplifier reset 16 clocks
// after en. From then on a row reset starts when row_rst is high at two successive clock edges, and the same
// counter keeps rst high for at least 15 clocks, and for as long as row_rst stays high, because the weak reset
// switch needs about 1.5 us to drain the feedback capacitor at the slow corner.

module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic row_rst,
    output logic en,
    output logic rst,
    output logic clamp,
    output logic ready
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
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            rst <= 1'b1;
        else if (row_start)
            rst <= 1'b1;
        else if (row_done && !row_rst)
            rst <= 1'b0;

endmodule
