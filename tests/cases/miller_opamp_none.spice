* Two-stage op-amp with no Miller capacitor

.subckt miller_opamp vdda vss inp inn out vbp sleep
xgain out x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
.ends miller_opamp
