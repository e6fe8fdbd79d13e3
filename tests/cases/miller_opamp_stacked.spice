* Two-stage op-amp with its Miller capacitor as two stacked MIM layers

.subckt miller_opamp vdda vss inp inn out vbp sleep
xgain out x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
* Miller capacitor, two layers on one footprint
xcomp_lower cz out sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xnull x1 cz vss sky130_fd_pr__res_high_po w=1.41 l=3.1
xcomp_upper out cz sky130_fd_pr__cap_mim_m3_2 w=44 l=44
.ends miller_opamp
