* Pin bench test: a node with no DC path, whose operating point falls back on a transient one
vpin pin 0 dc 1 ac 1
cseries pin float 1p
cfloat float 0 1p
ileak 0 float 1u
.control
op
let inn_v = v(float)
let out_v = v(float)
echo operating en high $&inn_v $&out_v
.endc
.end
