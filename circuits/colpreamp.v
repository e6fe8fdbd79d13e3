// Column preamplifier macro: blackbox view with its supplies, for the chip's netlist

(* blackbox *)
module colpreamp (
    inout  wire vdda,   // met5 strap across the width and a met4 pin at the bottom edge of every column
    inout  wire vss,    // met5 strap across the width and a met4 pin at the bottom edge of every column
    input  wire vin,    // met3, top edge
    output wire vout,   // met3, bottom edge
    input  wire vref,   // met2 rail across the width and a met4 pin at the bottom edge of every column
    input  wire ibias,  // met3, bottom edge
    input  wire en,     // met2 rail across the width
    input  wire rst,    // met2 rail across the width
    input  wire clamp,  // met2 rail across the width
    input  wire g4,     // met2 rail across the width, gain 4 (gain 2 with g2)
    input  wire g2      // met2 rail across the width, gain 2 together with g4
);
endmodule
