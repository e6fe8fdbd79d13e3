* Gain-of-8 capacitive feedback network and reset switch

.subckt preamp_feedback vin inn out rst vss

* eight 0.5 pF units for Cin and one for Cf, top plates on inn; 12.2 by 20 um, so that two fit the 32 um pitch
xcin1 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin2 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin3 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin4 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin5 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin6 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin7 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin8 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20

* weak reset switch, so Cf still sets the reset loop's crossover
xreset inn rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends preamp_feedback
