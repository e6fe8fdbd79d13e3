* Bias mirror with power-down gating

.subckt preamp_bias vdda vss ibias en vbp sleep

* reference diode, one unit of the tail (15 units) and the second-stage source (20 units) at 10 uA
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* reference path switch, opened while en is low; wide enough that its drop leaves the bench sink in saturation
xgate vbp en ibias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* pull-up that turns the tail and the second-stage source off in sleep
xpullup vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vdda-domain inverter for the op-amp's sleep input; long L keeps its leakage low
xinv_p sleep en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends preamp_bias
