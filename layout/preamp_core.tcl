# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp_core.tcl

# device sizes, total W a device as in the schematics (um)
set tail_w 300;    set tail_l 1;     set tail_nf 15
set source_w 400;  set source_l 1;   set source_nf 20
set pair_w 600;    set pair_l 0.25;  set pair_nf 20
set mirror_w 96;   set mirror_l 16;  set mirror_units 12
set gain_w 40;     set gain_l 1;     set gain_nf 4
set sleep_w 1;     set sleep_l 0.15
set reset_w 0.42;  set reset_l 8
set fast_w 0.42;   set fast_l 3
set select4_w 1;   set select2_w 2;  set switch_l 0.15
set tie_n_w 0.42;  set tie_p_w 0.84
set logic_n_w 0.42; set logic_p_w 0.84; set logic_l 0.15
set unit_w 12.2;   set unit_l 20
set miller_w 24.0; set miller_top_w 23.8; set miller_l 80
set null_w 1.41;   set null_l 3.1

set gds_out build/layout/preamp_core.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}

set width 32.0

source [file join [file dirname [info script]] paint.tcl]

# helpers, all in um on the 5 nm grid

proc ring {kind x1 y1 x2 y2 t} {
    tap $kind $x1 $y1 $x2 $y1+$t
    tap $kind $x1 $y2-$t $x2 $y2
    tap $kind $x1 $y1 $x1+$t $y2
    tap $kind $x2-$t $y1 $x2 $y2
}

proc note {name layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {set $v [q [expr [set $v]]]}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# place a kit device with its lower left corner at (x, y); returns its centre
proc device {name generator x y args} {
    set x [q [expr $x]]; set y [q [expr $y]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
}

# the same, turned a quarter turn so that the channel length runs vertically; returns its lower left corner
proc turned {name generator x y args} {
    set x [q [expr $x]]; set y [q [expr $y]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    rotate 90
    lassign [box values] x1 y1
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
}

# finger pitch, and the x of source/drain strip k of a centred device
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {set l 0.185}
    return [expr {$l + 0.29}]
}
proc strip {cx l nf k} {
    return [q [expr {$cx + ($k - $nf / 2.0) * [pitch $l $nf]}]]
}
proc finger {cx l nf j} {
    return [q [expr {$cx + ($j + 0.5 - $nf / 2.0) * [pitch $l $nf]}]]
}
proc mos_width {type l nf} {
    set extra [expr {$type eq "pfet" ? 0.94 : 0.58}]
    return [expr {($nf - 1) * [pitch $l $nf] + $l + $extra}]
}
proc mid {pair} {return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]}

load preamp_core
snap internal
drc off

# ---------------------------------------------------------------------------
# Floorplan, bottom up: the MIM array (vin edge), the switch band (reset and gain switches, gain logic), the
# input pair, the nfets, the Miller capacitor and the pfets, with vdda, vss and every control on the op-amp's
# edge (the top here).
#
# Vertical lanes, x from the left edge. They run on metal3 over the devices and on metal2 under the Miller
# capacitor, whose plates take metal3 to metal5 across nearly the whole width. No control lane reaches below
# the switch band.
set lane_rst   {0.3 0.7};   # rst, top edge to the reset switch and the gain logic, over the op-amp
set lane_vdda  {1.1 2.4};   # vdda, metal3 pin over the pfets' metal2 supply strap
set lane_d1    {1.9 2.5};   # d1, pair to the mirror
set lane_logic {2.9 3.3};   # vdda for the gain logic, top edge to the pair's top, then across it on metal2
set trunk_inn  {3.2 4.2};   # inn, metal4, array to the pair's gate and the reset switch
set plane_vss  {4.6 18.0};  # vss, the nfets to the top edge
set lane_vdda_pair {7.0 7.4}; # vdda for the gain logic, on down over the pair, clear of rst and the inn trunk
set lane_ring  {11.2 12.2}; # vss, the nfets' ring down over the pair to the switch band's taps
set lane_g4    {19.0 19.4}; # g4, top edge to the pair's top, then across the op-amp's lanes on metal2
set lane_g2    {20.2 20.6}; # g2, the same beside g4
set lane_amp   {23.9 24.9}; # amp, second stage to the Miller capacitor and the top edge
set lane_vref  {25.3 25.8}; # vref, top edge to the pair's gate
set lane_x1    {26.2 26.8}; # x1, pair to the mirror, the second stage, the nulling resistor and the sleep switch
set lane_tail  {27.2 28.0}; # tail, tail pfet to the pair's sources and well
set lane_sleep {28.4 28.8}; # sleep, top edge to the sleep switch
set lane_out   {29.4 29.9}; # out, top edge to the switch band, 2 um from the next column's rst lane
set lane_g4_pair {30.3 30.7}; # g4, on down over the pair, off its summing-node gates, to its gate track
set lane_g2_pair {31.1 31.5}; # g2, the same beside it

# Beside the array. vin's link passes the mode units' rows on the left, under inn's link, and n4, n2 and out
# rise past the upper Cin rows on the right, clear of every control lane. n4 keeps to the inner side, next to
# vin's contacts, and n2 runs over out, since n4 alone of the three is on inn in gain 4.
set link_vin   {0.3 0.78};   # vin, metal3, lower Cin rows to the upper ones
set link_inn   {0.33 0.83};  # inn, metal4 over vin's link, Cf to the upper Cin rows
set link_guard {1.25 1.55};  # vin, metal4, between inn's link and the gain-2 unit beside it
set lane_n4    {30.35 30.65}; # n4, metal4, the gain-4 unit's row to the switch band
set lane_n2    {31.2 31.5};   # n2, metal4 over out, the gain-2 units' row to the switch band
set lane_feed  {31.15 31.65}; # out, metal3, the lower middle row to the switch band

# ---------------------------------------------------------------------------
# Feedback capacitors: six rows of two equal units. Cf and the three mode units fill the two middle rows, Cf and
# the gain-4 unit on one diagonal and the two gain-2 units on the other, so that Cf + Cf4 and all four units share
# the centroid of the eight Cin units and a linear gradient leaves the gains of 4 and 2 exact. Cf alone sits half
# a unit off it, as near as a single unit can. The middle rows' bottom plates are all on out, so each row pair
# keeps one metal3 plate.
set array_x 1.95
set array_y 1.0
set cell_w [expr {$unit_w + 1.86}]
set cell_h [expr {$unit_l + 0.4}]
set row_pitch [expr {$cell_h + 1.5}]
set array_rows {{xcin1 xcin2} {xcin3 xcin4} {xcf xcf2a} {xcf2b xcf4} {xcin5 xcin6} {xcin7 xcin8}}
set row 0
foreach names $array_rows {
    set y [expr {$array_y + $row * $row_pitch}]
    foreach name $names column {0 1} {
        set x [expr {$array_x + $column * $cell_w}]
        device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $unit_w l $unit_l
        # capm sits 0.2 um inside the cell on the left, bottom and top; the bottom plate's contact is on the right
        set plate($name) [list [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 0.2 + $unit_w}] [expr {$y + 0.2 + $unit_l}]]
        set cell($name) [list $x $y [expr {$x + $cell_w}] [expr {$y + $cell_h}]]
    }
    incr row
}
proc plate_mid {name} {global plate; lassign $plate($name) x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}]}
proc row_y {row} {global array_y row_pitch; return [expr {$array_y + $row * $row_pitch}]}
proc row_top {row} {global cell_h; return [expr {[row_y $row] + $cell_h}]}
proc gap_mid {row} {return [expr {[row_top $row] + 0.75}]}
set array_right [lindex $cell(xcin2) 2]
set array_top [row_top 5]

