* Feed bench: gains at 10 kHz from the pixel, from vref and from the ibias sink's current to the output, amplify phase

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

* reset open
vrst rst_in 0 0

* gain 8: both gain selects low
vg4 g4_in 0 0
vg2 g2_in 0 0

.include amplify_channel.cir

* AC probe beside the bench's sink, no DC
iprobe ibias 0 dc 0 ac 0

.control
op

ac lin 1 10k 10k
let gain = abs(v(vout))
print gain
set gain_mid = $&gain

* vref alone
alter @vpixel[acmag] = 0
alter @vref[acmag] = 1
ac lin 1 10k 10k
let vref_gain = abs(v(vout))
print vref_gain

* the sink's current alone, as a transimpedance and referred to the input by the pixel's gain
alter @vref[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 10k 10k
let ibias_mohm = abs(v(vout)) / 1e6
let ibias_input_kohm = abs(v(vout)) / $gain_mid / 1e3
print ibias_mohm ibias_input_kohm
.endc
.end
