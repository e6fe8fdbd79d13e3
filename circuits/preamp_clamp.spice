* Output clamp to the reset reference

.subckt preamp_clamp out vref clamp vss

* holds out at vref against the second-stage source (200 uA) while the op-amp comes up; about 60 mV drop at slow
xclamp out clamp vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends preamp_clamp
