* Column preamplifier channel

.include preamp_core.spice
.include preamp_bias.spice
.include preamp_clamp.spice

.subckt colpreamp vdda vss vin vout vref ibias en rst clamp g4 g2
xbias vdda vss ibias en vbp sleep preamp_bias
xcore vdda vss vin vref inn vout vout vbp sleep rst g4 g2 preamp_core
xclamp vout vref clamp vss preamp_clamp
.ends colpreamp
