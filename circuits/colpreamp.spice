* Column preamplifier channel

.include preamp_core.spice
.include preamp_bias.spice
.include preamp_clamp.spice

.subckt colpreamp vdda vss vin vout vref ibias en rst clamp
xbias vdda vss ibias en vbp sleep preamp_bias
xcore vdda vss vin vref inn vout vout vbp sleep rst preamp_core
xclamp vout vref clamp vss preamp_clamp
.ends colpreamp
