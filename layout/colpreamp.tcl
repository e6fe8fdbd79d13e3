# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/colpreamp.tcl

set layout_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set layout_dir $env(LAYOUT_DIR)}
set columns 4

# Magic drops the poly resistors' implant (86/20) from every GDS written after the first one in a session, so
# each run writes one view: the macro with its LEF, or with LAYOUT_VIEW=array the abutted columns.
set view macro
if {[info exists env(LAYOUT_VIEW)]} {set view $env(LAYOUT_VIEW)}

source [file join [file dirname [info script]] paint.tcl]

# helpers, all in um on the 5 nm grid
proc um {v} {return [expr {$v / 200.0}]}

# Pins of a drawn cell as {x1 y1 x2 y2 layer} by name, and its size, read from its GDS
proc read_cell {cell ports} {
    global layout_dir pins size
    gds read $layout_dir/$cell.gds
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {error "$cell does not start at the origin"}
    set size($cell) [list [um $x2] [um $y2]]
    foreach name $ports {
        if {[catch {findlabel $name}]} {error "$cell has no pin $name"}
        lassign [box values] x1 y1 x2 y2
        select area label
        set layer [setlabel layer]
        select clear
        set pins($cell,$name) [list [um $x1] [um $y1] [um $x2] [um $y2] $layer]
    }
}

proc width_of {cell} {global size; return [lindex $size($cell) 0]}
proc height_of {cell} {global size; return [lindex $size($cell) 1]}

# a child pin's centre x, and its edge y, once placed at (x, y), upright or turned upside down
proc pin_x {cell name x} {
    global pins
    lassign $pins($cell,$name) x1 y1 x2 y2
    return [expr {$x + ($x1 + $x2) / 2.0}]
}
proc pin_span {cell name x} {
    global pins
    lassign $pins($cell,$name) x1 y1 x2 y2
    return [list [expr {$x + $x1}] [expr {$x + $x2}]]
}
proc need_layer {cell name layer} {
    global pins
    if {[lindex $pins($cell,$name) 4] ne $layer} {error "$cell pin $name is not on $layer"}
}

proc place {cell instance x y {orientation ""}} {
    box values [q $x]um [q $y]um [q $x]um [q $y]um
    if {$orientation eq ""} {getcell $cell} else {getcell $cell $orientation}
    identify $instance
    select clear
}

read_cell preamp_core {vdda vss vin vref inn amp out vbp sleep rst g4 g2}
read_cell preamp_bias {vdda vss ibias en vbp sleep}
read_cell preamp_clamp {out vref clamp vss}
foreach {cell name} {preamp_bias vbp preamp_bias sleep preamp_clamp out} {need_layer $cell $name metal3}
foreach {cell name} {preamp_bias en preamp_bias ibias preamp_bias vdda preamp_bias vss
                     preamp_clamp vref preamp_clamp clamp preamp_clamp vss} {need_layer $cell $name metal3}
foreach name {vdda vss vin vref amp out rst sleep g4 g2} {need_layer preamp_core $name metal3}
need_layer preamp_core vbp metal2

# ---------------------------------------------------------------------------
# floorplan, bottom up: the supply and reference pins on the bottom edge, the control rails under and beside the
# supply straps, the clamp and the bias mirror side by side, and the core turned upside down so that its MIM array and
# vin face the top edge
load colpreamp
snap internal
drc off

set width [width_of preamp_core]
set core_h [height_of preamp_core]

# Metal2 rails across the whole width, joined by abutment. vref lies under the vss strap, and vss shields run
# between it and rst and between rst and clamp, because an edge on a neighbouring rail otherwise reaches the
# shared reference (4 fF to the clamp rail gave 100 uA spikes a column) or kicks rst and the summing node.
set rail(vref)    {0.6 2.6}
set rail(shield)  {3.2 3.8}
set rail(rst)     {4.4 5.4}
set rail(shield2) {6.0 6.6}
set rail(clamp)   {7.2 8.2}
set rail(en)      {8.8 9.8}
set rail(g4)      {10.4 11.4}
set rail(g2)      {12.0 13.0}

# metal5 straps across the width, joined by abutment
set strap(vss)  {0.6 3.8}
set strap(vdda) {5.4 9.8}

