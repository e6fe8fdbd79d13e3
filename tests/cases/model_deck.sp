* Deck of a model bench test: blocks, the channel and a bench file
.include ../../circuits/preamp_core.spice
.include ../../circuits/colpreamp.spice
.include ../../benches/amplify_channel.cir
vdda vdda 0 {vdd}
.end
