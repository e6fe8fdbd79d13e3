* Gain bench: closed-loop gain from the column line to the output at 10 kHz, amplify phase, one mismatch sample a run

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
let op_error_mv = abs(v(vout) - v(inn)) * 1e3
print op_error_mv
if op_error_mv > 10
  echo Error: false operating point, vout is $&op_error_mv mV from the summing node
end
ac lin 1 10k 10k
let gain = mag(v(vout) / v(vin))
print gain
.endc
.end
