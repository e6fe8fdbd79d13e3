# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp_clamp.tcl

# device sizes as in the schematic (um)
set switch_w 0.42; set switch_l 0.15
set limit_w 0.35;  set limit_l 18;  set limit_segments 2

set gds_out build/layout/preamp_clamp.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}

set width 7.5

source [file join [file dirname [info script]] paint.tcl]

# helpers, all in um on the 5 nm grid

# place a kit device with its lower left corner at (x, y); returns its bounding box
proc device {name generator x y args} {
    set x [q [expr $x]]; set y [q [expr $y]]
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    set corners [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $corners
}

load preamp_clamp
snap internal
drc off

# ---------------------------------------------------------------------------
# vss rail along the bottom
set rail 1.0
tap p 0.3 0.2 $width-0.3 0.8
rect m1 0 0 $width $rail

# ---------------------------------------------------------------------------
# switch: drain on out, source on hold, one gate contact below the channel
# Without the upper contact the device's box is off-centre, so the channel is found from its top end.
lassign [device xclamp sky130_fd_pr__nfet_01v8 1.635 1.95 w $switch_w l $switch_l nf 1 guard 0 topc 0] x1 y1 x2 y2
set scx [expr {($x1 + $x2) / 2.0}]
set scy [expr {$y2 - 0.13 - $switch_w / 2.0}]
set drain [expr {$scx - 0.22}]
set source [expr {$scx + 0.22}]

# ---------------------------------------------------------------------------
# limit resistor: two straight segments from the generator, run vertically and joined at the top
# Each segment has a metal1 pad 0.25 um wide and 2.1 um long over its end contacts.
set limit_x 3.41
set limit_y 1.6
lassign [device xlimit sky130_fd_pr__res_high_po_0p35 $limit_x $limit_y w $limit_w l $limit_l nx $limit_segments guard 0] x1 y1 x2 limit_top
set segment_a [expr {$x1 + 0.175}]
set segment_b [expr {$x2 - 0.175}]

# substrate taps up the right side, beside the resistor
tap p $width-1.0 0.2 $width-0.4 $limit_top

# hold: switch source to the foot of segment a
rect m1 $source-0.115 $scy-0.15 $segment_a+0.125 $scy+0.15

# the segments' upper ends joined on metal1
rect m1 $segment_a-0.125 $limit_top-2.13 $segment_b+0.125 $limit_top-0.025

# ---------------------------------------------------------------------------
# pins: out from the top edge down to the drain, the rest from the bottom edge
set height [q [expr {$limit_top + 0.6}]]
set out_x 0.6
via1 $drain $scy
rect m2 $out_x $scy-0.16 $drain $scy+0.16
via2 $out_x $scy
pin out m3 $out_x-0.25 $scy-0.25 $out_x+0.25 $height 1

# vref from the foot of segment b
set vref_y [expr {$limit_y + 0.3}]
via1 $segment_b $vref_y
via2 $segment_b $vref_y
pin vref m3 $segment_b-0.25 0 $segment_b+0.25 $vref_y+0.25 2

# clamp from the lower gate contact
set clamp_y 1.6
rect m1 $scx-0.145 $clamp_y $scx+0.145 $scy-0.37
via1 $scx $clamp_y
via2 $scx $clamp_y
pin clamp m3 $scx-0.25 0 $scx+0.25 $clamp_y+0.25 3

# vss from the rail
set vss_x1 [expr {$width - 2.2}]
foreach x [list [expr {$vss_x1 + 0.5}] [expr {$width - 0.5}]] {
    via1 $x 0.5
    via2 $x 0.5
}
pin vss m3 $vss_x1 0 $width $rail 4

puts "clamp: $width x $height um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
