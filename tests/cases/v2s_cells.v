// Converter test netlist: pins out of kit order, an escaped name, bus bits,
// a constant and assign aliases
module cells (a, b, clk, reset_n, q, y, bus);
  input a;
  input b;
  input clk;
  input reset_n;
  output q;
  output y;
  output [1:0] bus;
  wire \n$1.inv ;
  wire [1:0] state;
  wire nand_out;

  sky130_fd_sc_hd__inv_1 u_inv (
    .Y(\n$1.inv ),
    .A(a)
  );
  sky130_fd_sc_hd__nand2_1 u_nand (
    .B(b),
    .Y(nand_out),
    .A(\n$1.inv )
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop (
    .Q(state[1]),
    .RESET_B(reset_n),
    .D(nand_out),
    .CLK(clk)
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop_tied (.CLK(clk), .D(1'b1), .RESET_B(reset_n), .Q(state[0]));

  assign q = state[1];
  assign y = nand_out;
  assign bus = {state[0], 1'b0};
endmodule
