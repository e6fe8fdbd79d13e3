* Model bench, noise: input-referred spectrum of the channel in the amplify phase, for the model's generators

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

* reset open, gain mode static
vrst rst_in 0 0
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}

.include ../benches/amplify_channel.cir

.control
op
let op_error_mv = abs(v(vout) - v(inn)) * 1e3
print op_error_mv
if op_error_mv > 10
  echo Error: false operating point, vout is $&op_error_mv mV from the summing node
  quit 1
end

noise v(vout) vpixel dec 20 1k 1meg 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
setplot noise1
let density = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata input_noise.txt density
.endc
.end