# The core's own lanes reach its op-amp edge here, and the leaves keep clear of them.
set core_lane_rst   [pin_x preamp_core rst 0]
set core_lane_g4    [pin_span preamp_core g4 0]
set core_lane_g2    [pin_span preamp_core g2 0]
set core_lane_sleep [pin_x preamp_core sleep 0]
set core_lane_vbp   [pin_x preamp_core vbp 0]
set core_lane_vref  [pin_span preamp_core vref 0]
set core_lane_amp   [pin_span preamp_core amp 0]
set core_lane_out   [pin_span preamp_core out 0]
set core_vdda [pin_span preamp_core vdda 0]
set core_vss  [pin_span preamp_core vss 0]

# the clamp on the left, under the core's supply lanes, and the bias mirror beside it, left of the vref lane
set leaf_y 14.2
set clamp_x 0.9
set bias_x [expr {$clamp_x + [width_of preamp_clamp] + 0.8}]
if {$bias_x + [width_of preamp_bias] + 0.8 > [lindex $core_lane_vref 0]} {
    error "the clamp and the bias mirror do not fit side by side left of the core's vref lane"
}
set leaf_top [expr {$leaf_y + max([height_of preamp_bias], [height_of preamp_clamp])}]

# three metal2 tracks between the leaves and the core for the short jogs
set track_low [expr {$leaf_top + 1.2}]
set track_mid [expr {$leaf_top + 2.4}]
set track_high [expr {$leaf_top + 3.6}]
set core_y [expr {$leaf_top + 4.8}]
set core_top [expr {$core_y + $core_h}]
set height $core_top

place preamp_core xcore 0 $core_y v
place preamp_clamp xclamp $clamp_x $leaf_y
place preamp_bias xbias $bias_x $leaf_y

proc leaf_top_of {cell} {global leaf_y; return [expr {$leaf_y + [height_of $cell]}]}

# ---------------------------------------------------------------------------
# control rails; each leaf pin and core lane drops straight down to its rail on metal3
foreach net {vref shield rst shield2 clamp en g4 g2} {
    rect m2 0 [lindex $rail($net) 0] $width [lindex $rail($net) 1]
}
proc drop {x1 x2 top net} {
    global rail
    set y [expr {([lindex $rail($net) 0] + [lindex $rail($net) 1]) / 2.0}]
    rect m3 $x1 $y-0.25 $x2 $top
    via2 [expr {($x1 + $x2) / 2.0}] $y
}
drop {*}[pin_span preamp_bias en $bias_x] $leaf_y en
drop {*}[pin_span preamp_clamp clamp $clamp_x] $leaf_y clamp
drop {*}[pin_span preamp_clamp vref $clamp_x] $leaf_y vref
drop {*}$core_lane_vref $core_y vref
drop [expr {$core_lane_rst - 0.2}] [expr {$core_lane_rst + 0.2}] $core_y rst

# g4 and g2 leave the core over the bias mirror, so they step right on metal4 under the core's edge and drop
# beside the vref lane
foreach {net lane x dy} [list g4 $core_lane_g4 [expr {[lindex $core_lane_vref 1] + 0.7}] 0.4 \
                             g2 $core_lane_g2 [expr {[lindex $core_lane_vref 1] + 1.5}] 1.25] {
    set y [expr {$core_y - $dy}]
    set pin_x [expr {([lindex $lane 0] + [lindex $lane 1]) / 2.0}]
    rect m3 [lindex $lane 0] $y-0.25 [lindex $lane 1] $core_y
    via3 $pin_x $y
    rect m4 $pin_x-0.25 $y-0.25 $x+0.25 $y+0.25
    via3 $x $y
    drop [expr {$x - 0.2}] [expr {$x + 0.2}] $y+0.25 $net
}

# ---------------------------------------------------------------------------
# supplies: metal5 straps, the leaves' pins down to them, and metal4 feeds from the core's supply pins down to
# the bottom edge, where a bus below the bank meets them
foreach net {vdda vss} {
    rect m5 0 [lindex $strap($net) 0] $width [lindex $strap($net) 1]
}
proc strap_y {net} {global strap; return [expr {([lindex $strap($net) 0] + [lindex $strap($net) 1]) / 2.0}]}
proc supply_drop {cell name x net} {
    global leaf_y
    lassign [pin_span $cell $name $x] x1 x2
    set y [strap_y $net]
    rect m3 $x1 $y-0.6 $x2 $leaf_y
    for {set via_x [expr {$x1 + 0.6}]} {$via_x + 0.6 <= $x2} {set via_x [expr {$via_x + 1.7}]} {
        via3 $via_x $y
        via4 $via_x $y
    }
}
supply_drop preamp_bias vdda $bias_x vdda
supply_drop preamp_bias vss $bias_x vss

