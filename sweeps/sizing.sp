* Preamplifier input pair and mirror sizing for input-referred noise

* corner.spice in the working directory holds the .lib corner, .temp and the celsius and supply parameters
.include corner.spice

.param vref=0.45 tailcurrent=150u
.param wpair=600 lpair=0.25 wload=48 lload=8
.param rsource=10k cline=2p cin=4p cf=0.5p cwire=0.2p

* fingers of at most 15 um for the pair (even count) and 20 um for the mirror
.param nfpair={2*max(1, int(wpair/30 + 0.999))}
.param nfload={max(1, int(wload/20 + 0.999))}

* first stage with an ideal tail and the n-well tied to the common source
.subckt front inn inp out1 vdd vss
itail vdd tail {tailcurrent}
xm1 diode inn tail tail sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={int((nfpair+1)/2)*wpair/nfpair*0.29} as={int((nfpair+2)/2)*wpair/nfpair*0.29}
+ pd={2*int((nfpair+1)/2)*(wpair/nfpair+0.29)} ps={2*int((nfpair+2)/2)*(wpair/nfpair+0.29)}
xm2 out1 inp tail tail sky130_fd_pr__pfet_01v8 w={wpair} l={lpair} nf={nfpair}
+ ad={int((nfpair+1)/2)*wpair/nfpair*0.29} as={int((nfpair+2)/2)*wpair/nfpair*0.29}
+ pd={2*int((nfpair+1)/2)*(wpair/nfpair+0.29)} ps={2*int((nfpair+2)/2)*(wpair/nfpair+0.29)}
xm3 diode diode vss vss sky130_fd_pr__nfet_01v8 w={wload} l={lload} nf={nfload}
+ ad={int((nfload+1)/2)*wload/nfload*0.29} as={int((nfload+2)/2)*wload/nfload*0.29}
+ pd={2*int((nfload+1)/2)*(wload/nfload+0.29)} ps={2*int((nfload+2)/2)*(wload/nfload+0.29)}
xm4 out1 diode vss vss sky130_fd_pr__nfet_01v8 w={wload} l={lload} nf={nfload}
+ ad={int((nfload+1)/2)*wload/nfload*0.29} as={int((nfload+2)/2)*wload/nfload*0.29}
+ pd={2*int((nfload+1)/2)*(wload/nfload+0.29)} ps={2*int((nfload+2)/2)*(wload/nfload+0.29)}
.ends

vdd vdd 0 {supply}
vref ref 0 {vref}
vkelvin kelvin 0 {celsius + 273.15}

* open-loop stage, driven at the inverting (diode-side) gate
vinn inn ref 0 ac 1
xopen inn ref out1 vdd 0 front

* closed-loop channel as a cross-check of the noise-gain formula
* The reset switch is a noiseless 1 Tohm so that the summing node has a DC path without adding noise.
vpixel pixel 0 0 ac 1
rsource pixel line {rsource}
ccolumn line 0 {cline}
cinput line summing {cin}
cfeedback summing out {cf}
cwiring summing 0 {cwire}
rreset summing out 1e12 noisy=0
xclosed summing ref out1c vdd 0 front

* simple second stage, four mirror devices at four times the current so that out1c rests at the mirror's Vgs
isecond vdd out {2*tailcurrent}
xm5 out out1c 0 0 sky130_fd_pr__nfet_01v8 w={4*wload} l={lload} nf={4*nfload}
+ ad={int((4*nfload+1)/2)*wload/nfload*0.29} as={int((4*nfload+2)/2)*wload/nfload*0.29}
+ pd={2*int((4*nfload+1)/2)*(wload/nfload+0.29)} ps={2*int((4*nfload+2)/2)*(wload/nfload+0.29)}

.control
set noaskquit
if $?corner = 0
  set corner = unknown
end

* channel values, pushed into the netlist so that the formula and the closed loop agree
set rsource = 10e3
set cline = 2e-12
set cin = 4e-12
set cf = 0.5e-12
set cwire = 0.2e-12
alterparam rsource = $rsource
alterparam cline = $cline
alterparam cin = $cin
alterparam cf = $cf
alterparam cwire = $cwire
let pole = 1 / (2 * pi * $rsource * ($cline + $cin))
set pole = "$&pole"

* grids, the chosen pair and the mirror used while sweeping the pair
set lengths = ( 0.15 0.18 0.25 0.35 0.5 1.0 )
set widths = ( 10 20 40 80 150 300 600 1000 1500 2200 3200 4500 6500 9000 )
set mirror_lengths = ( 1.5 2 3 4 6 8 )
set mirror_ratios = ( 4 6 8 12 )
set chosen_width = 600
set chosen_length = 0.35
set pair_load_width = 48
set pair_load_length = 8

echo "corner,w_um,l_um,nf,vsg_v,vsd_pair_v,vsd_tail_v,gm_ms,cgate_pf,cp_pf,noise_gain,amp_uv,pair_uv,mirror_uv,source_uv,total_uv,closed_uv" > sizing.csv
echo "corner,w_um,l_um,nf,area_um2,vgs_v,vov_v,gm_ratio,vsd_pair_v,cp_pf,noise_gain,mirror_uv,pair_uv,source_uv,total_uv,closed_uv" > mirror.csv

