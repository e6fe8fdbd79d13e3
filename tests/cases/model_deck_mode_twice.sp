* Deck of a model bench test that sets its gain mode twice
.param gmode=8
vg4 g4_in 0 {gmode < 6 ? vddd : 0}
.param gmode=4
.end
