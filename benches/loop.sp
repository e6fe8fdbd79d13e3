* Loop bench: phase margin of the amplify loop (reset open) and of the reset loop in the gain mode, by Middlebrook's double injection

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

.param vpix={vdd - 0.7}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vbench vbench 0 {vdd}

* controls: enabled, clamp off, reset open in the amplify copy and closed in the reset copy
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst_open rst_open_in 0 0
vrst_closed rst_closed_in 0 {vddd}
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst_open rst_open_in 0 0 vddd vddd rst_a sky130_fd_sc_hd__buf_2
xbuf_rst_closed rst_closed_in 0 0 vddd vddd rst_r sky130_fd_sc_hd__buf_2

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers as the sequencer drives them
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* The probe sits between the core's two output pins, the op-amp output (amp_*) and the feedback node (out_*)
* with everything it drives, which colpreamp joins.

* amplify copy
iref_a vbench nref_a 10u
xsink_d_a nref_a nref_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o_a ibias_a nref_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vpixel_a pixel_a 0 {vpix}
rsource_a pixel_a vin_a 10k
cline_a vin_a 0 2p
xbias_a vdda 0 ibias_a en vbp_a sleep_a preamp_bias
cwire_vbp_a vbp_a 0 50f
xcore_a vdda 0 vin_a vref inn_a amp_a out_a vbp_a sleep_a rst_a g4 g2 preamp_core
xclamp_a out_a vref clamp 0 preamp_clamp
xsampler_a out_a 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
* The summing node has no DC path with reset open, so 10 GOhm ties it to the output.
rdc_a inn_a out_a 10G
ldc_a inn_a out_a 1T
vz_a out_a amp_a dc 0 ac 1
iz_a 0 out_a dc 0 ac 0

* reset copy
iref_r vbench nref_r 10u
xsink_d_r nref_r nref_r 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o_r ibias_r nref_r 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
vpixel_r pixel_r 0 {vpix}
rsource_r pixel_r vin_r 10k
cline_r vin_r 0 2p
xbias_r vdda 0 ibias_r en vbp_r sleep_r preamp_bias
cwire_vbp_r vbp_r 0 50f
xcore_r vdda 0 vin_r vref inn_r amp_r out_r vbp_r sleep_r rst_r g4 g2 preamp_core
xclamp_r out_r vref clamp 0 preamp_clamp
xsampler_r out_r 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
vz_r out_r amp_r dc 0 ac 1
iz_r 0 out_r dc 0 ac 0

* Junction gmin would otherwise load the summing node against the tie.
.option gmin=1e-15

.control
op
let op_error_mv = abs(v(out_a) - v(inn_a)) * 1e3
let tail_vsd = v(vdda) - v(xcore_a.xopamp.tail)
let out_reset_v = v(out_r)
print op_error_mv tail_vsd out_reset_v
if op_error_mv > 10
  echo Error: false operating point, out is $&op_error_mv mV from the summing node
end

* voltage injection
ac dec 40 1k 1g
let tv_a = -v(amp_a) / v(out_a)
let tv_r = -v(amp_r) / v(out_r)

* current injection
alter vz_a acmag=0
alter vz_r acmag=0
alter iz_a acmag=1
alter iz_r acmag=1
ac dec 40 1k 1g
let ti_a = i(vz_a) / (1 - i(vz_a))
let ti_r = i(vz_r) / (1 - i(vz_r))

let loop_a = (ac1.tv_a * ti_a - 1) / (ac1.tv_a + ti_a + 2)
let loop_r = (ac1.tv_r * ti_r - 1) / (ac1.tv_r + ti_r + 2)
let loop_re = real(loop_a)
let loop_im = imag(loop_a)
set wr_singlescale
set wr_vecnames
wrdata amplify.txt loop_re loop_im
let loop_re = real(loop_r)
let loop_im = imag(loop_r)
wrdata reset.txt loop_re loop_im
.endc
.end
