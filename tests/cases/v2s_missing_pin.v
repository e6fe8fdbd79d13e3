// Converter test netlist: a nand2 with its B input left out
module missing_pin (a, y);
  input a;
  output y;
  sky130_fd_sc_hd__nand2_1 u_nand (
    .A(a),
    .Y(y)
  );
endmodule