# bottom plates: vin on rows 0-1 and 4-5, out on rows 2-3, each row pair joined across its gap
foreach low {0 2 4} {
    rect m3 $array_x [row_top $low] $array_right [row_y [expr {$low + 1}]]
}
rect m3 [lindex $link_vin 0] [row_y 1] $array_x [row_top 1]
rect m3 [lindex $link_vin 0] [row_y 4] $array_x [row_top 4]
rect m3 {*}[lrange $link_vin 0 0] [row_y 1] [lindex $link_vin 1] [row_top 4]

# vin pin from the bottom left unit
set vin_x [plate_mid xcin1]
pin vin m3 $vin_x-1 0 $vin_x+1 $array_y+0.5 3

# top plates on inn: a column through each gap of the Cin row pairs and a bar across it, Cf down into the
# lower pair, and Cf to the upper pair by the left link
set top_inset 0.195
proc plate_column {x low high} {
    global plate top_inset
    rect m4 $x-0.5 [lindex $plate($low) 3]-$top_inset $x+0.5 [lindex $plate($high) 1]+$top_inset
}
foreach {low high} {xcin1 xcin3 xcin2 xcin4 xcin5 xcin7 xcin6 xcin8 xcin3 xcf} {
    plate_column [plate_mid $low] $low $high
}
foreach row {0 4} {low high} {xcin1 xcin2 xcin5 xcin6} {
    rect m4 [plate_mid $low]-0.5 [gap_mid $row]-0.3 [plate_mid $high]+0.5 [gap_mid $row]+0.3
}
set link_low [expr {[lindex $plate(xcf) 3] - 2.0}]
set link_high [expr {[lindex $plate(xcin5) 1] + 2.0}]
rect m4 {*}[lrange $link_inn 0 0] $link_low-0.3 [lindex $plate(xcf) 0]+1.0 $link_low+0.3
rect m4 {*}[lrange $link_inn 0 0] $link_low-0.3 [lindex $link_inn 1] $link_high+0.3
rect m4 {*}[lrange $link_inn 0 0] $link_high-0.3 [lindex $plate(xcin5) 0]+1.0 $link_high+0.3

# The link passes the upper gain-2 unit, whose plate is on out in gain 8 and so across Cf, so a vin guard runs
# between them, tied to vin's bridge in the upper pair below inn's stub.
set guard_top [expr {[row_y 4] + 1.5}]
rect m4 [lindex $link_guard 0] [row_y 3]-0.5 [lindex $link_guard 1] $guard_top
via3 [mid $link_guard] $guard_top-0.4

# inn labelled on Cf's plate
set cf_x [plate_mid xcf]
pin inn m4 $cf_x-0.3 [lindex $plate(xcf) 1]+5.0 $cf_x+0.3 [lindex $plate(xcf) 1]+6.0 5

# The gain-2 units meet across the middle gap near the column boundary, short of Cf's plate. n2 leaves its
# lower unit through the same gap and n4 its unit through the next, each at the right end, to its lane.
set edge_x [expr {[lindex $plate(xcf2b) 2] - $top_inset - 0.6}]
set start_x [expr {[lindex $plate(xcf2a) 0] + $top_inset + 0.6}]
set right_x [expr {[lindex $plate(xcf4) 2] - $top_inset - 0.6}]
rect m4 $edge_x-0.5 [gap_mid 2]-0.3 $edge_x+0.5 [lindex $plate(xcf2b) 1]+$top_inset
rect m4 $edge_x-0.5 [gap_mid 2]-0.3 $start_x+0.5 [gap_mid 2]+0.3
rect m4 $start_x-0.5 [lindex $plate(xcf2a) 3]-$top_inset $start_x+0.5 [gap_mid 2]+0.3
rect m4 $right_x-0.5 [lindex $plate(xcf2a) 3]-$top_inset $right_x+0.5 [gap_mid 2]+0.3
rect m4 $right_x-0.5 [gap_mid 2]-0.3 [lindex $lane_n2 1] [gap_mid 2]+0.3
rect m4 $right_x-0.5 [lindex $plate(xcf4) 3]-$top_inset $right_x+0.5 [gap_mid 3]+0.3
rect m4 $right_x-0.5 [gap_mid 3]-0.3 [lindex $lane_n4 1] [gap_mid 3]+0.3
note n2 m4 $edge_x-0.3 [gap_mid 2]-0.3 $edge_x+0.3 [gap_mid 2]+0.3
note n4 m4 [lindex $lane_n4 0] [gap_mid 3]+1.0 [lindex $lane_n4 1] [gap_mid 3]+2.0

# out from the lower middle row to its lane
rect m3 $array_right [row_y 2]+2.0 [lindex $lane_feed 1] [row_top 2]-2.0

# ---------------------------------------------------------------------------
# Switch band over the array. From the bottom: a substrate tap strip, the out, n4 and n2 tracks on metal2,
# the switches with their gates on top, six gate tracks on metal2, and the gain logic. Every switch takes
# out, n2 and n4 from below and its gate from above, so that no control line runs beside a plate node. inn
# drops from each switch straight onto the upper Cin units' plates on metal4.
set band_y [expr {$array_top + 1.2}]
set track_out [expr {$band_y + 1.9}]
set track_n4 [expr {$track_out + 0.8}]
set track_n2 [expr {$track_n4 + 1.2}]
set switch_y [expr {$track_n2 + 1.0}]
tap p 4.6 $band_y 29.0 $band_y+0.6
via1 [mid $lane_ring] $band_y+0.3
via2 [mid $lane_ring] $band_y+0.3

# a single-finger device with its diffusion's bottom at y: its left and right strips, its gate pad's centre and
# the pad's top. nfets and pfets with the same x line up their strips. The offsets are the kit generator's for one
# finger with a single gate contact.
proc single {name type x y w l {contact top}} {
    set top [expr {$contact eq "top"}]
    if {$type eq "nfet"} {
        set cell_x $x
        set cell_y [expr {$y - ($top ? 0.13 : 0.44)}]
    } else {
        set cell_x [expr {$x - 0.18}]
        set cell_y [expr {$y - ($top ? 0.31 : 0.5)}]
    }
    device $name sky130_fd_pr__${type}_01v8 $cell_x $cell_y w $w l $l nf 1 guard 0 topc $top botc [expr {!$top}]
    set left [expr {$x + 0.145}]
    set right [expr {$x + 0.435 + $l}]
    set pad_x [expr {$x + 0.29 + $l / 2.0}]
    if {$top} {
        set pad_top [expr {$y + $w + ($type eq "nfet" ? 0.39 : 0.435)}]
    } else {
        set pad_top [expr {$cell_y + ($type eq "nfet" ? 0.28 : 0.295)}]
    }
    return [list $left $right $pad_x $pad_top]
}

