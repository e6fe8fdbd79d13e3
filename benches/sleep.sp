* Sleep bench: supply current of both supplies while powered down, clock running, at the bench's temperature

.include ../circuits/colpreamp.spice
.include ../build/flow/wake_sequencer.spice

.param vpix={vdd - 0.7}

* supplies; the bench drivers and the bias reference have their own
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref vref 0 {vref}
vbench vbench 0 {vdd}
vdrive vdrive 0 {vddd}

* bias sink: the bench's own 10 uA reference, mirrored by a large, quiet nfet into ibias
iref vbench nref 10u
xsink_d nref nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xsink_o ibias nref 0 0 sky130_fd_pr__nfet_01v8 w=20 l=10 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* 10 MHz clock, power-down and row reset through kit buffers
vclk clk_in 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_in 0 {vddd}
vrow row_in 0 {vddd}
xdrive_clk clk_in 0 0 vdrive vdrive clk sky130_fd_sc_hd__buf_2
xdrive_pd pd_in 0 0 vdrive vdrive pd sky130_fd_sc_hd__buf_2
xdrive_row row_in 0 0 vdrive vdrive row_rst sky130_fd_sc_hd__buf_2

* gain select through kit buffers, gain 8 unless gmode is given
.param gmode=8
vgsel0 gsel0_in 0 {gmode < 6 ? vddd : 0}
vgsel1 gsel1_in 0 {gmode < 3 ? vddd : 0}
xdrive_gsel0 gsel0_in 0 0 vdrive vdrive gsel0 sky130_fd_sc_hd__buf_2
xdrive_gsel1 gsel1_in 0 0 vdrive vdrive gsel1 sky130_fd_sc_hd__buf_2

* sequencer on kit cells, with kit buffers on its outputs
xsequencer clk pd row_rst gsel1 gsel0 en_seq rst_seq clamp_seq g4_seq g2_seq ready vddd 0 wake_sequencer
xbuf_en en_seq 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbuf_rst rst_seq 0 0 vddd vddd rst sky130_fd_sc_hd__buf_2
xbuf_clamp clamp_seq 0 0 vddd vddd clamp sky130_fd_sc_hd__buf_2
xbuf_g4 g4_seq 0 0 vddd vddd g4 sky130_fd_sc_hd__buf_2
xbuf_g2 g2_seq 0 0 vddd vddd g2 sky130_fd_sc_hd__buf_2
xbuf_ready ready 0 0 vddd vddd ready_out sky130_fd_sc_hd__buf_2
cready ready_out 0 5f

* pixel at its reset level
vpixel pixel 0 {vpix}
rsource pixel vin 10k
cline vin 0 2p

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* The operating point would hide the clock's share, so the current is averaged over a transient. Each clock edge
* draws a spike of about 20 uA from vddd, and the spikes cancel only over whole periods, so the window spans
* exactly 20 clock periods.
* Gear integration and a tight truncation-error factor: with the defaults a kit flop can toggle on the wrong
* clock edge or miss one at this time step, and the sequencer miscounts. KLU only solves the matrix faster.
.option method=gear trtol=1 klu acct
.tran 2n 2.5u
.meas tran vdda_a avg i(vdda) from=0.5u to=2.5u
.meas tran vddd_a avg i(vddd) from=0.5u to=2.5u
.meas tran analog_na param='-vdda_a * 1e9'
.meas tran digital_na param='-vddd_a * 1e9'
.meas tran sleep_na param='analog_na + digital_na'
.meas tran vout_sleep_v avg v(vout) from=0.5u to=2.5u

.end
