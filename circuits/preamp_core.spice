* Core of the column preamplifier: op-amp, feedback capacitors and reset switch

.include preamp_opamp.spice
.include preamp_feedback.spice

* The op-amp's output (amp) and the feedback node (out) are separate pins, joined one level up, so that the loop
* bench can break the loop between them on the extracted core.
.subckt preamp_core vdda vss vin vref inn amp out vbp sleep rst
xopamp vdda vss vref inn amp vbp sleep preamp_opamp
xfeedback vin inn out rst vss preamp_feedback

* estimated wire loads, to be replaced by the extracted layout
cwire_inn inn vss 30f
cwire_out out vss 40f
cwire_vin vin vss 40f
.ends preamp_core
