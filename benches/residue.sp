* Residue bench: a full-scale read, then a 1.5 us row reset; what the reset leaves of the read on the output

.include ../circuits/colpreamp.spice

* The first reset is long and sets the reference level. The pixel falls 0.8 V over the gain at 2 us and stays
* there through the next row reset, from 4 us for 1.5 us as the sequencer's, so that the switches alone drain Cf
* from 0.8 V. A pixel that came back to its reset level would undo the read through the loop instead.
.param trelease=1u tstep=2u tedge=20n trow=4u treset=1.5u tend=6u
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

* controls through kit buffers: enabled, clamp off, reset released at 1 us and closed again for the row reset
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst rst_in 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 2n} 0 {trow} 0 {trow + 2n} {vddd}
+ {trow + treset} {vddd} {trow + treset + 2n} 0)
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers as the sequencer drives them
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* pixel source follower: 10 kOhm into a 2 pF column line, a full-scale fall
vpixel pixel 0 pwl(0 {vpix} {tstep} {vpix} {tstep + tedge} {vpix - 0.8 / gmode})
rsource pixel vin 10k
cline vin 0 2p

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp

* sampler load, 1 pF on MIM
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.option method=gear trtol=1
.tran 2n {tend}

* Both levels are taken in reset, just before rst_in falls, so the pedestal is in neither.
.meas tran reset_first_v find v(vout) at={trelease - 1n}
.meas tran read_v find v(vout) at={trow - 1n}
.meas tran reset_row_v find v(vout) at={trow + treset - 1n}
.meas tran read_swing_v param='read_v - reset_first_v'
.meas tran residue_mv param='abs(reset_row_v - reset_first_v) * 1e3'

.end
