* Noise bench: amplify phase (reset open), input-referred noise from 1 kHz to 1 MHz by .noise

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

* reset open
vrst rst_in 0 0

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers as the sequencer drives them
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}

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

* integrated over the specification's band
noise v(vout) vpixel dec 50 1k 1meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
let source_uvrms = inoise_total_rsource * 1e6
print noise_uvrms source_uvrms

* The sampler behind the channel integrates the whole closed-loop band, so the output noise up to 100 MHz is
* also referred to the input, by the gain at 10 kHz. .noise's own input referral would divide by the gain that
* falls above the closed-loop bandwidth.
ac lin 1 10k 10k
let gain_mid = abs(v(vout))
set gain_mid = $&gain_mid
noise v(vout) vpixel dec 50 1k 100meg 1
setplot noise4
let noise_wide_uvrms = onoise_total / $gain_mid * 1e6
print noise_wide_uvrms

* The channel's own spectrum over a wider band, less the source and the tie, for the 1/f corner. Only bench
* elements are named, because the extracted core renumbers its devices.
noise v(vout) vpixel dec 20 100 10meg 1
setplot noise5
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let own2 = inoise_spectrum^2 - (onoise_rsource^2 + onoise_rdc^2) / gain2
let total2 = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt own2 total2
.endc
.end
