// Converter test netlist: a cell the kit does not have
module unknown_cell (a, b, y);
  input a;
  input b;
  output y;
  sky130_fd_sc_hd__nand7_1 u_nand (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