# a strip down from its diffusion at y_dev to a metal2 track at y
proc strip_down {x y y_dev} {
    rect m1 $x-0.115 $y $x+0.115 $y_dev+0.1
    via1 $x $y
}
# a strip up from its diffusion's top to a metal2 track at y
proc strip_up {x y y_top} {
    rect m1 $x-0.115 $y_top-0.1 $x+0.115 $y
    via1 $x $y
}
# inn: a strip's stack to metal4 under its diffusion, and a stub onto the Cin plates below
proc inn_drop {x} {
    global switch_y array_top
    set y [expr {$switch_y - 0.45}]
    via1 $x $y
    via2 $x $y
    via3 $x $y
    rect m4 $x-0.25 $array_top-1.0 $x+0.25 $y
}
# a gate pad up to its track
proc gate_up {x pad_top track} {
    rect m1 $x-0.145 $pad_top-0.1 $x+0.145 $track
    via1 $x $track
}

# switches, left to right: the two reset switches (inn, out), the gain-4 select (inn, n4) and tie nfet
# (n4, out), the two tie pfets in a well of their own with its tap, the gain-2 tie nfet (n2, out) and select
# (n2, inn)
set reset_x 5.0
lassign [single xreset nfet $reset_x $switch_y $reset_w $reset_l] reset_inn reset_out reset_gate reset_pad
lassign [single xreset_fast nfet 13.9 $switch_y $fast_w $fast_l] fast_out fast_inn fast_gate fast_pad
lassign [single xsel4 nfet 17.78 $switch_y $select4_w $switch_l] sel4_inn sel4_n4 sel4_gate sel4_pad
lassign [single xtie4n nfet 18.81 $switch_y $tie_n_w $switch_l] tie4n_n4 tie4n_out tie4n_gate tie4n_pad
lassign [single xtie4p pfet 20.08 $switch_y $tie_p_w $switch_l] tie4p_n4 tie4p_out tie4p_gate tie4p_pad
lassign [single xtie2p pfet 21.08 $switch_y $tie_p_w $switch_l] tie2p_out tie2p_n2 tie2p_gate tie2p_pad
lassign [single xtie2n nfet 23.05 $switch_y $tie_n_w $switch_l] tie2n_n2 tie2n_out tie2n_gate tie2n_pad
lassign [single xsel2 nfet 24.08 $switch_y $select2_w $switch_l] sel2_n2 sel2_inn sel2_gate sel2_pad
set tie_well {19.9 22.68}
set tie_tap_x 22.29
rect nwell [lindex $tie_well 0] $switch_y-0.31 [lindex $tie_well 1] $switch_y+[expr {$tie_p_w + 0.5}]
tap n $tie_tap_x-0.21 $switch_y $tie_tap_x+0.21 $switch_y+$tie_p_w
via1 $tie_tap_x $switch_y+$tie_p_w/2.0
via2 $tie_tap_x $switch_y+$tie_p_w/2.0

# inn: the weak reset switch to the trunk, the fast one and the gain-4 select by one drop, the gain-2 select
set reset_cy [expr {$switch_y + $reset_w / 2.0}]
via1 $reset_inn $reset_cy
rect m2 [mid $trunk_inn] $reset_cy-0.16 $reset_inn $reset_cy+0.16
via2 [mid $trunk_inn] $reset_cy
via3 [mid $trunk_inn] $reset_cy
foreach x [list $fast_inn $sel4_inn] {rect m1 $x-0.115 $switch_y-0.62 $x+0.115 $switch_y+0.1}
rect m1 $fast_inn-0.115 $switch_y-0.62 $sel4_inn+0.115 $switch_y-0.28
inn_drop [expr {($fast_inn + $sel4_inn) / 2.0}]
rect m1 $sel2_inn-0.115 $switch_y-0.62 $sel2_inn+0.115 $switch_y+0.1
inn_drop $sel2_inn

# out, n2 and n4 tracks, from the lanes beside the array
foreach x [list $reset_out $fast_out $tie4n_out $tie4p_out $tie2p_out $tie2n_out] {strip_down $x $track_out $switch_y}
foreach x [list $tie2p_n2 $tie2n_n2 $sel2_n2] {strip_down $x $track_n2 $switch_y}
foreach x [list $sel4_n4 $tie4n_n4 $tie4p_n4] {strip_down $x $track_n4 $switch_y}
rect m2 $reset_out-0.16 $track_out-0.2 [mid $lane_feed]+0.185 $track_out+0.2
rect m2 $tie2p_n2-0.16 $track_n2-0.2 [mid $lane_n2]+0.185 $track_n2+0.2
rect m2 $sel4_n4-0.16 $track_n4-0.2 [mid $lane_n4]+0.185 $track_n4+0.2
rect m3 [lindex $lane_feed 0] [row_y 2]+2.0 [lindex $lane_feed 1] $track_out
via2 [mid $lane_feed] $track_out
rect m4 [lindex $lane_n2 0] [gap_mid 2]-0.3 [lindex $lane_n2 1] $track_n2
via3 [mid $lane_n2] $track_n2
via2 [mid $lane_n2] $track_n2
rect m4 [lindex $lane_n4 0] [gap_mid 3]-0.3 [lindex $lane_n4 1] $track_n4
via3 [mid $lane_n4] $track_n4
via2 [mid $lane_n4] $track_n4
via2 [mid $lane_out] $track_out

# gate tracks, bottom up
set gate_y [expr {$switch_y + 2.9}]
foreach net {g4b g4 g2 g2b rst_fast rst} {
    set control_y($net) $gate_y
    set gate_y [expr {$gate_y + 0.7}]
}
gate_up $reset_x+0.61 $reset_pad $control_y(rst)
gate_up [expr {$fast_inn - 0.45}] $fast_pad $control_y(rst_fast)
gate_up $sel4_gate $sel4_pad $control_y(g4)
gate_up $tie4n_gate $tie4n_pad $control_y(g4b)
gate_up $tie4p_gate $tie4p_pad $control_y(g4)
gate_up $tie2p_gate $tie2p_pad $control_y(g2)
gate_up $tie2n_gate $tie2n_pad $control_y(g2b)
gate_up $sel2_gate $sel2_pad $control_y(g2)

