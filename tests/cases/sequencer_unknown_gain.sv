// Stand-in sequencer that follows pd and gsel at once, with g4 unknown in the first sleep and g2 in the second
`timescale 1ns / 1ps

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

    logic held = 1'b0;
    logic woken = 1'b0;

    always @(negedge row_rst) begin
        held = 1'b1;
        #1500ns held = 1'b0;
    end

    always @(negedge pd) woken = 1'b1;

    assign en = ~pd;
    assign ready = ~pd;
    assign clamp = pd;
    assign rst = pd | row_rst | held;
    assign g4 = pd ? (woken ? 1'b0 : 1'bx) : gsel[0];
    assign g2 = pd ? (woken ? 1'bx : 1'b0) : gsel[1] & gsel[0];

endmodule
