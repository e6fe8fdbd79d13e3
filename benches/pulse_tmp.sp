* Chain bench: asleep, woken by the sequencer, one row reset, a pixel fall read at the output, then powered down

.include ../circuits/colpreamp.spice
.include ../build/flow/wake_sequencer.spice

* The read's final level is taken up to the power-down 2.5 us after the pixel's edge, past the 2 us of the
* settling row. The charge of the power-down still grows 1.5 us after it.
.param trelease=0.5u trow=4u tstep=5u tedge=20n tdown=7.5u tend=12u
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

* 10 MHz clock, power-down and row reset through kit buffers; the row is reset until 1.75 us after
* ready, and the channel is powered down again with the read's level on the output
vclk clk_in 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)
vpd pd_in 0 pwl(0 {vddd} {trelease} {vddd} {trelease + 1n} 0 {tdown} 0 {tdown + 1n} {vddd} {tdown + 41n} {vddd} {tdown + 42n} 0)
vrow row_in 0 pwl(0 {vddd} {trow} {vddd} {trow + 2n} 0 {tdown - 10n} 0 {tdown - 8n} {vddd})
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

* pixel source follower; 100, 200 or 400 mV fall
vpixel pixel 0 pwl(0 {vpix} {tstep} {vpix} {tstep + tedge} {vpix - 0.8 / gmode})
rsource pixel vin 10k
cline vin 0 2p

xdut vdda 0 vin vout vref ibias en rst clamp g4 g2 colpreamp
xsampler vout 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Gear integration and a tight truncation-error factor: with the defaults a kit flop can toggle on the wrong
* clock edge or miss one at this time step, and the sequencer miscounts. KLU only solves the matrix faster.
.option method=gear trtol=1 klu
.tran 2n {tend}

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(en) v(clamp) v(rst) v(ready) v(vddd) i(vref) v(xdut.sleep)
run

* extremes of the bias mirror's sleep line over the whole run
let sleep_low_v = vecmin(v(xdut.sleep))
let sleep_high_v = vecmax(v(xdut.sleep))
print sleep_low_v sleep_high_v

wrdata chain.txt v(vout)
wrdata sequence.txt v(vddd) v(en) v(clamp) v(ready)
wrdata reference.txt i(vref) v(clamp) v(rst)
rusage tranpoints accept rejected traniter trantime
.endc
.end