foreach length $lengths
  foreach width $widths
    alterparam lpair = $length
    alterparam wpair = $width
    alterparam lload = $pair_load_length
    alterparam wload = $pair_load_width
    reset
    op

    * input device
    let value = v(xopen.tail) - v(ref)
    set vsg = "$&value"
    let value = v(xopen.tail) - v(xopen.diode)
    set vsd_pair = "$&value"
    let value = v(vdd) - v(xopen.tail)
    set vsd_tail = "$&value"
    let value = @m.xopen.xm1.msky130_fd_pr__pfet_01v8[gm] * 1e3
    set gm_ms = "$&value"
    let value = @m.xopen.xm1.msky130_fd_pr__pfet_01v8[nf]
    set nf = "$&value"
    * The BSIM4 cgg holds the intrinsic part only, so the overlaps are added.
    let value = (@m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgg] + @m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgso] + @m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgdo]) * 1e12
    set cgate_pf = "$&value"
    let value = v(kelvin)
    set kelvin = "$&value"

    * Both gates hang on the shared source node, so one input sees the two gate capacitances in series.
    let value = $cgate_pf / 2 + $cwire * 1e12
    set cp_pf = "$&value"
    let value = ($cin + $cf + $cp_pf * 1e-12) / $cin
    set noise_gain = "$&value"

    * source resistor filtered by the column line and input capacitor
    let value = 1e6 * sqrt(4 * boltz * $kelvin * $rsource * $pole * (atan(1e6 / $pole) - atan(1e3 / $pole)))
    set source_uv = "$&value"

    noise v(out1) vinn dec 20 1k 1meg 1
    let value = inoise_total * 1e6
    set amp_uv = "$&value"
    let value = 1e6 * sqrt(inoise_total.m.xopen.xm1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xopen.xm2.msky130_fd_pr__pfet_01v8^2)
    set pair_uv = "$&value"
    let value = 1e6 * sqrt(inoise_total.m.xopen.xm3.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xopen.xm4.msky130_fd_pr__nfet_01v8^2)
    set mirror_uv = "$&value"
    destroy all

    noise v(out) vpixel dec 20 1k 1meg
    let value = inoise_total * 1e6
    set closed_uv = "$&value"
    destroy all

    let value = sqrt($source_uv^2 + ($amp_uv * $noise_gain)^2)
    set total_uv = "$&value"
    echo "$corner,$width,$length,$nf,$vsg,$vsd_pair,$vsd_tail,$gm_ms,$cgate_pf,$cp_pf,$noise_gain,$amp_uv,$pair_uv,$mirror_uv,$source_uv,$total_uv,$closed_uv" >> sizing.csv
  end
end

* mirror sweep at the chosen pair, 25 to 400 um2 a device
foreach load_length $mirror_lengths
  foreach ratio $mirror_ratios
    let value = $load_length * $ratio
    set load_width = "$&value"
    let value = $load_width * $load_length
    set area = "$&value"
    * In ngspice 45 a continue here ends the inner foreach like a break, so the area limits are nested ifs.
    if $area >= 25
    if $area <= 400
      alterparam lpair = $chosen_length
      alterparam wpair = $chosen_width
      alterparam wload = $load_width
      alterparam lload = $load_length
      reset
      op

      let value = v(xopen.diode)
      set vgs = "$&value"
      let value = v(xopen.diode) - @m.xopen.xm3.msky130_fd_pr__nfet_01v8[vth]
      set vov = "$&value"
      let value = @m.xopen.xm3.msky130_fd_pr__nfet_01v8[gm] / @m.xopen.xm1.msky130_fd_pr__pfet_01v8[gm]
      set gm_ratio = "$&value"
      let value = v(xopen.tail) - v(xopen.diode)
      set vsd_pair = "$&value"
      let value = @m.xopen.xm3.msky130_fd_pr__nfet_01v8[nf]
      set nf = "$&value"
      let value = (@m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgg] + @m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgso] + @m.xopen.xm1.msky130_fd_pr__pfet_01v8[cgdo]) * 1e12
      set cgate_pf = "$&value"
      let value = v(kelvin)
      set kelvin = "$&value"

      let value = $cgate_pf / 2 + $cwire * 1e12
      set cp_pf = "$&value"
      let value = ($cin + $cf + $cp_pf * 1e-12) / $cin
      set noise_gain = "$&value"
      let value = 1e6 * sqrt(4 * boltz * $kelvin * $rsource * $pole * (atan(1e6 / $pole) - atan(1e3 / $pole)))
      set source_uv = "$&value"

      noise v(out1) vinn dec 20 1k 1meg 1
      let value = inoise_total * 1e6
      set amp_uv = "$&value"
      let value = 1e6 * sqrt(inoise_total.m.xopen.xm1.msky130_fd_pr__pfet_01v8^2 + inoise_total.m.xopen.xm2.msky130_fd_pr__pfet_01v8^2) * $noise_gain
      set pair_uv = "$&value"
      let value = 1e6 * sqrt(inoise_total.m.xopen.xm3.msky130_fd_pr__nfet_01v8^2 + inoise_total.m.xopen.xm4.msky130_fd_pr__nfet_01v8^2) * $noise_gain
      set mirror_uv = "$&value"
      destroy all

      noise v(out) vpixel dec 20 1k 1meg
      let value = inoise_total * 1e6
      set closed_uv = "$&value"
      destroy all

      let value = sqrt($source_uv^2 + ($amp_uv * $noise_gain)^2)
      set total_uv = "$&value"
      echo "$corner,$load_width,$load_length,$nf,$area,$vgs,$vov,$gm_ratio,$vsd_pair,$cp_pf,$noise_gain,$mirror_uv,$pair_uv,$source_uv,$total_uv,$closed_uv" >> mirror.csv
    end
    end
  end
end
rusage
.endc

.end
