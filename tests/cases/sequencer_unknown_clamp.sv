// Stand-in sequencer that follows pd at once and leaves clamp unknown while asleep
module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic row_rst,
    output logic en,
    output logic rst,
    output logic clamp,
    output logic ready
);

    assign en = ~pd;
    assign ready = ~pd;
    assign clamp = pd ? 1'bx : 1'b0;
    assign rst = pd ? 1'b1 : row_rst;

endmodule
