* Bias mirror with power-down gating

.subckt preamp_bias vdda vss ibias en vbp sleep

* reference diode, one 10 uA unit of the tail and second-stage source
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference switch, wide so the chip's sink stays saturated
xgate vbp en ibias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* weak pull-up, so vbp rises over about 30 ns at power-down
xpullup vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sleep inverter on vdda; the long pull-up slows sleep's rise
xinv_p sleep en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* about 80 fF holds sleep against control edges
xsleep_hold sleep vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends preamp_bias
