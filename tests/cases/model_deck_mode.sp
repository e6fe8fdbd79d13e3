* Deck of a model bench test with a gain mode of its own
.param gmode=8
.param tstep=2u tedge=20n
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
.end
