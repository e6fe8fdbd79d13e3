// Converter test netlist in the routed style: power pins and ports, tap, decap, fill and diode
// cells, a clock buffer, a tie cell, a spare inverter on the ground net and an assign
module routed (VGND, VPWR, clk, d, q, tie);
  inout VGND;
  inout VPWR;
  input clk;
  input d;
  output q;
  output tie;
  wire clk_buffered;
  wire net1;

  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VGND), .VPWR(VPWR));
  sky130_fd_sc_hd__decap_3 FILLER_0 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__fill_1 FILLER_1 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__diode_2 ANTENNA_0 (.DIODE(d), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__clkbuf_1 clkbuf_0 (.A(clk), .X(clk_buffered), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(clk_buffered), .D(d), .Q(net1), .VGND(VGND), .VNB(VGND), .VPB(VPWR),
    .VPWR(VPWR));
  sky130_fd_sc_hd__conb_1 tie_cell (.HI(tie), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  sky130_fd_sc_hd__inv_1 spare (.A(VGND), .Y(), .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

  assign q = net1;
endmodule
