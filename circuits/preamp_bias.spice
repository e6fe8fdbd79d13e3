* Bias mirror with power-down gating

.subckt preamp_bias vdda vss ibias en vbp sleep

* reference diode, one unit of the tail (15 units) and the second-stage source (20 units) at 10 uA
xdiode vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* reference path switch, opened while en is low; wide enough that its drop leaves the bench sink in saturation
xgate vbp en ibias vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* pull-up that turns the tail and the second-stage source off in sleep; weak, so that vbp rises over about
* 30 ns at power-down, since a faster fall of the tail node reaches vref through the input pair's gate
xpullup vbp en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vdda-domain inverter for the op-amp's sleep input; the pull-up is long so that sleep rises slowly at
* power-down, since a fast fall of the first-stage output reaches vref through the input pair's gate-drain
* capacitance
xinv_p sleep en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv_n sleep en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* about 80 fF on sleep, so that the edges of en and rst, coupled through the inverter's long pull-up and 12 fF
* of the core's wiring, move it by 0.2 V at most and forward-bias no junction
xsleep_hold sleep vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

.ends preamp_bias