# ---------------------------------------------------------------------------
# Gain logic: g4b and g2b for the tie nfets, and rst_fast = rst and (g4 or g2) by an OAI21 and an inverter.
# Six columns of an nfet under a pfet with their gates joined between them; outputs leave by metal2 from the
# nfet's drain below to the pfet's above, and every input and output reaches its gate track by metal3.
set logic_x 13.2
set logic_pitch 1.9
set logic_base [expr {$control_y(rst) + 0.55}]
set jumper_n [expr {$logic_base + 1.0}]
set out_n [expr {$logic_base + 1.55}]
set logic_y [expr {$logic_base + 1.95}]
set logic_p [expr {$logic_y + 1.58}]
set logic_gate_y [expr {$logic_y + 0.98}]
set out_p [expr {$logic_y + 2.82}]
set jumper_p [expr {$logic_y + 3.385}]
set rail_p [expr {$logic_y + 3.785}]
set logic_top [expr {$logic_y + 4.585}]
set logic_end [expr {$logic_x + 5 * $logic_pitch + 1.1}]

# columns: gate, then the nfet's and the pfet's left and right nets
set columns {
    g4  xinv4n  vss      g4b      xinv4p  vdda     g4b
    g4  xoai_n4 vss      oai_mid  xoai_p4 oai_pmid rst_fast_b
    rst xoai_n1 oai_mid  rst_fast_b xoai_p1 rst_fast_b vdda
    rst_fast_b xfast_n vss rst_fast xfast_p vdda rst_fast
    g2  xoai_n2 oai_mid  vss      xoai_p2 vdda     oai_pmid
    g2  xinv2n  vss      g2b      xinv2p  vdda     g2b
}
set index 0
foreach {gate nname nleft nright pname pleft pright} $columns {
    set x [expr {$logic_x + $index * $logic_pitch}]
    set column_x($index) $x
    lassign [single $nname nfet $x $logic_y $logic_n_w $logic_l] left right pad_x npad
    lassign [single $pname pfet $x $logic_p $logic_p_w $logic_l bottom] - - - ppad
    rect m1 $pad_x-0.145 $npad-0.23 $pad_x+0.145 $ppad
    foreach side {left right} {
        set strip [set $side]
        set net [set n$side]
        if {$net eq "vss"} {
            rect m1 $strip-0.115 $logic_base+0.3 $strip+0.115 $logic_y+0.1
        } elseif {$net eq "oai_mid"} {
            strip_down $strip $jumper_n $logic_y
        } else {
            strip_down $strip $out_n $logic_y
        }
        set net [set p$side]
        if {$net eq "vdda"} {
            rect m1 $strip-0.115 $logic_p+$logic_p_w-0.1 $strip+0.115 $rail_p+0.2
        } elseif {$net eq "oai_pmid"} {
            strip_up $strip $jumper_p $logic_p+$logic_p_w
        } else {
            strip_up $strip $out_p $logic_p+$logic_p_w
        }
    }
    incr index
}
rect nwell $logic_x-0.7 $logic_p-0.5 $logic_end+0.2 $logic_top
tap n $logic_x-0.5 $rail_p $logic_end $rail_p+0.6
tap p [lindex $lane_ring 0]+0.2 $logic_base $logic_end $logic_base+0.6
via1 [mid $lane_ring] $logic_base+0.3
via2 [mid $lane_ring] $logic_base+0.3

# shared gates, and the inputs from their tracks
proc column_strip {index side} {
    global column_x
    return [expr {$column_x($index) + ($side eq "left" ? 0.145 : 0.585)}]
}
foreach {lead trail} {0 1 4 5} {
    rect m1 $column_x($lead)+0.22 $logic_gate_y-0.145 $column_x($trail)+0.51 $logic_gate_y+0.145
}
foreach {index net} {0 g4 2 rst 4 g2} {
    set x [expr {$column_x($index) - 0.45}]
    rect m1 $x-0.16 $logic_gate_y-0.145 $column_x($index)+0.51 $logic_gate_y+0.145
    via1 $x $logic_gate_y
    via2 $x $logic_gate_y
    rect m3 $x-0.25 $control_y($net)-0.25 $x+0.25 $logic_gate_y
    via2 $x $control_y($net)
}

# outputs: nfet drain to pfet drain, and down to the gate tracks
foreach {index net} {0 g4b 3 rst_fast 5 g2b} {
    set x [column_strip $index right]
    rect m2 $x-0.16 $out_n $x+0.16 $out_p
    via2 $x $out_n
    rect m3 $x-0.25 $control_y($net)-0.25 $x+0.25 $out_n
    via2 $x $control_y($net)
}

# rst_fast_b: the OAI21's nfet drain and its two pfets' drains, on to the inverter's gate
set x [column_strip 2 right]
set left [column_strip 2 left]
rect m2 $x-0.16 $out_n $x+0.16 $logic_gate_y+0.16
rect m2 $left-0.16 $logic_gate_y-0.16 $x+0.16 $logic_gate_y+0.16
rect m2 $left-0.16 $logic_gate_y-0.16 $left+0.16 $out_p
rect m1 [column_strip 1 right]-0.16 $out_p-0.16 $left+0.16 $out_p+0.16
set x [expr {$column_x(3) - 0.45}]
rect m2 $left $logic_gate_y-0.16 $x+0.16 $logic_gate_y+0.16
rect m1 $x-0.16 $logic_gate_y-0.145 $column_x(3)+0.51 $logic_gate_y+0.145
via1 $x $logic_gate_y

# the OAI21's series nodes
rect m2 [column_strip 1 right]-0.16 $jumper_n-0.16 [column_strip 4 left]+0.16 $jumper_n+0.16
rect m2 [column_strip 1 left]-0.16 $jumper_p-0.16 [column_strip 4 right]+0.16 $jumper_p+0.16

# vdda from its lane to the logic's well tap, and on down to the tie pfets' well
set vdda_y [expr {$rail_p + 0.3}]
via2 [mid $lane_vdda_pair] $vdda_y
rect m2 [mid $lane_vdda_pair] $vdda_y-0.2 $logic_x $vdda_y+0.2
foreach x [list [expr {$logic_x - 0.35}] $tie_tap_x] {via1 $x $vdda_y}
via2 $tie_tap_x $vdda_y
rect m3 $tie_tap_x-0.25 $switch_y+$tie_p_w/2.0 $tie_tap_x+0.25 $vdda_y

# rst from its lane, g4 and g2 from theirs, along their tracks
rect m2 [mid $lane_rst] $control_y(rst)-0.16 [expr {$column_x(2) - 0.45}] $control_y(rst)+0.16
via2 [mid $lane_rst] $control_y(rst)
rect m2 [expr {$column_x(0) - 0.45}] $control_y(g4)-0.16 [mid $lane_g4_pair] $control_y(g4)+0.16
rect m2 [expr {$column_x(4) - 0.45}] $control_y(g2)-0.16 [mid $lane_g2_pair] $control_y(g2)+0.16
via2 [mid $lane_g4_pair] $control_y(g4)
via2 [mid $lane_g2_pair] $control_y(g2)
rect m2 [column_strip 0 right] $control_y(g4b)-0.16 $tie4n_gate $control_y(g4b)+0.16
rect m2 [column_strip 5 right] $control_y(g2b)-0.16 $tie2n_gate $control_y(g2b)+0.16
rect m2 [expr {$fast_inn - 0.45}] $control_y(rst_fast)-0.16 [column_strip 3 right] $control_y(rst_fast)+0.16
note rst_fast m2 [expr {$fast_inn - 0.45}] $control_y(rst_fast)-0.16 [column_strip 3 right] $control_y(rst_fast)+0.16
note g4b m2 [column_strip 0 right] $control_y(g4b)-0.16 $tie4n_gate $control_y(g4b)+0.16
note g2b m2 [column_strip 5 right] $control_y(g2b)-0.16 $tie2n_gate $control_y(g2b)+0.16

