* Model bench, blocks: the channel's capacitances, op-amp gain, bandwidth and output range, reset switch and bias node by .op and .ac

.include ../circuits/preamp_core.spice
.include ../circuits/preamp_bias.spice
.include ../circuits/preamp_clamp.spice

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

* controls: enabled, clamp open, reset open until the reset switch is measured
ven en_in 0 {vddd}
vclamp clamp_in 0 0
vrst rst_in 0 0
xbuf_en en_in 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_in 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_rst rst_in 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2

* gain mode: g4 for gains 4 and 2, g2 with it for gain 2, static through kit buffers
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
vg2 g2_in 0 {gmode < 3 ? vddd : 0}
xbuf_g4 g4_in 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_in 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2

* channel, with the loop closed at DC only: 1 MH between the op-amp and the feedback node is 6 GOhm at 1 kHz
xbias vdda 0 ibias en vbp sleep preamp_bias
cwire_vbp vbp 0 50f
xcore vdda 0 vin vref inn amp out vbp sleep rst g4 g2 preamp_core
xclamp out vref clamp 0 preamp_clamp
xsampler out 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
lbreak amp out 1meg
vshift shifted out dc 0

* The gain selects' junctions on inn leak a few pA at 85 C, tens of mV across the tie's resistor alone, so a
* 1 TH inductor beside it carries the DC and is open from 10 Hz up.
rdc inn shifted 10G
ldc inn shifted 1T

* The column line sits at the pixel's level. Each drive reaches its node through 1 F, so that the loop
* still sets the DC levels, and the currents into the held nodes give the capacitances between them.
vvin vin 0 dc {vpix} ac 0
vdrive drive 0 dc 0 ac 1
cdrive drive inn 1
vhold hold 0 dc 0 ac 0
chold hold out 1

* The op-amp's output can be held too. The amp and out lanes run side by side in the core (12 fF), and with amp
* free its swing of A times v(inn) would reach the held out through them and read as A times 12 fF of Cf.
vhold_amp hold_amp 0 dc 0 ac 0
chold_amp hold_amp amp 1e-18
ivbp 0 vbp dc 0 ac 0

* Junction gmin would otherwise load the summing node against the tie.
.option gmin=1e-15

.control
op
let offset_v = v(inn) - v(vref)
let op_error_mv = abs(v(out) - v(inn)) * 1e3
let diode_v = v(vdda) - v(vbp)
let ibias_a = abs(i(vbench))
let digital_v = v(vddd)
set digital_v = $&digital_v
print offset_v op_error_mv diode_v ibias_a
if op_error_mv > 10
  echo Error: false operating point, out is $&op_error_mv mV from the summing node
  quit 1
end

* summing node driven, line and output held: the op-amp's open-loop gain, written out for the fit of its
* mirror's pole and zero
ac dec 20 10 10meg
let gain_w = abs(v(amp) / v(inn))
let gbw_w = gain_w * frequency
meas ac dc_gain find gain_w at=10
meas ac gain_100hz find gain_w at=100
meas ac gbw_1mhz find gbw_w at=1meg
print dc_gain gbw_1mhz
let open_re = real(v(amp) / v(inn))
let open_im = imag(v(amp) / v(inn))
set wr_singlescale
set wr_vecnames
wrdata open_loop.txt open_re open_im

* the same with the op-amp's output held as well: the capacitances at inn
alter chold_amp 1
ac dec 10 10 10meg
let omega = 2 * pi * frequency
let cin_w = abs(i(vvin) / v(inn)) / omega
let cf_w = abs(i(vhold) / v(inn)) / omega
let csum_w = abs(i(vdrive) / v(inn)) / omega
meas ac cin_f find cin_w at=1meg
meas ac cf_f find cf_w at=1meg
meas ac csum_f find csum_w at=1meg
let cp_f = csum_f - cin_f - cf_f
print cin_f cf_f csum_f cp_f

* line driven, summing node and output held: the channel's own capacitance at vin
alter vdrive acmag=0
alter vvin acmag=1
ac dec 10 10 10meg
let vin_w = abs(i(vvin)) / (2 * pi * frequency)
meas ac vin_total_f find vin_w at=1meg
print vin_total_f

* bias node driven by a current, the op-amp's output free: the diode's conductance and the node's capacitance
alter chold_amp 1e-18
alter vvin acmag=0
alter ivbp acmag=1
ac dec 10 10 10meg
let admittance = 1 / v(vbp)
let diode_w = real(admittance)
let vbp_w = imag(admittance) / (2 * pi * frequency)
meas ac diode_s find diode_w at=1k
meas ac vbp_f find vbp_w at=1meg
print diode_s vbp_f

* reset closed, summing node driven, the op-amp's output held: the switch's conductance into the held output
alter chold_amp 1
alter ivbp acmag=0
alter vdrive acmag=1
alter vrst dc=$digital_v
ac dec 10 10 10meg
let ron_w = abs(v(inn) / i(vhold))
meas ac ron_ohm find ron_w at=1k
print ron_ohm

* reset open again, the op-amp's output free, and the output moved from 1.95 V down by a DC shift in the tie: the
* op-amp's gain over the output range
alter vrst dc=0
alter chold_amp 1e-18
alter vdrive acmag=1
foreach shift -1.50 -1.45 -1.40 -1.35 -1.30 -1.25 -1.20 -1.15 -1.10 -1.05 -1.00 -0.95 -0.90 -0.85 -0.80 -0.75 -0.70 -0.65 -0.60 -0.55 -0.50 -0.45 -0.40 -0.35 -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0.00 0.05 0.10 0.15 0.20 0.25 0.30 0.35 0.40
  alter vshift dc=$shift
  op
  let level = v(out)
  set level = $&level
  ac lin 1 10 10
  let gain_at = abs(v(amp) / v(inn))
  echo sweep $level $&gain_at
end
.endc
.end
