* Two-stage op-amp whose second Miller capacitor joins other nets

.subckt miller_opamp vdda vss inp inn out vbp sleep
xcomp_lower cz out sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcomp_upper x1 out sky130_fd_pr__cap_mim_m3_2 w=44 l=44
.ends miller_opamp
