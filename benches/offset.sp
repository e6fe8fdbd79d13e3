* Offset bench: input offset of the channel in its reset (unity-feedback) loop, one mismatch sample a run

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

* reset closed
vrst rst_in 0 {vddd}

* gain 8: both gain selects low
vg4 g4_in 0 0
vg2 g2_in 0 0

.include amplify_channel.cir

.control
op
let offset_mv = (v(inn) - v(vref)) * 1e3
let loop_error_mv = abs(v(vout) - v(inn)) * 1e3
print offset_mv loop_error_mv
.endc
.end
