* Pin bench test: a 40 fF capacitor with 1 GOhm across it, read as the bench's deck prints its points
vpin pin 0 dc 0.45 ac 1
cpin pin 0 40f
rpin pin 0 1G
.control
op
let inn_v = v(pin)
let out_v = v(pin)
echo operating en high $&inn_v $&out_v
ac lin 1 100k 100k
let f_hz = real(frequency)
let i_re = real(i(vpin))
let i_im = imag(i(vpin))
let v_re = real(v(pin))
let v_im = imag(v(pin))
echo point en high $&f_hz $&i_re $&i_im $&v_re $&v_im
.endc
.end
