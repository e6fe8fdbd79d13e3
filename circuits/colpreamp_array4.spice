* Four columns of the preamplifier abutted, sharing the supplies, the reference and the controls

.include colpreamp.spice

.subckt colpreamp_array4 vdda vss vref en rst clamp g4 g2 vin0 vout0 ibias0 vin1 vout1 ibias1 vin2 vout2
+ ibias2 vin3 vout3 ibias3
xcolumn0 vdda vss vin0 vout0 vref ibias0 en rst clamp g4 g2 colpreamp
xcolumn1 vdda vss vin1 vout1 vref ibias1 en rst clamp g4 g2 colpreamp
xcolumn2 vdda vss vin2 vout2 vref ibias2 en rst clamp g4 g2 colpreamp
xcolumn3 vdda vss vin3 vout3 vref ibias3 en rst clamp g4 g2 colpreamp
.ends colpreamp_array4