# inn trunk from the top units up to the pair
set trunk_y1 [expr {[lindex $plate(xcin7) 3] - 3.0}]

# ---------------------------------------------------------------------------
# input pair: four rows, ABBA down the columns and across the rows, a dummy finger at each row end, in its own
# n-well on tail
set pair_fw [expr {double($pair_w) / 4 / $pair_nf}]
set pair_hw [expr {$pair_fw / 2.0}]
set pair_unit [mos_width pfet $pair_l $pair_nf]
set pair_dummy [mos_width pfet $pair_l 1]
set pair_gap 0.4
set pair_x 3.0
set pair_well_y [expr {$logic_top + 1.3}]
set pair_tap_y [expr {$pair_well_y + 0.7}]
set row_height [expr {$pair_fw + 1.01}]
set pair_rows {{D A B D} {D B A D} {D B A D} {D A B D}}
set pair_end 0
set row_cy [expr {$pair_tap_y + 1.8 + $row_height / 2.0}]
set row 0
foreach pattern $pair_rows {
    incr row
    set cy $row_cy
    set track(DA) [expr {$cy - 2.5}]
    set track(S) $cy
    set track(DB) [expr {$cy + 2.5}]
    set track(GA) [expr {$cy + $pair_hw + 1.2}]
    set track(GB) [expr {$cy + $pair_hw + 2.0}]
    set x $pair_x
    set first(A) {}; set first(B) {}
    set last(A) 0; set last(B) 0
    foreach kind $pattern i {0 1 2 3} {
        set nf [expr {$kind eq "D" ? 1 : $pair_nf}]
        set wd [expr {$kind eq "D" ? $pair_dummy : $pair_unit}]
        lassign [device xpair_${row}_$i sky130_fd_pr__pfet_01v8 $x [expr {$cy - $row_height / 2.0}] w $pair_fw l $pair_l nf $nf guard 0] cx unit_cy
        set x [expr {$x + $wd + $pair_gap}]
        set top_pad [expr {$cy + $pair_hw + 0.32}]
        set bottom_pad [expr {$cy - $pair_hw - 0.32}]
        if {$kind eq "D"} {
            set left [strip $cx $pair_l 1 0]
            set right [strip $cx $pair_l 1 1]
            rect m1 $left-0.115 $cy+$pair_hw-0.3 $right+0.115 $top_pad+0.115
            rect m1 $left-0.115 $cy-$pair_hw+0.3 $right+0.115 $bottom_pad-0.115
            via1 $left $track(S)
            via1 $right $track(S)
            continue
        }
        set first_strip [strip $cx $pair_l $nf 1]
        set last_strip [strip $cx $pair_l $nf [expr {$nf - 1}]]
        if {$first($kind) eq ""} {set first($kind) $first_strip}
        set last($kind) $last_strip
        set span($kind) [list $first_strip $last_strip]
        # every finger's gate joined by poly above the diffusion; top and bottom pads on metal1
        set poly_x1 [expr {[finger $cx $pair_l $nf 0] - $pair_l / 2.0}]
        set poly_x2 [expr {[finger $cx $pair_l $nf [expr {$nf - 1}]] + $pair_l / 2.0}]
        rect poly $poly_x1 $cy+$pair_hw+0.1 $poly_x2 $cy+$pair_hw+0.485
        rect m1 [finger $cx $pair_l $nf 1]-0.145 $top_pad-0.115 [finger $cx $pair_l $nf [expr {$nf - 1}]]+0.145 $top_pad+0.115
        rect m1 [finger $cx $pair_l $nf 0]-0.145 $bottom_pad-0.115 [finger $cx $pair_l $nf [expr {$nf - 2}]]+0.145 $bottom_pad+0.115
        set gate_track $track(G$kind)
        rect m1 $cx-0.16 $top_pad-0.115 $cx+0.16 $gate_track
        via1 $cx $gate_track
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [strip $cx $pair_l $nf $k]
            if {$k % 2} {via1 $sx $track(D$kind)} else {via1 $sx $track(S)}
        }
    }
    set pair_end $x
    # drains and gates on metal2 tracks out to their lanes, A to the left and B to the right
    rect m2 [lindex $lane_d1 0] $track(DA)-0.25 $last(A)+0.16 $track(DA)+0.25
    rect m2 $first(B)-0.16 $track(DB)-0.25 [expr {max([lindex $lane_x1 1], $last(B) + 0.16)}] $track(DB)+0.25
    rect m2 $pair_x $track(S)-0.3 [expr {max([lindex $lane_tail 1], $x - $pair_gap)}] $track(S)+0.3
    rect m2 [mid $trunk_inn] $track(GA)-0.2 $last(A) $track(GA)+0.2
    rect m2 $first(B) $track(GB)-0.2 [lindex $lane_vref 1] $track(GB)+0.2
    via2 [mid $lane_d1] $track(DA)
    via2 [mid $lane_x1] $track(DB)
    via2 [mid $lane_vref] $track(GB)
    via2 [mid $lane_tail] $track(S)
    via2 [mid $trunk_inn] $track(GA)
    via3 [mid $trunk_inn] $track(GA)
    if {$row == 1} {set pair_low_da $track(DA); set pair_low_gb $track(GB)}
    set pair_top_track [expr {$track(GB) + 0.2}]
    set pair_high_ga $track(GA)
    set pair_high_db $track(DB)
    set row_cy [expr {$row_cy + $pair_fw + 3.2}]
    # a well tap between the second and third rows keeps every finger within the latch-up distance of one
    if {$row == 2} {
        set pair_mid_tap [expr {$pair_top_track + 0.5}]
        set row_cy [expr {$row_cy + 1.4}]
    }
}
set pair_top_tap [expr {$pair_top_track + 0.5}]
set pair_well_top [expr {$pair_top_tap + 1.1}]
rect nwell [expr {$pair_x - 0.4}] $pair_well_y [expr {$pair_end + 0.3}] $pair_well_top
foreach y [list $pair_tap_y $pair_mid_tap $pair_top_tap] {
    tap n [expr {$pair_x + 0.2}] $y [expr {$pair_end - 0.3}] $y+0.6
    via1 [mid $lane_tail] $y+0.3
    via2 [mid $lane_tail] $y+0.3
}
note tail m3 [lindex $lane_tail 0] $pair_tap_y [lindex $lane_tail 1] $pair_tap_y+1
rect m4 [lindex $trunk_inn 0] $trunk_y1 [lindex $trunk_inn 1] $pair_high_ga+0.25

