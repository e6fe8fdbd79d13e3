* Output clamp to the reset reference

.subckt preamp_clamp out vref clamp vss

* minimum switch on the output side, so it dumps no charge into vref
xclamp out clamp hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 37 to 49 kOhm in two 18 um segments, keeps a column under 50 uA on vref
xlimit_a hold mid vss sky130_fd_pr__res_high_po w=0.35 l=18
xlimit_b mid vref vss sky130_fd_pr__res_high_po w=0.35 l=18

.ends preamp_clamp
