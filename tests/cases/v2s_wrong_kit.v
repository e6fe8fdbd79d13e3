// Converter test netlist: a cell of a library that is not installed
module wrong_kit (a, y);
  input a;
  output y;
  nokit__inv_1 u_inv (
    .A(a),
    .Y(y)
  );
endmodule