# The feeds run over the clamp, which has no metal4, and each meets its own strap only. vdda's feed passes
# under the vss strap.
set feed(vdda) [list [expr {[lindex $core_vdda 0] - 0.1}] [expr {[lindex $core_vdda 1] + 0.6}]]
set feed(vss)  [list [lindex $core_vss 0] [expr {$bias_x - 0.2}]]
foreach net {vdda vss} {
    lassign $feed($net) x1 x2
    rect m4 $x1 0 $x2 $core_y+3.0
    for {set y [expr {$core_y + 0.5}]} {$y < $core_y + 2.6} {set y [expr {$y + 0.8}]} {
        for {set x [expr {$x1 + 0.45}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.8}]} {via3 $x $y}
    }
}
# vdda's feed meets its strap under its pin; vss's feed meets its strap beside its pin, where it also takes the
# bias mirror's vss drop, so that the pin's metal4 holds no via
foreach dy {-0.8 0.8} {via4 [expr {[lindex $feed(vdda) 0] + 1.0}] [strap_y vdda]+$dy}
set x2 [expr {[lindex [pin_span preamp_bias vss $bias_x] 1] + 0.8}]
rect m4 [lindex $feed(vss) 1]-0.5 [lindex $strap(vss) 0] $x2 [lindex $strap(vss) 1]
via4 $x2-0.6 [strap_y vss]

# the clamp's vss pin lies over vss's feed and joins it above the strap
lassign [pin_span preamp_clamp vss $clamp_x] x1 x2
set y [expr {[lindex $strap(vss) 1] + 1.2}]
rect m3 $x1 $y-0.4 $x2 $leaf_y
for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.8}]} {via3 $x $y}

# vref's feed: a metal4 stub from the bottom edge to its rail, right of the bias mirror
set feed(vref) [list [expr {[lindex $core_lane_vref 1] + 0.6}] [expr {[lindex $core_lane_vref 1] + 2.6}]]
lassign $feed(vref) x1 x2
rect m4 $x1 0 $x2 [lindex $rail(vref) 1]
set y [expr {([lindex $rail(vref) 0] + [lindex $rail(vref) 1]) / 2.0}]
foreach x [list [expr {$x1 + 0.5}] [expr {$x2 - 0.5}]] {
    foreach dy {-0.5 0.5} {
        via2 $x $y+$dy
        via3 $x $y+$dy
    }
}

# the shields up to the vss strap, clear of the drops
set y [strap_y vss]
foreach x {17.0 19.5} {
    foreach net {shield shield2} {via2 $x [expr {([lindex $rail($net) 0] + [lindex $rail($net) 1]) / 2.0}]}
    rect m3 $x-0.25 $y $x+0.25 [lindex $rail(shield2) 1]
    via3 $x $y
    via4 $x $y
}

# ---------------------------------------------------------------------------
# jogs between the leaves and the core

# a leaf's top pin up to a metal2 track; returns the pin's x
proc rise {cell name x track} {
    lassign [pin_span $cell $name $x] x1 x2
    rect m3 $x1 [leaf_top_of $cell] $x2 $track+0.25
    set x [pin_x $cell $name $x]
    via2 $x $track
    return $x
}

# sleep: bias top pin to the core's sleep lane, on the middle track
set x [rise preamp_bias sleep $bias_x $track_mid]
rect m2 $x $track_mid-0.2 $core_lane_sleep $track_mid+0.2
via2 $core_lane_sleep $track_mid
rect m3 $core_lane_sleep-0.2 $track_mid $core_lane_sleep+0.2 $core_y

# vbp: bias top pin to the core's metal2 vbp, on the high track
set x [rise preamp_bias vbp $bias_x $track_high]
rect m2 $x $track_high-0.2 $core_lane_vbp $track_high+0.2
rect m2 $core_lane_vbp-0.2 $track_high-0.2 $core_lane_vbp+0.2 $core_y

