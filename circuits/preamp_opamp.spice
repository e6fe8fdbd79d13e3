* Two-stage Miller op-amp of the column preamplifier

.subckt preamp_opamp vdda vss inp inn out vbp sleep

* tail, 15 x the bias diode (150 uA); L = 1 um for output resistance, wide so that it stays saturated with the
* 0.22 V that the pair leaves it at slow
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64

* input pair in its own n-well tied to the common source, sized against Cin = 4 pF for input-referred noise:
* on the flat floor of the sizing sweep (0.55 pF at the summing node), short for headroom (0.23 V left to the tail
* at slow), and no wider, because the bias noise on the tail couples into the summing node through the pair's gate
* capacitance (a 1000 um pair gave 1 uV more in the channel at tt)
xin_n d1 inn tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78
xin_p x1 inp tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78

* mirror load, 1536 um2 a device for low flicker noise (the 1/f corner); W/L of 6 keeps Vov near 0.3 V and
* gm_n/gm_p at 0.36, and the systematic offset where a shorter, narrower mirror put it
xload_d d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xload_o x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* second stage, 200 uA from the load below; L = 1 um keeps the x1 node light for the non-dominant pole
xgain out x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* Miller compensation, 3 pF on MIM, with a nulling resistor of about 1 kOhm (1/gm of the second stage)
xcomp cz out sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xnull x1 cz vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* sleep pulls the first-stage output low, so the second stage is off
xsleep x1 sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp_opamp
