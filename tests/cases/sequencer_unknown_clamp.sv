// Stand-in sequencer that follows pd and gsel at once, holds rst 1.5 us past row_rst and leaves clamp X asleep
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

    always @(negedge row_rst) begin
        held = 1'b1;
        #1500ns held = 1'b0;
    end

    assign en = ~pd;
    assign ready = ~pd;
    assign clamp = pd ? 1'bx : 1'b0;
    assign rst = pd | row_rst | held;
    assign g4 = ~pd & gsel[0];
    assign g2 = ~pd & gsel[1] & gsel[0];

endmodule
