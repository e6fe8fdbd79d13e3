// Column preamplifier macro: blackbox view with its supplies, for the chip's netlist

(* blackbox *)
module colpreamp (
    inout  wire vdda,
    inout  wire vss,
    input  wire vin,
    output wire vout,
    input  wire vref,
    input  wire ibias,
    input  wire en,
    input  wire rst,
    input  wire clamp
);
endmodule
