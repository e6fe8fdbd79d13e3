* run at ff, 1.98 V, 85 C, res low, cap low
.include /nokit/sky130A/libs.tech/combined/corners/ff.spice
.temp 85
.param vdd=1.98
.include miller_cells.spice
vdda vdda 0 {vdd}
.end