# vdda from the gain logic up over the pair, and across its top to its lane
set logic_jog [expr {$pair_well_top + 0.7}]
rect m3 [lindex $lane_vdda_pair 0] $vdda_y-0.25 [lindex $lane_vdda_pair 1] $logic_jog+0.25
rect m2 [mid $lane_logic] $logic_jog-0.2 [mid $lane_vdda_pair] $logic_jog+0.2
via2 [mid $lane_vdda_pair] $logic_jog
via2 [mid $lane_logic] $logic_jog

# g4 and g2 step right across the op-amp's lanes here, since over the pair's middle they would run along its
# summing-node gates
set jog_g4 [expr {$pair_well_top + 0.55}]
set jog_g2 [expr {$pair_well_top + 1.25}]
foreach {net lane pair jog} [list g4 $lane_g4 $lane_g4_pair $jog_g4 g2 $lane_g2 $lane_g2_pair $jog_g2] {
    rect m2 [mid $lane] $jog-0.2 [mid $pair] $jog+0.2
    via2 [mid $lane] $jog
    via2 [mid $pair] $jog
    rect m3 [lindex $pair 0] $control_y($net)-0.25 [lindex $pair 1] $jog+0.25
}

# ---------------------------------------------------------------------------
# nfets in one ring of substrate taps: the mirror rows, then the second stage, the nulling resistor and the
# sleep switch
set ring_x1 0.6
set ring_x2 31.4
set ring_left [expr {$ring_x1 + 0.3}]
set ring_right [expr {$ring_x2 - 0.3}]
set nmos_y [expr {$pair_well_top + 1.9}]

# mirror rows: single-finger units turned so that L runs vertically, three a row between dummies, d1 and x1
# alternating along a row and from row to row
# The units are 8 um wide so that they stay in the schematic fingers' model bin (W 7 to 100 um at L 16 um),
# which narrower units would leave. The dummies only give the end units their neighbours, so they are the
# narrowest the kit allows.
set mirror_fw [expr {double($mirror_w) / $mirror_units}]
set mirror_dummy_w 0.42
set mirror_gap 0.3
set mirror_per_row 3
set mirror_rows [expr {2 * $mirror_units / $mirror_per_row}]
set mirror_span [expr {$mirror_per_row * ($mirror_fw + 0.57) + 2 * ($mirror_dummy_w + 0.57) + ($mirror_per_row + 1) * $mirror_gap}]
if {$mirror_rows * $mirror_per_row != 2 * $mirror_units || $mirror_rows % 2
    || $mirror_span > $ring_x2 - $ring_x1 - 1.8} {
    error "mirror units do not fit the core"
}
set mirror_x [expr {($ring_x1 + $ring_x2 - $mirror_span) / 2.0}]
set mirror_y [expr {$nmos_y + 1.25}]
set vss_taps {6.0 10.0 14.0 17.4}
for {set row 0} {$row < $mirror_rows} {incr row} {
    set y [expr {$mirror_y + $row * ($mirror_l + 2.285)}]
    set source [expr {$y + 0.145}]
    set drain [expr {$y + $mirror_l + 0.435}]
    set gate [expr {$y + 0.29 + $mirror_l / 2.0}]

    # d1 and x1 tracks swap sides of the drains from row to row, so both nets see the same
    if {$row % 2} {lassign {x1 d1} above below} else {lassign {d1 x1} above below}
    set track($above) [expr {$drain + 0.7}]
    set track($below) [expr {$drain - 0.7}]

    set x $mirror_x
    for {set i 0} {$i < $mirror_per_row + 2} {incr i} {
        set dummy [expr {$i == 0 || $i == $mirror_per_row + 1}]
        set fw [expr {$dummy ? $mirror_dummy_w : $mirror_fw}]
        set x [lindex [turned xmirror_${row}_$i sky130_fd_pr__nfet_01v8 $x $y w $fw l $mirror_l nf 1 guard 0 topc 0] 0]
        set centre [expr {$x + 0.44 + $fw / 2.0}]
        via1 $centre $source
        if {$dummy} {
            # gate and drain tied to the source
            rect m1 $x+0.05 $y+0.03 $x+0.6 $y+0.31
            rect m1 $x+0.05 $drain-0.165 $x+0.6 $drain+0.115
        } else {
            set net [expr {($i + $row) % 2 ? "d1" : "x1"}]
            rect m1 $centre-0.16 $drain $centre+0.16 $track($net)
            via1 $centre $track($net)
            via1 $x+0.165 $gate
        }
        set x [expr {$x + $fw + 0.57 + $mirror_gap}]
    }

    # Gates on one bar, d1 and x1 out to their lanes, sources to the ring on both sides and up to the vss plane.
    # The bar and the tracks stop at the x1 lane, short of the out lane, since d1 and x1 swing with the summing
    # node and any overlap with out reads as more Cf in the model bench.
    foreach track_y [list $gate $track(d1) $track(x1)] {
        rect m2 $mirror_x $track_y-0.3 [lindex $lane_x1 1] $track_y+0.3
    }
    via2 [mid $lane_d1] $gate
    via2 [mid $lane_d1] $track(d1)
    via2 [mid $lane_x1] $track(x1)
    rect m2 $ring_left $source-0.3 $ring_right $source+0.3
    via1 $ring_left $source
    via1 $ring_right $source
    foreach tx $vss_taps {via2 $tx $source}
    set ring_top [expr {$drain + 1.5}]
    tap p $ring_x1 $ring_top-0.6 $ring_x2 $ring_top
    if {$row == 0} {set mirror_d1_low $gate; set mirror_x1_low $track(x1)}
    set mirror_d1_high [expr {max($gate, $track(d1))}]
}
set mirror_top $ring_top

# second stage, with its drains up to the amp lane and its sources down to the vss plane
set gain_fw [expr {double($gain_w) / $gain_nf}]
set gain_x 9.0
set gain_y [expr {$mirror_top + 0.4}]
lassign [device xgain sky130_fd_pr__nfet_01v8 $gain_x $gain_y w $gain_fw l $gain_l nf $gain_nf guard 0] gcx gcy
set gain_top [expr {$gain_y + $gain_fw + 0.88}]
set gain_gate [expr {$gcy + $gain_fw / 2.0 + 0.275}]
rect m2 [strip $gcx $gain_l $gain_nf 0]-0.3 $gcy+2.2 [lindex $lane_amp 1] $gcy+2.8
rect m2 [strip $gcx $gain_l $gain_nf 0]-0.3 $gcy-2.8 [strip $gcx $gain_l $gain_nf $gain_nf]+0.3 $gcy-2.2
for {set k 0} {$k <= $gain_nf} {incr k} {
    set x [strip $gcx $gain_l $gain_nf $k]
    if {$k % 2} {via1 $x $gcy+2.5} else {via1 $x $gcy-2.5; via2 $x $gcy-2.5}
}
via2 [mid $lane_amp] $gcy+2.5
rect m1 [finger $gcx $gain_l $gain_nf 0]-0.48 $gain_gate-0.115 [mid $lane_x1]+0.16 $gain_gate+0.115
via1 [mid $lane_x1] $gain_gate+0.045
via2 [mid $lane_x1] $gain_gate+0.045

