* Core of the column preamplifier: op-amp, feedback capacitors and reset switch

.include preamp_opamp.spice
.include preamp_feedback.spice

* amp and out are joined one level up, so the loop bench can break the loop between them
.subckt preamp_core vdda vss vin vref inn amp out vbp sleep rst
xopamp vdda vss vref inn amp vbp sleep preamp_opamp
xfeedback vin inn out rst vss preamp_feedback
.ends preamp_core
