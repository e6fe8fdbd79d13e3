magic
tech sky130A
magscale 1 2
timestamp 0
<< metal5 >>
rect 0 1080 6400 1960
<< labels >>
rlabel metal5 s 0 55279 6400 55879 4 vdda
port 1 nsew
rlabel metal5 s 0 1080 6400 1960 4 vdda
port 1 nsew
rlabel metal4 s 2000 0 2400 1960 4 vdda
port 1 nsew
rlabel metal5 s 0 120 6400 760 4 vss
port 2 nsew
flabel metal2 s 0 120 6400 520 0 FreeSans 400 0 0 0 vref
port 5 nsew
rlabel metal1 0 7792 6400 8132 2 xcore.vdda
rlabel metal3 5760 7792 5820 15594 2 xcore.vref
<< end >>
