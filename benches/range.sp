* Range bench: reset released at 1 us, then the pixel falls in 25 steps of 80 mV over the gain, 1 us each, into the output's clipping

.include ../circuits/colpreamp.spice

* An 80 mV output step settles to 0.05 % of itself in about 0.6 us, and the pedestal has settled 1 us after the
* release.
.param trelease=1u tfirst=2u thold=1u tedge=20n vstep={80m / gmode} tend=27u
.param vpix={vdd - 0.7}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}

* bias sink: the bench's own 10 uA reference, mirrored by a large, quiet nfet into ibias
vbench vbench 0 {vdd}
iref vbench nref 10u
xsink_d nref nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* controls through kit buffers: enabled, clamp off, reset released
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst rst_in 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 2n} 0)
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers as the sequencer drives them
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* pixel source follower into a 2 pF column line, falling in a staircase
vpixel pixel 0 pwl(0 {vpix} {tfirst} {vpix}
+ {tfirst + tedge} {vpix - 1*vstep} {tfirst + 1*thold} {vpix - 1*vstep}
+ {tfirst + 1*thold + tedge} {vpix - 2*vstep} {tfirst + 2*thold} {vpix - 2*vstep}
+ {tfirst + 2*thold + tedge} {vpix - 3*vstep} {tfirst + 3*thold} {vpix - 3*vstep}
+ {tfirst + 3*thold + tedge} {vpix - 4*vstep} {tfirst + 4*thold} {vpix - 4*vstep}
+ {tfirst + 4*thold + tedge} {vpix - 5*vstep} {tfirst + 5*thold} {vpix - 5*vstep}
+ {tfirst + 5*thold + tedge} {vpix - 6*vstep} {tfirst + 6*thold} {vpix - 6*vstep}
+ {tfirst + 6*thold + tedge} {vpix - 7*vstep} {tfirst + 7*thold} {vpix - 7*vstep}
+ {tfirst + 7*thold + tedge} {vpix - 8*vstep} {tfirst + 8*thold} {vpix - 8*vstep}
+ {tfirst + 8*thold + tedge} {vpix - 9*vstep} {tfirst + 9*thold} {vpix - 9*vstep}
+ {tfirst + 9*thold + tedge} {vpix - 10*vstep} {tfirst + 10*thold} {vpix - 10*vstep}
+ {tfirst + 10*thold + tedge} {vpix - 11*vstep} {tfirst + 11*thold} {vpix - 11*vstep}
+ {tfirst + 11*thold + tedge} {vpix - 12*vstep} {tfirst + 12*thold} {vpix - 12*vstep}
+ {tfirst + 12*thold + tedge} {vpix - 13*vstep} {tfirst + 13*thold} {vpix - 13*vstep}
+ {tfirst + 13*thold + tedge} {vpix - 14*vstep} {tfirst + 14*thold} {vpix - 14*vstep}
+ {tfirst + 14*thold + tedge} {vpix - 15*vstep} {tfirst + 15*thold} {vpix - 15*vstep}
+ {tfirst + 15*thold + tedge} {vpix - 16*vstep} {tfirst + 16*thold} {vpix - 16*vstep}
+ {tfirst + 16*thold + tedge} {vpix - 17*vstep} {tfirst + 17*thold} {vpix - 17*vstep}
+ {tfirst + 17*thold + tedge} {vpix - 18*vstep} {tfirst + 18*thold} {vpix - 18*vstep}
+ {tfirst + 18*thold + tedge} {vpix - 19*vstep} {tfirst + 19*thold} {vpix - 19*vstep}
+ {tfirst + 19*thold + tedge} {vpix - 20*vstep} {tfirst + 20*thold} {vpix - 20*vstep}
+ {tfirst + 20*thold + tedge} {vpix - 21*vstep} {tfirst + 21*thold} {vpix - 21*vstep}
+ {tfirst + 21*thold + tedge} {vpix - 22*vstep} {tfirst + 22*thold} {vpix - 22*vstep}
+ {tfirst + 22*thold + tedge} {vpix - 23*vstep} {tfirst + 23*thold} {vpix - 23*vstep}
+ {tfirst + 23*thold + tedge} {vpix - 24*vstep} {tfirst + 24*thold} {vpix - 24*vstep}
+ {tfirst + 24*thold + tedge} {vpix - 25*vstep})
rsource pixel vin 10k
cline vin 0 2p

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp

* sampler load, 1 pF on MIM
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option method=gear trtol=1 klu
.tran 2n {tend}

.control
set wr_singlescale
set wr_vecnames
save v(pixel) v(vout)
run
wrdata range.txt v(pixel) v(vout)
rusage tranpoints accept rejected traniter trantime
.endc
.end
