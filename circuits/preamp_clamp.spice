* Output clamp to the reset reference

.subckt preamp_clamp out vref clamp vss

* minimum switch on the output side, so that the node between switch and resistor rests at vref and dumps no
* charge into it when the clamp closes; above vref its source rides up on the resistor, which limits the current
* to 4 uA at slow and 17 uA at fast for a full swing
xclamp out clamp hold vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 36 um of high-resistance poly in two straight 18 um segments, which halves the drawn cell's height for one more
* contact end: 37 kOhm with the switch at fast (49 kOhm at slow), so that a column never draws more than 50 uA from
* the vref line that the whole array shares, and the op-amp can pull the output away and bring it back at wake-up
xlimit_a hold mid vss sky130_fd_pr__res_high_po w=0.35 l=18
xlimit_b mid vref vss sky130_fd_pr__res_high_po w=0.35 l=18

.ends preamp_clamp
