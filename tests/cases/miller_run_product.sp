* run at ff, 1.98 V, 85 C, res low, cap low
.include /nokit/sky130A/libs.tech/combined/corners/ff.spice
.include miller_cells.spice
.subckt preamp_opamp vdda vss inp inn out vbp sleep
xcomp cz out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
.ends preamp_opamp
vdda vdda 0 {vdd}
.end
