* Offset bench: input offset of the channel in its reset (unity-feedback) loop, one mismatch sample a run

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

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

* controls: enabled, clamp off, reset closed
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst rst_in 0 {vddd}
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* pixel source follower
vpixel pixel 0 dc {vpix} ac 1
rsource pixel vin 10k
cline vin 0 2p

* channel from its blocks, so that the summing node is reachable
xbias vdda 0 ibias en vbp sleep preamp_bias
xcore vdda 0 vin vref inn vout vout vbp sleep rst preamp_core
xclamp vout vref clamp 0 preamp_clamp
cwire_vbp vbp 0 50f

xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
op
let offset_mv = (v(inn) - v(vref)) * 1e3
let loop_error_mv = abs(v(vout) - v(inn)) * 1e3
print offset_mv loop_error_mv
.endc
.end
