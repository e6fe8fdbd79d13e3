# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp_bias.tcl

# device sizes as in the schematic (um); the diode is one finger of the core's tail
set diode_w 20;    set diode_l 1
set gate_w 4;      set gate_l 0.5;   set gate_nf 2
set pullup_w 0.42; set pullup_l 0.15
set inv_p_w 0.42;  set inv_p_l 8
set inv_n_w 0.5;   set inv_n_l 0.5
set hold_c 6

set gds_out build/layout/preamp_bias.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}

set width 15.0
set height 22.4

source [file join [file dirname [info script]] paint.tcl]

# helpers, all in um on the 5 nm grid

# place a kit device with its origin (the generator's centre) near (x, y), turned a quarter turn if asked;
# returns the origin as placed
proc device {name generator x y args} {
    set turn 0
    if {[lindex $args 0] eq "turned"} {set turn 1; set args [lrange $args 1 end]}
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    if {$turn} {rotate 90}
    lassign [box values] x1 y1 x2 y2
    move to [q [expr {$x - ($x2 - $x1) / 400.0}]]um [q [expr {$y - ($y2 - $y1) / 400.0}]]um
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

load preamp_bias
snap internal
drc off

# ---------------------------------------------------------------------------
# floorplan: substrate on the left with the hold capacitor above the nfets, n-well on the right
set lane_vss   {0.0 2.0}
set lane_ibias {3.02 3.52}
set lane_en    {5.5 6.0}
set lane_sleep {8.75 9.25}
set lane_vdda  [list [expr {$width - 2.0}] $width]
set lane_vbp   {12.12 12.62}
set track_ibias 2.4
set track_vbp   3.6
set track_en    4.6
set row_y 3.0
set well_x 9.2
proc mid {pair} {return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]}

# ---------------------------------------------------------------------------
# substrate taps along the bottom, on vss
tap p 0.5 0.5 8.0 1.1
foreach x {0.6 1.4} {
    via1 $x 0.8
    via2 $x 0.8
}

# reference path switch: sources on ibias, the shared drain on vbp, both gates joined above
lassign [device xgate sky130_fd_pr__nfet_01v8 4.06 $row_y w [expr {$gate_w / $gate_nf}] l $gate_l nf $gate_nf guard 0] gx gy
set gate_pitch [expr {$gate_l + 0.29}]
set gate_top [expr {$gy + $gate_w / $gate_nf / 2.0}]
foreach dx [list -$gate_pitch $gate_pitch] {via1 $gx+$dx $track_ibias}
rect m2 $gx-$gate_pitch $track_ibias-0.16 $gx+$gate_pitch $track_ibias+0.16
via2 [mid $lane_ibias] $track_ibias
via1 $gx $track_vbp
rect m1 $gx-$gate_pitch/2.0-0.23 $gate_top+0.16 $gx+$gate_pitch/2.0+0.23 $gate_top+0.39
rect m1 $gx-0.16 $gate_top+0.16 $gx+0.16 $track_en
via1 $gx $track_en

# sleep inverter, pull-down side: source to the taps on metal2, drain out to the sleep lane
lassign [device xinv_n sky130_fd_pr__nfet_01v8 7.6 $row_y w $inv_n_w l $inv_n_l nf 1 guard 0] nx ny
set inv_n_source [expr {$nx - 0.395}]
set inv_n_drain [expr {$nx + 0.395}]
via1 $inv_n_source $ny
rect m2 $inv_n_source-0.16 0.8 $inv_n_source+0.16 $ny
via1 $inv_n_source 0.8
via1 $inv_n_drain $ny
rect m2 $inv_n_drain $ny-0.16 [mid $lane_sleep] $ny+0.16
via2 [mid $lane_sleep] $ny
rect m1 $nx-0.16 $ny+$inv_n_w/2.0+0.16 $nx+0.16 $track_en
via1 $nx $track_en

# ---------------------------------------------------------------------------
# n-well on vdda: a tap strip along the right edge, the diode beside it, the two small pfets left of the diode
set well_tap_x [expr {$width - 1.2}]
rect nwell $well_x 0.3 $width-0.3 $height-0.3
tap n $well_tap_x 0.5 $well_tap_x+0.6 $height-0.5
foreach y {1.0 1.8} {
    via1 $well_tap_x+0.3 $y
    via2 $well_tap_x+0.3 $y
}

# reference diode, one finger as the tail's, drain and gate joined at both ends
# Its lower end is fixed, and the other devices reach vdda at the tap and vbp on the lane, so its width can change
# without rewiring.
set tap_middle [expr {$well_tap_x + 0.3}]
lassign [device xdiode sky130_fd_pr__pfet_01v8 [expr {$well_tap_x - 1.43}] [expr {1.005 + $diode_w / 2.0}] w $diode_w l $diode_l nf 1 guard 0] dx dy
set diode_drain [expr {$dx - 0.645}]
set diode_source [expr {$dx + 0.645}]
set diode_pad [expr {$dy + $diode_w / 2.0 + 0.32}]
foreach side {1 -1} {
    set pad [expr {$dy + $side * ($diode_w / 2.0 + 0.32)}]
    rect m1 $diode_drain-0.115 $pad-$side*0.5 $dx $pad+$side*0.115
}
for {set y [expr {$dy - $diode_w / 2.0 + 2.0}]} {$y < $dy + $diode_w / 2.0} {set y [expr {$y + 8.0}]} {
    rect m1 $diode_source-0.115 $y-0.25 $tap_middle+0.145 $y+0.25
}
via1 $diode_drain $track_vbp
rect m2 $gx $track_vbp-0.16 $diode_drain $track_vbp+0.16

