* Noise bench: amplify phase (reset open), input-referred noise from 1 kHz to 1 MHz by .noise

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

* controls: enabled, clamp off, reset open
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst rst_in 0 0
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

* The summing node has no DC path with reset open, so a bench resistor ties it to the output (a 3 Hz high-pass).
* 10 GOhm, not more, because the switch's junction leaks about 0.3 pA at 85 C and would move the node.
rdc inn vout 10G

xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Junction gmin would otherwise load the summing node against the tie.
.option gmin=1e-15

.control
op
let offset_mv = (v(inn) - v(vref)) * 1e3
let op_error_mv = abs(v(vout) - v(inn)) * 1e3
let tail_vsd = v(vdda) - v(xcore.xopamp.tail)
print v(vout) v(inn) v(ibias) v(vbp) offset_mv op_error_mv tail_vsd
if op_error_mv > 10
  echo Error: false operating point, vout is $&op_error_mv mV from the summing node
end

* integrated over the specification's band, with the shares of the source, the pair and the mirror
noise v(vout) vpixel dec 50 1k 1meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
let source_uvrms = inoise_total_rsource * 1e6
let pair_uvrms = sqrt(inoise_total.m.xcore.xopamp.xin_n.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xcore.xopamp.xin_p.msky130_fd_pr__pfet_01v8^2) * 1e6
let mirror_uvrms = sqrt(inoise_total.m.xcore.xopamp.xload_d.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xcore.xopamp.xload_o.msky130_fd_pr__nfet_01v8^2) * 1e6
let rest_uvrms = sqrt(noise_uvrms^2 - source_uvrms^2 - pair_uvrms^2 - mirror_uvrms^2)
print noise_uvrms source_uvrms pair_uvrms mirror_uvrms rest_uvrms

* the channel's own spectrum over a wider band, split into flicker and white, for the 1/f corner
noise v(vout) vpixel dec 20 100 10meg 1
setplot noise3
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let own2 = inoise_spectrum^2 - (onoise_rsource^2 + onoise_rdc^2) / gain2
let flicker2 = 0 * own2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xin_n.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xin_p.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xload_d.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xload_o.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xgain.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xsource.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xtail.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xopamp.xsleep.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xbias.xdiode.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xbias.xgate.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xbias.xpullup.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xbias.xinv_p.msky130_fd_pr__pfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xbias.xinv_n.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xclamp.xclamp.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xcore.xfeedback.xreset.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xsink_d.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise.m.xsink_o.msky130_fd_pr__nfet_01v8.1overf^2
let flicker2 = flicker2 + onoise_r.xcore.xopamp.xnull.rbody_1overf^2
let flicker2 = flicker2 / gain2
let white2 = own2 - flicker2
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt flicker2 white2
.endc
.end
