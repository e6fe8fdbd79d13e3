* Clamp bench: current through the closed clamp into out, with vref at its value and out swept over the supply

.include ../circuits/preamp_clamp.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}

* clamp held closed through a kit buffer
vclamp clamp_in 0 {vddd}
xdrive clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2

* out ramped 0 -> vdda -> 0 through 1 kOhm; vprobe reads the current into out
* At 1 V/us the output's own few femtofarads carry a few nanoamperes, far below the clamp's current.
vramp ramp 0 pwl(0 0 0.2u 0 2.2u {vdd} 4.2u 0 4.4u 0)
rsource ramp sense 1k
vprobe sense out 0

xdut out vref clamp 0 preamp_clamp

.option acct
.tran 5n 4.4u
.meas tran into_max max i(vprobe) from=0 to=4.4u
.meas tran into_min min i(vprobe) from=0 to=4.4u
.meas tran out_top_v max v(out) from=0 to=4.4u
.meas tran clamp_peak_ua param='max(abs(into_max), abs(into_min)) * 1e6'

.end
