* Model bench, slew: slew rate for large input steps, then the clamp's pull back to vref

.include ../circuits/colpreamp.spice

.param vpix={vdd - 0.7}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}

* bias sink: the bench's own 10 uA reference, mirrored by a large, quiet nfet into ibias
vbench vbench 0 {vdd}
iref vbench nref 10u
xsink_d nref nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* controls through kit buffers: reset released at 0.5 us, powered down at 3 us
ven en_in 0 pwl(0 {vddd} 3u {vddd} 3.002u 0)
vclamp clamp_in 0 pwl(0 0 3u 0 3.002u {vddd})
vrst rst_in 0 pwl(0 {vddd} 0.5u {vddd} 0.502u 0 3u 0 3.002u {vddd})
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* The line steps with 1 ns edges and no source resistance, so that the pair switches fully: up 300 mV at
* 1 us (output to its low rail), then down 600 mV at 1.8 us (output to its high rail).
vline vin 0 pwl(0 {vpix} 1u {vpix} 1.001u {vpix + 0.3} 1.8u {vpix + 0.3} 1.801u {vpix - 0.3})

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* At slow the clamp passes about 4 uA into the output and the Miller capacitor, so its pull-back takes 1.7 us
* to 1/e, and the run goes on for 3.5 us after power-down.
.option method=gear trtol=1
.tran 1n 6.5u

.control
run
* slew between 30 % and 70 % of the rise, clear of the step's feedthrough
meas tran rail_low_v avg v(vout) from=1.6u to=1.8u
meas tran rail_high_v avg v(vout) from=2.8u to=3u
let lower = rail_low_v + 0.3 * (rail_high_v - rail_low_v)
let upper = rail_low_v + 0.7 * (rail_high_v - rail_low_v)
meas tran lower_time when v(vout)=$&lower rise=1 from=1.8u
meas tran upper_time when v(vout)=$&upper rise=1 from=1.8u
let slew_v_per_s = (upper - lower) / (upper_time - lower_time)

* clamp: the time for the output's distance from vref to fall to 1/e once the clamp closes
let half = v(vddd)[0] / 2
meas tran clamp_edge when v(clamp)=$&half rise=1 from=2.9u
meas tran clamp_start find v(vout) when v(clamp)=$&half rise=1 from=2.9u
let target = v(vref)[0] + (clamp_start - v(vref)[0]) / exp(1)
meas tran clamp_settled when v(vout)=$&target fall=1 from=$&clamp_edge
let clamp_tau_s = clamp_settled - clamp_edge
print slew_v_per_s rail_low_v rail_high_v clamp_tau_s
.endc
.end
