* cells of the run

.subckt preamp_opamp vdda vss inp inn out vbp sleep
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xcomp cz out sky130_fd_pr__cap_mim_m3_1 w=62.26 l=62.26
xnull x1 cz vss sky130_fd_pr__res_high_po w=1.41 l=3.1
.ends preamp_opamp
