* Core of the column preamplifier: op-amp, feedback network of gains 8, 4 and 2, and reset switches

.include preamp_opamp.spice
.include preamp_feedback.spice

* amp and out are joined one level up, so the loop bench can break the loop between them
.subckt preamp_core vdda vss vin vref inn amp out vbp sleep rst g4 g2
xopamp vdda vss vref inn amp vbp sleep preamp_opamp
xfeedback vin inn out rst g4 g2 vdda vss preamp_feedback
.ends preamp_core
