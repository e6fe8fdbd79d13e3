// Wake sequencer of the column preamplifier.
// While pd is high every flop sits in asynchronous reset or set and the clock
// is gated off, so the bias is off and the amplifier is clamped and in reset.
// The release of pd passes a two-stage synchroniser whose second stage is the
// bias enable. A 4-bit counter then releases the clamp 12 clocks and the
// amplifier reset 16 clocks after the bias comes up, and from then on rst
// follows row_rst.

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

    logic       clk_gated;
    logic       sync_first;
    logic [3:0] count;

    // Clock gate
    // A single static gate, never a latch-based clock gate, because the sleep
    // budget cannot carry the leakage and clock-pin current of one. Releasing
    // pd while clk is high makes a rising edge here, but every flop except
    // sync_first then holds its reset value anyway.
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

    // Wake counter
    always_ff @(posedge clk_gated or posedge pd)
        if (pd)
            count <= '0;
        else if (en && !ready)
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

    // Amplifier reset
    // Keep this a single gate after the ready flop, so that rst cannot glitch.
    assign rst = ready ? row_rst : 1'b1;

endmodule