# nulling resistor from x1 (its lower end) to the Miller capacitor's middle plate (cz, its upper end)
# Its contacts sit between the second stage's drain and source tracks, so it is moved until its centre is there.
lassign [device xnull sky130_fd_pr__res_high_po_1p41 20.5 $gcy-4.0 w $null_w l $null_l guard 0] ncx ncy
set shift [q [expr {$gcy - 1.3 - $ncy}]]
select cell xnull
if {$shift > 0} {move n ${shift}um} elseif {$shift < 0} {move s [expr {-$shift}]um}
select clear
set ncy [expr {$ncy + $shift}]
set null_top [expr {$ncy + 2.5}]
set null_bottom [expr {$ncy - 2.5}]
via1 $ncx $null_bottom
rect m2 $ncx $null_bottom-0.16 [mid $lane_x1] $null_bottom+0.16
via2 [mid $lane_x1] $null_bottom
via1 $ncx $null_top
via2 $ncx $null_top
via3 $ncx $null_top

# sleep switch pulls x1 low, beside the x1 and sleep lanes
set sleep_cx 28.8
set sleep_y [expr {$gcy - 2.0}]
lassign [device xsleep sky130_fd_pr__nfet_01v8 [expr {$sleep_cx - [mos_width nfet $sleep_l 1] / 2.0}] $sleep_y w $sleep_w l $sleep_l nf 1 guard 0] scx scy
set sleep_drain [strip $scx $sleep_l 1 0]
set sleep_source [strip $scx $sleep_l 1 1]
set sleep_gate [expr {$scy + $sleep_w / 2.0 + 0.275}]
via1 $sleep_drain $scy+0.25
rect m2 [mid $lane_x1] $scy+0.09 $sleep_drain $scy+0.41
via2 [mid $lane_x1] $scy+0.25
via1 $sleep_source $scy-0.25
rect m2 $sleep_source $scy-0.41 $ring_right $scy-0.09
via1 $ring_right $scy-0.25
rect m1 $scx-0.16 $sleep_gate-0.115 $scx+0.16 $sleep_gate+0.5
rect m1 $scx-0.16 $scy-$sleep_w/2.0-0.39 $scx+0.16 $scy-$sleep_w/2.0-0.7
via1 $scx $sleep_gate+0.34
rect m2 $scx $sleep_gate+0.18 [mid $lane_sleep] $sleep_gate+0.5
via2 [mid $lane_sleep] $sleep_gate+0.34

# the ring round every nfet
set nmos_top [expr {$gain_top + 0.9}]
ring p $ring_x1 $nmos_y $ring_x2 $nmos_top 0.6

# vss plane over the nfets, narrowed by the nulling resistor's contact in the second stage's row, and the tap
# line down to the reset switch
rect m3 [lindex $plane_vss 0] $mirror_y [lindex $plane_vss 1] $mirror_top
rect m3 [lindex $plane_vss 0] $mirror_top [expr {min([lindex $plane_vss 1], $ncx - 1.2)}] $nmos_top+0.5
rect m3 [lindex $lane_ring 0] $band_y+0.3 [lindex $lane_ring 1] $mirror_y

# lanes from the pair into the nfets
rect m3 [lindex $lane_d1 0] $pair_low_da [lindex $lane_d1 1] $mirror_d1_high+0.25
rect m3 [lindex $lane_x1 0] [expr {$pair_low_gb - 5.0}] [lindex $lane_x1 1] $gain_gate+0.3
note d1 m3 [lindex $lane_d1 0] $mirror_d1_low [lindex $lane_d1 1] $mirror_d1_low+1
note x1 m3 [lindex $lane_x1 0] $mirror_x1_low [lindex $lane_x1 1] $mirror_x1_low+1

# ---------------------------------------------------------------------------
# Miller capacitor: cap_mim_m3_1 under cap_mim_m3_2 on one footprint. The outer plates (metal3 and metal5)
# are amp and the shared metal4 between them is cz. The lower contact sits on the left half and the upper
# one on the right, since a via4 contact may not lie over a via3 contact; the upper capacitor is 0.2 um
# narrower so that its plate keeps 1.34 um from the lower one's bottom-plate contact.
set miller_y [expr {$nmos_top + 2.0}]
set miller_x 4.0
device xcomp_low sky130_fd_pr__cap_mim_m3_1 $miller_x $miller_y w $miller_w l $miller_l ccov +45 wmax 40 lmax 100
box values [q [expr {$miller_x - 3.0}]]um [q $miller_y]um [q [expr {$miller_x - 3.0}]]um [q $miller_y]um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_2 xcomp_high w $miller_top_w l $miller_l ccov +45 wmax 40 lmax 100
select cell xcomp_high
sideways
select clear
set miller_top [expr {$miller_y + $miller_l + 0.8}]
set miller_plate_x2 [expr {$miller_x + 0.2 + $miller_w}]

# upper plate (metal5) to the lower capacitor's bottom-plate contact (metal4), both amp
for {set y [expr {$miller_y + 10.0}]} {$y < $miller_top - 9.0} {set y [expr {$y + 20.0}]} {
    via4 [expr {$miller_plate_x2 + 1.8}] $y
    rect m5 $miller_plate_x2-0.4 $y-1.0 $miller_plate_x2+2.51 $y+1.0
}
# cz from the nulling resistor up to the middle plate
rect m4 $ncx-0.3 $null_top-0.25 $ncx+0.3 $miller_y+0.5
note cz m4 $ncx-0.3 $null_top $ncx+0.3 $null_top+1.0

# amp from the second stage into the lower plate, and on to the pfets
rect m3 [lindex $lane_amp 0] $gcy+2.25 [lindex $lane_amp 1] $miller_y+0.2

# lanes and the vss plane drop to metal2 under the capacitor
set under_y1 [expr {$nmos_top + 0.5}]
set under_y2 [expr {$miller_top + 1.5}]
foreach lane [list $lane_rst $lane_logic $lane_vref $lane_tail $lane_out $lane_sleep $lane_g4 $lane_g2] {
    rect m2 [lindex $lane 0] $under_y1-0.25 [lindex $lane 1] $under_y2+0.25
    foreach y [list $under_y1 $under_y2] {via2 [mid $lane] $y}
}
rect m2 [lindex $plane_vss 0] $nmos_top-1.0 [lindex $plane_vss 1] $under_y2+0.25
for {set x [expr {[lindex $plane_vss 0] + 0.5}]} {$x < [lindex $plane_vss 1] - 0.4} {set x [expr {$x + 1.0}]} {
    via1 $x $nmos_top-0.3
    via2 $x $under_y2
    if {$x < $ncx - 1.6} {via2 $x $nmos_top+0.2}
}
# the lanes below the capacitor, from where they start
foreach {lane y} [list $lane_rst $control_y(rst) $lane_logic $logic_jog $lane_vref $pair_low_gb $lane_tail $pair_tap_y \
                      $lane_out $track_out $lane_g4 $jog_g4 $lane_g2 $jog_g2] {
    rect m3 [lindex $lane 0] $y-0.25 [lindex $lane 1] $under_y1+0.25
}
rect m3 [lindex $lane_sleep 0] $sleep_gate+0.09 [lindex $lane_sleep 1] $under_y1+0.25

