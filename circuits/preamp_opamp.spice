* Two-stage Miller op-amp of the column preamplifier

.subckt preamp_opamp vdda vss inp inn out vbp sleep

* tail, 15 bias units (150 uA), wide to stay saturated at slow
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=300 l=1 nf=15 ad=46.4 as=46.4 pd=324.64 ps=324.64

* input pair in its own n-well, on the noise sweep's flat floor against Cin
xin_n d1 inn tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78
xin_p x1 inp tail tail sky130_fd_pr__pfet_01v8 w=600 l=0.25 nf=80 ad=87 as=89.175 pd=623.2 ps=638.78

* mirror load, 1536 um2 a device for a low 1/f corner
xload_d d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
xload_o x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=16 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06

* second stage, 200 uA; L 1 um keeps x1 light
xgain out x1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xsource out vbp vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

* Miller capacitor, 7.7 pF on one footprint: at the cap-low corner it still narrows the loop enough that
* the noise over the sampler's whole band stays under 40 uV at fast. 24 um wide, inside the 32 um pitch with
* its plate contacts; the upper layer 0.2 um narrower, to keep 1.34 um from the lower one's contact.
* The outer plates are the output.
xcomp_low cz out sky130_fd_pr__cap_mim_m3_1 w=24 l=80
xcomp_high out cz sky130_fd_pr__cap_mim_m3_2 w=23.8 l=80
* nulling resistor, about 1/gm of the second stage
xnull x1 cz vss sky130_fd_pr__res_high_po w=1.41 l=3.1

* sleep pulls x1 low, so the second stage is off
xsleep x1 sleep vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp_opamp
