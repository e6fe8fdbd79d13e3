* Extracted netlist of a pin bench test: the macro's vout carries 14 fF of wiring
.subckt preamp_clamp out vref clamp vss
Cw0 out vss 100f
.ends preamp_clamp
.subckt colpreamp vdda vss vin vout vref ibias en rst clamp
X0 vout vbp vdda vdda sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
Cw0 clamp vout 2.5e-15
Cw1 vout vss 8f
Cw2 vdda vout 0.002p
Cw3 vin vss 4.4e-14
Cw4 vout vout 1e-15
C5 inn vout 1.5e-15 m=1
.ends colpreamp
