* Channel of the DC, AC and noise benches, built from its blocks so that the summing node is reachable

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

* controls: enabled and clamp off; the deck sets rst_in, g4_in and g2_in
ven en_in 0 {vddd}
vclamp clamp_in 0 0
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* pixel source follower
vpixel pixel 0 dc {vpix} ac 1
rsource pixel vin 10k
cline vin 0 2p

* channel
xbias vdda 0 ibias en vbp sleep preamp_bias
xcore vdda 0 vin vref inn vout vout vbp sleep rst g4 g2 preamp_core
xclamp vout vref clamp 0 preamp_clamp
cwire_vbp vbp 0 50f

* The summing node has no DC path with reset open, so a bench resistor ties it to the output (a 3 Hz high-pass).
* The switches' junctions on inn leak a few pA at 85 C, which would move the node by tens of mV across the
* resistor alone, so a 1 TH inductor, noiseless and open above a hertz, carries the DC.
rdc inn vout 10G
ldc inn vout 1T

xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Junction gmin would otherwise load the summing node against the tie.
.option gmin=1e-15