# ---------------------------------------------------------------------------
# pfets in one n-well on vdda: the second-stage source next to the Miller capacitor, the tail above it
set pmos_well_y [expr {$under_y2 + 1.0}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set source_fw [expr {double($source_w) / $source_nf}]
set pmos_x 3.0
set pmos_gap 3.0
set pmos_height [expr {$source_fw + 1.01}]
set source_y [expr {$pmos_well_y + 1.7}]
set tail_y [expr {$source_y + $pmos_height + $pmos_gap}]
lassign [device xsource sky130_fd_pr__pfet_01v8 $pmos_x $source_y w $source_fw l $source_l nf $source_nf guard 0] scx2 source_cy
lassign [device xtail sky130_fd_pr__pfet_01v8 $pmos_x $tail_y w $tail_fw l $tail_l nf $tail_nf guard 0] tcx tail_cy
set source_end [expr {$pmos_x + [mos_width pfet $source_l $source_nf]}]
set tail_end [expr {$pmos_x + [mos_width pfet $tail_l $tail_nf]}]
set vdda_strap {0.3 2.5}
foreach {cx cy fw l nf lane} [list $scx2 $source_cy $source_fw $source_l $source_nf $lane_amp \
                                  $tcx $tail_cy $tail_fw $tail_l $tail_nf $lane_tail] {
    set hw [expr {$fw / 2.0}]
    set end [expr {$pmos_x + [mos_width pfet $l $nf]}]
    set vdda_tracks [list [expr {$cy + $hw - 3.0}] [expr {$cy - $hw + 3.0}]]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $cx $l $nf $k]
        if {$k % 2 == 0} {
            foreach y $vdda_tracks {via1 $x $y}
        } else {
            via1 $x $cy
        }
    }
    set gate_y [expr {$cy + $hw + 0.32}]
    rect m1 [finger $cx $l $nf 0]-0.48 $gate_y-0.115 [finger $cx $l $nf [expr {$nf - 1}]]+0.48 $gate_y+0.115
    foreach y $vdda_tracks {rect m2 [lindex $vdda_strap 0] $y-1.0 $end-0.3 $y+1.0}
    rect m2 $pmos_x+0.3 $cy-0.4 [expr {max([lindex $lane 1], $end - 0.3)}] $cy+0.4
    via2 [mid $lane] $cy
    set gate_bar($lane) $gate_y
}
# vbp joins the two gate bars on metal1 beside the tail, and leaves by metal2 from the tail's bar
set vbp_x [expr {$tail_end + 0.6}]
rect m1 $vbp_x-0.2 $gate_bar($lane_amp)-0.115 $vbp_x+0.2 $gate_bar($lane_tail)+0.115
rect m1 $tail_end-0.6 $gate_bar($lane_tail)-0.115 $vbp_x+0.2 $gate_bar($lane_tail)+0.115

# vdda rail and well taps
set pmos_top [expr {$tail_y + $pmos_height}]
set height [expr {$pmos_top + 2.6}]
set well_tap_y [expr {$height - 2.3}]
rect nwell [expr {$pmos_x - 0.6}] $pmos_well_y $source_end+0.6 $height-0.1
tap n [expr {$pmos_x - 0.2}] $pmos_well_y+0.5 $source_end $pmos_well_y+1.1
tap n [expr {$pmos_x - 0.2}] $well_tap_y $source_end $well_tap_y+0.6
set mid_tap_y [expr {$source_y + $pmos_height + $pmos_gap / 2.0 - 0.3}]
tap n [expr {$pmos_x - 0.2}] $mid_tap_y $tail_end-0.2 $mid_tap_y+0.6
via1 1.6 $mid_tap_y+0.3
rect m1 1.3 $mid_tap_y+0.15 $pmos_x $mid_tap_y+0.45
rect m2 [lindex $vdda_strap 0] $pmos_well_y+0.5 [lindex $vdda_strap 1] $height
via1 1.6 $pmos_well_y+0.8
via1 1.6 $well_tap_y+0.3
rect m1 1.3 $pmos_well_y+0.65 $pmos_x $pmos_well_y+0.95
rect m1 1.3 $well_tap_y+0.15 $pmos_x $well_tap_y+0.45
rect m1 0 $height-1.2 $width $height
for {set y [expr {$height - 0.6}]} {$y > $height - 12.0} {set y [expr {$y - 1.0}]} {via2 [mid $lane_vdda] $y}
foreach x {1.0 2.0} {via1 $x $height-0.6}

# vbp from the tail's gate bar up to the top edge
set vbp_pin_x [expr {$vbp_x}]
via1 $vbp_pin_x $gate_bar($lane_tail)+0.045
pin vbp m2 $vbp_pin_x-0.2 $gate_bar($lane_tail) $vbp_pin_x+0.2 $height 8

# amp lane over the pfets to the top edge, the vss plane over them, and the other lanes from under the capacitor
pin amp m3 [lindex $lane_amp 0] $under_y2-0.25 [lindex $lane_amp 1] $height 6
rect m3 [lindex $lane_amp 0] $miller_top-1.0 [lindex $lane_amp 1] $under_y2
pin vss m3 [lindex $plane_vss 0] $under_y2-0.25 [lindex $plane_vss 1] $height 2
pin out m3 [lindex $lane_out 0] $under_y2-0.25 [lindex $lane_out 1] $height 7
pin vref m3 [lindex $lane_vref 0] $under_y2-0.25 [lindex $lane_vref 1] $height 4
pin sleep m3 [lindex $lane_sleep 0] $under_y2-0.25 [lindex $lane_sleep 1] $height 9
pin rst m3 [lindex $lane_rst 0] $under_y2-0.25 [lindex $lane_rst 1] $height 10
pin g4 m3 [lindex $lane_g4 0] $under_y2-0.25 [lindex $lane_g4 1] $height 11
pin g2 m3 [lindex $lane_g2 0] $under_y2-0.25 [lindex $lane_g2 1] $height 12
rect m3 [lindex $lane_logic 0] $under_y2-0.25 [lindex $lane_logic 1] $height
rect m3 [lindex $lane_vdda 1] $height-12.0 [lindex $lane_logic 0] $height
rect m3 [lindex $lane_tail 0] $under_y2-0.25 [lindex $lane_tail 1] $tail_cy+0.25
pin vdda m3 [lindex $lane_vdda 0] $height-12.0 [lindex $lane_vdda 1] $height 1

puts "core: $width x [q $height] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