# sleep inverter, pull-up side: turned so that its 8 um length runs up the well; source below, drain above
set inv_p_x [expr {$well_x + 1.0}]
lassign [device xinv_p sky130_fd_pr__pfet_01v8 $inv_p_x 9.5 turned w $inv_p_w l $inv_p_l nf 1 guard 0] px py
set inv_p_half [expr {$inv_p_l / 2.0 + 0.145}]
set inv_p_bar [expr {$inv_p_w / 2.0 + 0.32}]
via1 $px $py-$inv_p_half
rect m2 $px $py-$inv_p_half-0.16 $tap_middle $py-$inv_p_half+0.16
via1 $tap_middle $py-$inv_p_half
via1 $px $py+$inv_p_half
rect m2 [mid $lane_sleep] $py+$inv_p_half-0.16 $px $py+$inv_p_half+0.16
via2 [mid $lane_sleep] $py+$inv_p_half
rect m1 $px-$inv_p_bar-0.115 $track_en-0.16 $px-$inv_p_bar+0.115 $py
via1 $px-$inv_p_bar $track_en
rect m2 $gx $track_en-0.16 $px-$inv_p_bar $track_en+0.16
via2 [mid $lane_en] $track_en

# vbp pull-up above, its gate on the inverter's gate bar; source over the top to the tap, drain to the vbp lane
set pullup_x [expr {$px + $inv_p_bar}]
set pullup_y [expr {$py + $inv_p_l / 2.0 + 1.4}]
lassign [device xpullup sky130_fd_pr__pfet_01v8 $pullup_x $pullup_y w $pullup_w l $pullup_l nf 1 guard 0] ux uy
rect m1 $ux-0.115 $py $ux+0.115 $uy-0.415
via1 $ux-0.22 $uy
rect m2 $ux-0.38 $uy $ux-0.06 $uy+1.0
rect m2 $ux-0.38 $uy+0.84 $tap_middle $uy+1.16
via1 $tap_middle $uy+1.0
set pullup_link [expr {$ux + 0.6}]
rect m1 $ux+0.105 $uy-0.2 $diode_drain+0.115 $uy+0.2
via1 $pullup_link $uy
via2 $pullup_link $uy
rect m3 $pullup_link-0.25 $uy-0.25 [lindex $lane_vbp 1] $uy+0.25

# the unused upper gate contact's pad is grown to the metal1 minimum area
rect m1 $ux-0.145 $uy+0.415 $ux+0.145 $uy+0.76

# ---------------------------------------------------------------------------
# hold capacitor on sleep, its bottom plate on the vss lane; the top plate reaches the sleep lane on metal4
set hold_y [expr {$height - 7.6}]
lassign [device xsleep_hold sky130_fd_pr__cap_mim_m3_1 3.93 [expr {$hold_y + 3.2}] w $hold_c l $hold_c] hx hy
rect m3 [lindex $lane_vss 0] 0 [lindex $lane_vss 1] $hold_y+0.1
set hold_link [expr {$hy + 3.2 + 0.55}]
rect m4 $hx+1.2 $hy+2.0 $hx+2.0 $hold_link+0.25
rect m4 $hx+1.2 $hold_link-0.25 [lindex $lane_sleep 1] $hold_link+0.25
via3 [mid $lane_sleep] $hold_link

# lanes down to the pins
rect m3 [lindex $lane_sleep 0] $row_y-0.25 [lindex $lane_sleep 1] $height
rect m3 [lindex $lane_vbp 0] [expr {min($diode_pad, $uy)}]-0.25 [lindex $lane_vbp 1] $height
via1 [mid $lane_vbp] $diode_pad
via2 [mid $lane_vbp] $diode_pad
rect m3 [lindex $lane_ibias 0] 0 [lindex $lane_ibias 1] $track_ibias
rect m3 [lindex $lane_en 0] 0 [lindex $lane_en 1] $track_en
rect m3 [lindex $lane_vdda 0] 0 [lindex $lane_vdda 1] 2.1

# ---------------------------------------------------------------------------
# pins: supplies, ibias and en on the bottom edge, sleep left of vbp on the top edge
pin vdda m3 [lindex $lane_vdda 0] 0 [lindex $lane_vdda 1] 1.0 1
pin vss m3 [lindex $lane_vss 0] 0 [lindex $lane_vss 1] 1.0 2
pin ibias m3 [lindex $lane_ibias 0] 0 [lindex $lane_ibias 1] 1.0 3
pin en m3 [lindex $lane_en 0] 0 [lindex $lane_en 1] 1.0 4
pin vbp m3 [lindex $lane_vbp 0] $height-1.0 [lindex $lane_vbp 1] $height 5
pin sleep m3 [lindex $lane_sleep 0] $height-1.0 [lindex $lane_sleep 1] $height 6

puts "bias: $width x $height um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
