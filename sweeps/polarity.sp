* Input pair polarity: pfet_01v8 against nfet_01v8 at equal size and current

* corner.spice in the working directory holds the .lib corner, .temp and the celsius and supply parameters
.include corner.spice

.param wpair=600 lpair=0.25 nfpair=40 itail=150u rload=8k
.param adpair={int((nfpair+1)/2)*wpair/nfpair*0.29} aspair={int((nfpair+2)/2)*wpair/nfpair*0.29}
.param pdpair={2*int((nfpair+1)/2)*(wpair/nfpair+0.29)} pspair={2*int((nfpair+2)/2)*(wpair/nfpair+0.29)}

vdd vdd 0 {supply}

* Loads are noiseless resistors and tails are ideal, so each analysis sees its pair alone.

* pfet pair at the preamplifier input level, n-well on the common source
vpgate pgate 0 0.45 ac 1
vpref pref 0 0.45
iptail vdd ptail {itail}
xp1 pd1 pgate ptail ptail sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={adpair} as={aspair} pd={pdpair} ps={pspair}
xp2 pd2 pref ptail ptail sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={adpair} as={aspair} pd={pdpair} ps={pspair}
rp1 pd1 0 {rload} noisy=0
rp2 pd2 0 {rload} noisy=0

* nfet pair at 0.9 V, since at 0.45 V its source would sit near ground with no room for a tail
vngate ngate 0 0.9 ac 1
vnref nref 0 0.9
intail ntail 0 {itail}
xn1 nd1 ngate ntail 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={adpair} as={aspair} pd={pdpair} ps={pspair}
xn2 nd2 nref ntail 0 sky130_fd_pr__nfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={adpair} as={aspair} pd={pdpair} ps={pspair}
rn1 vdd nd1 {rload} noisy=0
rn2 vdd nd2 {rload} noisy=0

.control
set noaskquit

* the chosen pair size from sizing.sp
set pair_width = 600
set pair_length = 0.25
set pair_fingers = 40
alterparam wpair = $pair_width
alterparam lpair = $pair_length
alterparam nfpair = $pair_fingers
reset

op
let value = @m.xp1.msky130_fd_pr__pfet_01v8[id] * 1e6
set pfet_id = "$&value"
let value = v(pgate)
set pfet_vin = "$&value"
let value = v(ptail) - v(pgate)
set pfet_vgs = "$&value"
let value = v(ptail) - v(pd1)
set pfet_vds = "$&value"
let value = @m.xp1.msky130_fd_pr__pfet_01v8[gm] * 1e3
set pfet_gm = "$&value"
let value = @m.xn1.msky130_fd_pr__nfet_01v8[id] * 1e6
set nfet_id = "$&value"
let value = v(ngate)
set nfet_vin = "$&value"
let value = v(ngate) - v(ntail)
set nfet_vgs = "$&value"
let value = v(nd1) - v(ntail)
set nfet_vds = "$&value"
let value = @m.xn1.msky130_fd_pr__nfet_01v8[gm] * 1e3
set nfet_gm = "$&value"
let value = v(ntail)
set nfet_vsb = "$&value"
destroy all

echo "polarity,frequency_hz,density_nv,flicker_nv,white_nv" > polarity.csv
echo "polarity,w_um,l_um,nf,id_ua,vin_v,vgs_v,vds_v,gm_ms,noise_uv,corner_khz" > polarity_summary.csv

* ngspice compares numbers only, so the polarity is picked by index
foreach side 1 2
  if $side = 1
    set polarity = pfet
    noise v(pd2, pd1) vpgate dec 20 1k 1meg 1
  else
    set polarity = nfet
    noise v(nd1, nd2) vngate dec 20 1k 1meg 1
  end
  let value = inoise_total * 1e6
  set noise_uv = "$&value"

  * gate-referred density, split into flicker and the rest
  setplot previous
  let gain_inverse = inoise_spectrum / onoise_spectrum
  if $side = 1
    let flicker = gain_inverse * sqrt(onoise.m.xp1.msky130_fd_pr__pfet_01v8.1overf^2 + onoise.m.xp2.msky130_fd_pr__pfet_01v8.1overf^2)
  else
    let flicker = gain_inverse * sqrt(onoise.m.xn1.msky130_fd_pr__nfet_01v8.1overf^2 + onoise.m.xn2.msky130_fd_pr__nfet_01v8.1overf^2)
  end
  let white = sqrt(inoise_spectrum^2 - flicker^2)

  * 1/f corner, interpolated in log-log where flicker first falls below the rest
  let ratio = flicker / white
  let corner_hz = 0
  let points = length(ratio)
  let index = 1
  while index < points
    if corner_hz = 0
      if ratio[index] <= 1
        let below = ln(ratio[index - 1])
        let above = ln(ratio[index])
        let step = ln(frequency[index] / frequency[index - 1])
        let corner_hz = frequency[index - 1] * exp(step * below / (below - above))
      end
    end
    let index = index + 1
  end
  let value = corner_hz / 1e3
  set corner_khz = "$&value"

  let index = 0
  while index < points
    let row_f = frequency[index]
    let row_density = inoise_spectrum[index] * 1e9
    let row_flicker = flicker[index] * 1e9
    let row_white = white[index] * 1e9
    echo "$polarity,$&row_f,$&row_density,$&row_flicker,$&row_white" >> polarity.csv
    let index = index + 1
  end

  if $side = 1
    echo "pfet,$pair_width,$pair_length,$pair_fingers,$pfet_id,$pfet_vin,$pfet_vgs,$pfet_vds,$pfet_gm,$noise_uv,$corner_khz" >> polarity_summary.csv
    echo "pfet pair: $noise_uv uVrms from 1 kHz to 1 MHz, 1/f corner $corner_khz kHz, vgs $pfet_vgs V at $pfet_vin V input"
  else
    echo "nfet,$pair_width,$pair_length,$pair_fingers,$nfet_id,$nfet_vin,$nfet_vgs,$nfet_vds,$nfet_gm,$noise_uv,$corner_khz" >> polarity_summary.csv
    echo "nfet pair: $noise_uv uVrms from 1 kHz to 1 MHz, 1/f corner $corner_khz kHz, vgs $nfet_vgs V at $nfet_vin V input, vsb $nfet_vsb V"
  end
  destroy all
end
rusage
.endc

.end
