* Capacitive feedback network of gains 8, 4 and 2, and its reset switches

.subckt preamp_feedback vin inn out rst g4 g2 vdda vss

* twelve equal 0.5 pF units, 12.2 by 20 um so that two fit the 32 um pitch; their ratio sets the gain
* eight for Cin, top plates on inn
xcin1 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin2 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin3 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin4 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin5 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin6 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin7 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcin8 inn vin sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
* Cf of gain 8, always in the loop
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
* one unit more for gain 4 (Cf 1 pF) and two more for gain 2 (Cf 2 pF, g4 and g2 both set). Each group's top
* plate (n4, n2) is switched to inn, and its bottom plate, with the larger parasitic, stays on out.
xcf4 n4 out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcf2a n2 out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20
xcf2b n2 out sky130_fd_pr__cap_mim_m3_1 w=12.2 l=20

* Select switches on inn's side, so that a deselected unit never hangs on the summing node. With inn near
* vref, W/L 6.7 gives about 1 kOhm at slow: a pole near 300 MHz with 0.5 pF, far above the loop's crossover.
xsel4 inn g4 n4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two units, so twice the width for the same time constant
xsel2 inn g2 n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A deselected group's top plate is tied to out, so that it neither floats nor loads out or inn: both plates
* then move together. A transmission gate, because out runs from vref to 0.8 V above it. Minimum size: it
* only holds the plate's DC level.
xtie4n n4 g4b out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie4p n4 g4 out vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtie2n n2 g2b out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtie2p n2 g2 out vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* local inverters for the ties' gates; static, so they draw only leakage
xinv4n g4b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv4p g4b g4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv2n g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv2p g2b g2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Weak reset switch of gain 8: Ron 100 kOhm or more at fast keeps the reset loop's crossover under Cf's control
xreset inn rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Second reset switch for gains 4 and 2, which must drain up to 2 pF from a full-scale read within the 1.5 us
* row reset at slow. Its gate is rst while g4 or g2 is set and low otherwise, so in gain 8 it neither loads the
* reset loop nor puts its channel charge on inn.
xreset_fast inn rst_fast out vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rst_fast = rst and (g4 or g2): an OAI21 and an inverter, minimum size, since they drive one small gate
xoai_n1 rst_fast_b rst oai_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoai_n4 oai_mid g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoai_n2 oai_mid g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoai_p1 rst_fast_b rst vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoai_p4 rst_fast_b g4 oai_pmid vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoai_p2 oai_pmid g2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfast_n rst_fast rst_fast_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfast_p rst_fast rst_fast_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends preamp_feedback
