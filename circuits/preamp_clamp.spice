* Output clamp to the reset reference

.subckt preamp_clamp out vref clamp vss

* a few hundred ohms, so that out, Cf and the sampler sit at vref in nanoseconds while asleep; kept small because
* it loads out and leaks into it in amplify
xclamp out clamp vref vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

.ends preamp_clamp