# amp and out: the core's two output lanes joined on the high track, out's lane down to the bottom edge as
# vout, with the clamp joined on the low track
set amp_x [expr {([lindex $core_lane_amp 0] + [lindex $core_lane_amp 1]) / 2.0}]
set out_x [expr {([lindex $core_lane_out 0] + [lindex $core_lane_out 1]) / 2.0}]
rect m3 {*}[lrange $core_lane_amp 0 0] $track_high-0.25 [lindex $core_lane_amp 1] $core_y
via2 $amp_x $track_high
rect m2 $amp_x $track_high-0.2 $out_x $track_high+0.2
via2 $out_x $track_high
set vout_x1 [lindex $core_lane_out 0]
set vout_x2 [lindex $core_lane_out 1]
rect m3 $vout_x1 $track_low $vout_x2 $core_y
set x [rise preamp_clamp out $clamp_x $track_low]
rect m2 $x $track_low-0.2 $out_x $track_low+0.2
via2 $out_x $track_low

# ---------------------------------------------------------------------------
# macro pins: vin alone on the top edge; vout, ibias and the supply and reference feeds on the bottom edge;
# the rails and straps across the whole width
pin vdda m5 0 [lindex $strap(vdda) 0] $width [lindex $strap(vdda) 1] 1 inout power
pin vdda m4 {*}[lrange $feed(vdda) 0 0] 0 [lindex $feed(vdda) 1] [lindex $strap(vdda) 1] 1 inout power
pin vss m5 0 [lindex $strap(vss) 0] $width [lindex $strap(vss) 1] 2 inout ground
pin vss m4 {*}[lrange $feed(vss) 0 0] 0 [lindex $feed(vss) 1] [lindex $strap(vss) 1] 2 inout ground
lassign [pin_span preamp_core vin 0] x1 x2
pin vin m3 $x1 $core_top-0.8 $x2 $height 3 input analog
pin vout m3 $vout_x1 0 $vout_x2 $track_low 4 output analog
pin vref m2 0 [lindex $rail(vref) 0] $width [lindex $rail(vref) 1] 5 input analog
pin vref m4 [lindex $feed(vref) 0] 0 [lindex $feed(vref) 1] [lindex $rail(vref) 1] 5 input analog
lassign [pin_span preamp_bias ibias $bias_x] x1 x2
pin ibias m3 $x1 0 $x2 $leaf_y 6 input analog
pin en m2 0 [lindex $rail(en) 0] $width [lindex $rail(en) 1] 7 input signal
pin rst m2 0 [lindex $rail(rst) 0] $width [lindex $rail(rst) 1] 8 input signal
pin clamp m2 0 [lindex $rail(clamp) 0] $width [lindex $rail(clamp) 1] 9 input signal
pin g4 m2 0 [lindex $rail(g4) 0] $width [lindex $rail(g4) 1] 10 input signal
pin g2 m2 0 [lindex $rail(g2) 0] $width [lindex $rail(g2) 1] 11 input signal

# the abstract's outline is the pitch by the full height
property FIXED_BBOX "0 0 [expr {round($width * 200)}] [expr {round($height * 200)}]"
property LEFclass BLOCK
property LEFsymmetry "X Y"

puts "colpreamp: [q $width] x [q $height] um"
file mkdir $layout_dir
if {$view eq "macro"} {
    gds write $layout_dir/colpreamp.gds
    lef write $layout_dir/colpreamp.lef -hide -pinonly
    quit -noprompt
}

# ---------------------------------------------------------------------------
# a few columns abutted, for the check that columns join with nothing drawn between them
load colpreamp_array$columns
snap internal
set index 1
foreach {net layer band} [list vdda m5 $strap(vdda) vss m5 $strap(vss) vref m2 $rail(vref) \
        en m2 $rail(en) rst m2 $rail(rst) clamp m2 $rail(clamp) g4 m2 $rail(g4) g2 m2 $rail(g2)] {
    rect $layer 0 [lindex $band 0] 1.0 [lindex $band 1]
    label $net c $layer
    port make $index
    incr index
}
for {set column 0} {$column < $columns} {incr column} {
    place colpreamp xcolumn$column [expr {$column * $width}] 0
    set x [expr {$column * $width}]
    lassign [pin_span preamp_core vin $x] x1 x2
    rect m3 $x1 $height-0.5 $x2 $height
    label vin$column c m3
    port make $index
    rect m3 $x+$vout_x1 0 $x+$vout_x2 0.5
    label vout$column c m3
    port make [expr {$index + 1}]
    lassign [pin_span preamp_bias ibias [expr {$x + $bias_x}]] x1 x2
    rect m3 $x1 0 $x2 0.5
    label ibias$column c m3
    port make [expr {$index + 2}]
    incr index 3
}
gds write $layout_dir/colpreamp_array$columns.gds
quit -noprompt
