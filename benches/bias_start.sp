* Bias start-up bench: vbp from the rise of en to 0.1 % of its final value, into the extracted core in reset

.include ../circuits/preamp_clamp.spice

.param tenable=0.2u tend=3u
.param vpix={vdd - 0.7}

* supplies; the bench drivers and the bias reference have their own
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vbench vbench 0 {vdd}

* bias sink: the bench's own 10 uA reference, mirrored by a large, quiet nfet into ibias
iref vbench nref 10u
xsink_d nref nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* controls through kit buffers: en rises at tenable, reset and clamp held closed throughout
ven en_in 0 pwl(0 0 {tenable} 0 {tenable + 1n} {vddd})
vrst rst_in 0 {vddd}
vclamp clamp_in 0 {vddd}
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2

* gain 8: both gain selects low
vg4 g4_in 0 0
vg2 g2_in 0 0
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* pixel at its reset level
vpixel pixel 0 {vpix}
rsource pixel vin 10k
cline vin 0 2p

xbias vdda 0 ibias en vbp sleep preamp_bias
xcore vdda 0 vin vref inn vout vout vbp sleep rst g4 g2 preamp_core

* sampler load, 1 pF on MIM
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The clamp holds the output at vref until clock 12, as in the channel. Without it the output floats near 1.27 V
* in sleep, and its slow return in reset moves vbp through the second stage's source.
xclamp vout vref clamp 0 preamp_clamp

* integration as in the other transient benches
.option method=gear trtol=1
.tran 2n {tend}

.control
set wr_singlescale
set wr_vecnames
save v(vbp) v(en) v(sleep) v(vout)
run
wrdata start.txt v(vbp) v(en) v(sleep) v(vout)
rusage tranpoints accept rejected traniter trantime
.endc
.end
