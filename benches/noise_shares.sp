* Noise shares: the input-referred noise of the source, the pair, the mirror and the rest, and the flicker split.
* It names devices inside the core, so it runs on the schematic only (make noise-shares).

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

* reset open
vrst rst_in 0 0

* gain 8: both gain selects low
vg4 g4_in 0 0
vg2 g2_in 0 0

.include amplify_channel.cir

.control
op
let offset_mv = (v(inn) - v(vref)) * 1e3
let op_error_mv = abs(v(vout) - v(inn)) * 1e3
let tail_vsd = v(vdda) - v(xcore.xopamp.tail)
print v(vout) v(inn) v(ibias) v(vbp) offset_mv op_error_mv tail_vsd
if op_error_mv > 10
  echo Error: false operating point, vout is $&op_error_mv mV from the summing node
end

* integrated over the specification's band, by group of devices
noise v(vout) vpixel dec 50 1k 1meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
let source_uvrms = inoise_total_rsource * 1e6
let pair_uvrms = sqrt(inoise_total.m.xcore.xopamp.xin_n.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xcore.xopamp.xin_p.msky130_fd_pr__pfet_01v8^2) * 1e6
let mirror_uvrms = sqrt(inoise_total.m.xcore.xopamp.xload_d.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xcore.xopamp.xload_o.msky130_fd_pr__nfet_01v8^2) * 1e6
let tail_uvrms = sqrt(inoise_total.m.xcore.xopamp.xtail.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xcore.xopamp.xsource.msky130_fd_pr__pfet_01v8^2) * 1e6
let bias_uvrms = sqrt(inoise_total.m.xbias.xdiode.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xbias.xgate.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xsink_d.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xsink_o.msky130_fd_pr__nfet_01v8^2) * 1e6
let rest_uvrms = sqrt(noise_uvrms^2 - source_uvrms^2 - pair_uvrms^2 - mirror_uvrms^2 - tail_uvrms^2 - bias_uvrms^2)
print noise_uvrms source_uvrms pair_uvrms mirror_uvrms tail_uvrms bias_uvrms rest_uvrms
.endc
.end
