# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp_core.tcl

# device sizes, total W a device as in the schematics (um)
set tail_w 300;    set tail_l 1;     set tail_nf 15
set source_w 400;  set source_l 1;   set source_nf 20
set pair_w 600;    set pair_l 0.25;  set pair_nf 20
set mirror_w 96;   set mirror_l 16;  set mirror_units 12
set gain_w 40;     set gain_l 1;     set gain_nf 4
set sleep_w 1;     set sleep_l 0.15
set reset_w 0.42;  set reset_l 8
set unit_c 15.66
set miller_c 38.6
set null_w 1.41;   set null_l 3.1

set gds_out build/layout/preamp_core.gds
if {[info exists env(LAYOUT_GDS)]} {set gds_out $env(LAYOUT_GDS)}

set width 64.0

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

load preamp_core
snap internal
drc off

# ---------------------------------------------------------------------------
# floorplan, bottom up
set rail 1.6
set array_y 3.5
set array_x 2.0
set miller_y 56.5
set nmos_y 96.5
set ring_x1 0.8
set ring_x2 60.5

# Vertical lanes, x from the left edge. Every net that crosses the core runs in one of these, and the macro
# meets rst, sleep, vbp, vref, amp and out on the op-amp's edge (the top here).
set lane_rst   {0.3 0.7};   # rst, metal3, top edge to the reset switch over the op-amp, never over the array
set lane_sleep {1.1 1.5};   # sleep, metal3, top edge to the sleep switch
set lane_d1    {1.9 2.5};   # d1, metal3, pair to the mirror
set trunk_inn  {3.2 4.2};   # inn, metal4, array to the pair's gate and the reset switch
set lane_x1    {56.5 57.1}; # x1, metal3, pair to the mirror and the second stage
set lane_vref  {57.6 58.2}; # vref, metal3, top edge to the pair's gate
set lane_amp   {59.0 60.2}; # amp, metal3, top edge to the second stage and the Miller capacitor
set lane_out   {60.8 61.4}; # out, metal3, top edge to Cf and the reset switch
set strap_vss  {62.0 63.6}; # vss, metal2, bottom rail to the substrate ring
# vbp runs on metal2 from the top edge to the pmos gate bar, at the tail's right end
proc mid {pair} {return [expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}]}

# ---------------------------------------------------------------------------
# vss rail along the bottom
tap p 0.5 0.5 [expr {$width - 0.5}] 1.1
rect m1 0 0 $width $rail

# ---------------------------------------------------------------------------
# feedback capacitors: 3 by 3 array of equal units, Cf in the centre
set cap_pitch_x [expr {$unit_c + 1.86 + 1.2}]
set cap_pitch_y [expr {$unit_c + 0.4 + 1.5}]
for {set row 0} {$row < 3} {incr row} {
    for {set col 0} {$col < 3} {incr col} {
        set name xcin_${row}_${col}
        if {$row == 1 && $col == 1} {set name xcf}
        set x [expr {$array_x + $col * $cap_pitch_x}]
        set y [expr {$array_y + (2 - $row) * $cap_pitch_y}]
        lassign [device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $unit_c l $unit_c] cx cy
        # the plate sits left of the cell centre, since the bottom plate contact is on the right
        set ucx($row,$col) [expr {$x + 0.2 + $unit_c / 2.0}]
        set ucy($row,$col) $cy
        set ux1($row,$col) $x
        set ux2($row,$col) [expr {$x + $unit_c + 1.86}]
        set uy1($row,$col) $y
        set uy2($row,$col) [expr {$y + $unit_c + 0.4}]
    }
}
set top_inset [expr {0.2 + 0.195}]

# bottom plates of Cin joined around Cf on metal3
foreach {row col} {0 0  0 1  2 0  2 1} {
    set next [expr {$col + 1}]
    rect m3 $ux2($row,$col) $ucy($row,$col)-3 $ux1($row,$next) $ucy($row,$col)+3
}
foreach {row col} {0 0  1 0  0 2  1 2} {
    set next [expr {$row + 1}]
    rect m3 $ucx($row,$col)-3 $uy2($next,$col) $ucx($row,$col)+3 $uy1($row,$col)
}

# top plates joined on inn by one tree: three columns and one bar between the upper rows
for {set col 0} {$col < 3} {incr col} {
    foreach row {0 1} {
        set next [expr {$row + 1}]
        rect m4 $ucx($row,$col)-0.5 $uy2($next,$col)-$top_inset $ucx($row,$col)+0.5 $uy1($row,$col)+$top_inset
    }
}
set bar_y [expr {($uy1(0,0) + $uy2(1,0)) / 2.0}]
rect m4 $ucx(0,0)-0.5 $bar_y-0.3 $ucx(0,2)+0.5 $bar_y+0.3

# inn labelled on the bottom centre unit's plate, away from the edge
pin inn m4 $ucx(2,1)-0.3 $uy1(2,1)+$top_inset+1.0 $ucx(2,1)+0.3 $uy1(2,1)+$top_inset+2.0 5

# vin pin from the bottom left unit
pin vin m3 $ucx(2,0)-1 0 $ucx(2,0)+1 $uy1(2,0)+0.5 3

# out: Cf bottom plate up to the reset switch and across to its lane, on metal2 under the Cin plates
set out_x [expr {$ux2(1,1) - 1.24}]
foreach dy {-5 0 5} {via2 $out_x $ucy(1,1)+$dy}
rect m2 $out_x-0.25 $ucy(1,1)-5.25 $out_x+0.25 $ucy(0,1)+0.25

# ---------------------------------------------------------------------------
# Miller capacitor, nulling resistor and reset switch
# The kit's generator stops at 30 um a side, while the deck allows 40 um, so its limits are raised.
set miller_x1 17.0
set miller_x2 [expr {$miller_x1 + $miller_c + 1.86}]
device xcomp sky130_fd_pr__cap_mim_m3_1 $miller_x1 $miller_y w $miller_c l $miller_c wmax 40 lmax 40

# bottom plate to the amp lane
rect m3 $miller_x2-0.5 $miller_y+15 [lindex $lane_amp 1] $miller_y+25

# reset switch between inn and out, just above the array
set reset_x 5.0
set reset_y [expr {$miller_y + 0.4}]
lassign [device xreset sky130_fd_pr__nfet_01v8 $reset_x $reset_y w $reset_w l $reset_l nf 1 guard 0] rcx rcy
set reset_inn [strip $rcx $reset_l 1 0]
set reset_out [strip $rcx $reset_l 1 1]
set reset_gate [expr {$rcy + $reset_w / 2.0 + 0.275}]
tap p $reset_x $reset_y-1.1 $reset_x+[mos_width nfet $reset_l 1] $reset_y-0.5
via1 $reset_inn $rcy
rect m2 [mid $trunk_inn] $rcy-0.16 $reset_inn $rcy+0.16
via2 [mid $trunk_inn] $rcy
via3 [mid $trunk_inn] $rcy
via1 $reset_out $rcy
rect m2 $reset_out-0.25 $rcy $reset_out+0.25 $ucy(0,0)-0.25
rect m2 $reset_out-0.25 $ucy(0,0)-0.25 [mid $lane_out] $ucy(0,0)+0.25
via2 [mid $lane_out] $ucy(0,0)
rect m1 $reset_x+0.45 $reset_gate-0.115 $reset_x+0.77 $reset_gate+0.5
via1 $reset_x+0.61 $reset_gate+0.34
rect m2 [mid $lane_rst] $reset_gate+0.18 $reset_x+0.61 $reset_gate+0.5
via2 [mid $lane_rst] $reset_gate+0.34

# nulling resistor from x1 to the Miller top plate (cz)
lassign [device xnull sky130_fd_pr__res_high_po_1p41 8.2 $miller_y+4 w $null_w l $null_l guard 0] ncx ncy
set null_top [expr {$ncy + 2.5}]
set null_bottom [expr {$ncy - 2.5}]
set x1_left 9.1
via1 $ncx $null_top
via2 $ncx $null_top
via1 $ncx $null_bottom
rect m2 $ncx $null_bottom-0.16 14.0 $null_bottom+0.16
via2 14.0 $null_bottom
via3 14.0 $null_bottom
rect m4 14.0 $null_bottom-0.4 $miller_x1+1.0 $null_bottom+0.4
note cz m4 14.0 $null_bottom-0.4 15.0 $null_bottom+0.4

# ---------------------------------------------------------------------------
# nfet mirror (ABAB with end dummies), second stage and sleep switch in a ring of substrate taps
set gain_fw [expr {double($gain_w) / $gain_nf}]
set gain_x 52.5
set gain_y [expr {$nmos_y + 1.0}]
lassign [device xgain sky130_fd_pr__nfet_01v8 $gain_x $gain_y w $gain_fw l $gain_l nf $gain_nf guard 0] gcx gcy
set gain_top [expr {$gain_y + $gain_fw + 0.88}]
set gain_gate [expr {$gcy + $gain_fw / 2.0 + 0.275}]
rect m2 [strip $gcx $gain_l $gain_nf 0]-0.3 $gcy+2.2 [lindex $lane_amp 1] $gcy+2.8
rect m2 [strip $gcx $gain_l $gain_nf 0]-0.3 $gcy-2.8 $ring_x2-0.3 $gcy-2.2
for {set k 0} {$k <= $gain_nf} {incr k} {
    set x [strip $gcx $gain_l $gain_nf $k]
    if {$k % 2} {via1 $x $gcy+2.5} else {via1 $x $gcy-2.5}
}
via2 [mid $lane_amp] $gcy+2.5
via1 $ring_x2-0.3 $gcy-2.5
rect m1 [finger $gcx $gain_l $gain_nf 0]-0.48 $gain_gate-0.115 [mid $lane_x1]+0.16 $gain_gate+0.115
via1 [mid $lane_x1] $gain_gate+0.045
via2 [mid $lane_x1] $gain_gate+0.045

# sleep switch pulls x1 low
set sleep_cx 9.3
set sleep_y [expr {$nmos_y + 3.0}]
lassign [device xsleep sky130_fd_pr__nfet_01v8 [expr {$sleep_cx - [mos_width nfet $sleep_l 1] / 2.0}] $sleep_y w $sleep_w l $sleep_l nf 1 guard 0] scx scy
set sleep_drain [strip $scx $sleep_l 1 0]
set sleep_source [strip $scx $sleep_l 1 1]
set sleep_gate [expr {$scy + $sleep_w / 2.0 + 0.275}]
via1 $sleep_drain $scy+0.25
via2 $sleep_drain $scy+0.25
via1 $sleep_source $scy-0.25
rect m2 $sleep_source-0.16 $nmos_y+0.3 $sleep_source+0.16 $scy-0.25
via1 $sleep_source $nmos_y+0.3
rect m1 $scx-0.16 $sleep_gate-0.115 $scx+0.16 $sleep_gate+0.5
rect m1 $scx-0.16 $scy-$sleep_w/2.0-0.39 $scx+0.16 $scy-$sleep_w/2.0-0.7
via1 $scx $sleep_gate+0.34
rect m2 [mid $lane_sleep] $sleep_gate+0.18 $scx $sleep_gate+0.5
via2 [mid $lane_sleep] $sleep_gate+0.34

# mirror rows: single-finger units turned so that L runs vertically, ABAB between dummies
# The units are 8 um wide so that they stay in the schematic fingers' model bin (W 7 to 100 um at L 16 um),
# which narrower units would leave. The dummies only have to give the end units their neighbours, so they are narrow.
set mirror_fw [expr {double($mirror_w) / $mirror_units}]
set mirror_dummy_w 1.5
set mirror_gap 0.3
set mirror_per_row 6
set mirror_rows [expr {2 * $mirror_units / $mirror_per_row}]
set mirror_span [expr {$mirror_per_row * ($mirror_fw + 0.57) + 2 * ($mirror_dummy_w + 0.57) + ($mirror_per_row + 1) * $mirror_gap}]
set ring_left [expr {$ring_x1 + 0.3}]
set ring_right [expr {$ring_x2 - 0.3}]
if {$mirror_per_row % 2 || $mirror_rows * $mirror_per_row != 2 * $mirror_units
    || $mirror_span > $ring_x2 - $ring_x1 - 1.8} {
    error "mirror units do not fit the core"
}
set mirror_x [expr {($ring_x1 + $ring_x2 - $mirror_span) / 2.0}]
set mirror_y [expr {$gain_top + 1.25}]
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
            # diode side (A) and output side (B) alternate, starting with the other one on the next row
            set net [expr {($i + $row) % 2 ? "d1" : "x1"}]
            rect m1 $centre-0.16 $drain $centre+0.16 $track($net)
            via1 $centre $track($net)
            via1 $x+0.165 $gate
        }
        set x [expr {$x + $fw + 0.57 + $mirror_gap}]
    }

    # gates on one bar, d1 and x1 out to their lanes, sources to the ring on both sides
    set row_end [expr {$x - $mirror_gap}]
    foreach track_y [list $gate $track(d1) $track(x1)] {
        rect m2 $mirror_x $track_y-0.3 $row_end $track_y+0.3
    }
    via2 [mid $lane_d1] $gate
    via2 [mid $lane_d1] $track(d1)
    via2 [mid $lane_x1] $track(x1)
    rect m2 $ring_left $source-0.3 $ring_right $source+0.3
    via1 $ring_left $source
    via1 $ring_right $source
    if {$row == 0} {
        set track_d1 $gate
        set track_x1 $track(x1)
        via2 $x1_left $track_x1
    }
    set ring_top [expr {$drain + 1.5}]
    if {$row < $mirror_rows - 1} {tap p $ring_x1 $ring_top-0.6 $ring_x2 $ring_top}
}
rect m3 $x1_left-0.3 $null_top $x1_left+0.3 $track_x1

# substrate ring, tied to the vss strap
ring p $ring_x1 $nmos_y $ring_x2 $ring_top 0.6
tap p $ring_x1 $gain_top+0.3 $ring_x2 $gain_top+0.9
rect m1 $ring_x2-0.6 $nmos_y+0.05 [lindex $strap_vss 1] $nmos_y+0.55
via1 [mid $strap_vss] $nmos_y+0.3
rect m2 [lindex $strap_vss 0] 0 [lindex $strap_vss 1] $nmos_y+0.55
via1 [mid $strap_vss] 0.8

# ---------------------------------------------------------------------------
# input pair: two rows, ABBA over BAAB, a dummy finger at each row end, in its own n-well on tail
set pair_fw [expr {double($pair_w) / 4 / $pair_nf}]
set pair_hw [expr {$pair_fw / 2.0}]
set pair_unit [mos_width pfet $pair_l $pair_nf]
set pair_dummy [mos_width pfet $pair_l 1]
set pair_gap 0.4
set pair_x 5.5
set pair_well_y [expr {$ring_top + 0.5}]
set pair_tap_y [expr {$pair_well_y + 0.7}]
set row_height [expr {$pair_fw + 1.01}]
set row_cy(2) [expr {$pair_tap_y + 1.8 + $row_height / 2.0}]
set row_cy(1) [expr {$row_cy(2) + $pair_fw + 3.2}]
set tail_x {12.0 24.0 36.0 48.0}
set pair_end 0
foreach row {1 2} pattern {{D A B B A D} {D B A A B D}} {
    set cy $row_cy($row)
    set track(DA) [expr {$cy - 2.5}]
    set track(S) $cy
    set track(DB) [expr {$cy + 2.5}]
    set track(GA) [expr {$cy + $pair_hw + 1.2}]
    set track(GB) [expr {$cy + $pair_hw + 2.0}]
    set x $pair_x
    set first(A) {}; set first(B) {}
    set last(A) 0; set last(B) 0
    foreach kind $pattern i {0 1 2 3 4 5} {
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
        if {$first($kind) eq ""} {set first($kind) [strip $cx $pair_l $nf 1]}
        set last($kind) [strip $cx $pair_l $nf [expr {$nf - 1}]]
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
    rect m2 [lindex $lane_d1 0] $track(DA)-0.25 $last(A)+0.16 $track(DA)+0.25
    rect m2 $first(B)-0.16 $track(DB)-0.25 [lindex $lane_x1 1] $track(DB)+0.25
    rect m2 $pair_x $track(S)-0.3 $x-$pair_gap $track(S)+0.3
    rect m2 [mid $trunk_inn] $track(GA)-0.2 $last(A) $track(GA)+0.2
    rect m2 $first(B) $track(GB)-0.2 [lindex $lane_vref 1] $track(GB)+0.2
    via2 [mid $lane_d1] $track(DA)
    via2 [mid $lane_x1] $track(DB)
    via2 [mid $lane_vref] $track(GB)
    via2 [mid $trunk_inn] $track(GA)
    via3 [mid $trunk_inn] $track(GA)
    foreach tx $tail_x {via2 $tx $track(S)}
    if {$row == 2} {set row2_db $track(DB); set row2_gb $track(GB)}
    if {$row == 1} {set row1_ga $track(GA); set row1_db $track(DB); set pair_top_track [expr {$track(GB) + 0.2}]}
}
set pair_top_tap [expr {$pair_top_track + 0.5}]
set pair_well_top [expr {$pair_top_tap + 1.1}]
rect nwell 4.6 $pair_well_y [expr {$pair_end + 0.3}] $pair_well_top
foreach y [list $pair_tap_y $pair_top_tap] {
    tap n 5.0 $y [expr {$pair_end - 0.3}] $y+0.6
    foreach tx $tail_x {
        via1 $tx $y+0.3
        via2 $tx $y+0.3
    }
}

# lanes from the pair down to the mirror and the second stage
rect m3 [lindex $lane_d1 0] $track_d1 [lindex $lane_d1 1] $row_cy(1)-2.5
rect m3 [lindex $lane_x1 0] $gain_gate [lindex $lane_x1 1] $row1_db
rect m4 [lindex $trunk_inn 0] $uy2(0,0)-$top_inset-0.5 [lindex $trunk_inn 1] $row1_ga+0.25

# ---------------------------------------------------------------------------
# tail and second-stage source pfets in one n-well on vdda
set pmos_well_y [expr {$pair_well_top + 1.4}]
set pmos_y [expr {$pmos_well_y + 1.7}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set source_fw [expr {double($source_w) / $source_nf}]
if {$tail_fw != $source_fw} {error "tail and source pfets share one row and need equal finger widths"}
set tail_wd [mos_width pfet $tail_l $tail_nf]
set source_wd [mos_width pfet $source_l $source_nf]
set pmos_x 5.5
lassign [device xtail sky130_fd_pr__pfet_01v8 $pmos_x $pmos_y w $tail_fw l $tail_l nf $tail_nf guard 0] tcx pcy
set source_x [expr {$pmos_x + $tail_wd + 0.6}]
lassign [device xsource sky130_fd_pr__pfet_01v8 $source_x $pmos_y w $source_fw l $source_l nf $source_nf guard 0] scx2 pcy
set pmos_end [expr {$source_x + $source_wd}]
set pmos_hw [expr {$tail_fw / 2.0}]
set pmos_gate [expr {$pcy + $pmos_hw + 0.32}]
set track_vdda [list [expr {$pcy + $pmos_hw - 3.0}] [expr {$pcy - $pmos_hw + 3.0}]]
set track_tail [expr {$pcy + 2.0}]
set track_amp [expr {$pcy - 2.0}]
foreach {cx l nf net} [list $tcx $tail_l $tail_nf tail $scx2 $source_l $source_nf amp] {
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip $cx $l $nf $k]
        if {$k % 2 == 0} {
            foreach y $track_vdda {via1 $x $y}
        } elseif {$net eq "tail"} {
            via1 $x $track_tail
        } else {
            via1 $x $track_amp
        }
    }
}
rect m1 [finger $tcx $tail_l $tail_nf 0]-0.48 $pmos_gate-0.115 [finger $scx2 $source_l $source_nf [expr {$source_nf - 1}]]+0.48 $pmos_gate+0.115
foreach y $track_vdda {rect m2 4.3 $y-1.0 $pmos_end-0.3 $y+1.0}
rect m2 $pmos_x+0.3 $track_tail-0.4 $pmos_end-0.3 $track_tail+0.4
rect m2 $source_x+0.3 $track_amp-0.4 [lindex $lane_amp 1] $track_amp+0.4
foreach tx $tail_x {
    via2 $tx $track_tail
    rect m3 $tx-0.3 $pair_tap_y+0.3 $tx+0.3 $track_tail
}
note tail m3 [lindex $tail_x 0]-0.3 $track_tail-1 [lindex $tail_x 0]+0.3 $track_tail
via2 [mid $lane_amp] $track_amp

# vdda rail and well tap along the top
set height [expr {$pmos_y + $tail_fw + 1.01 + 2.4}]
set well_tap_y [expr {$height - 1.4}]
rect nwell 4.0 $pmos_well_y $pmos_end+0.6 $height-0.4
tap n 4.6 $well_tap_y $pmos_end $well_tap_y+0.6
rect m1 0 $height-1.7 $width $height
tap n 4.2 $pmos_well_y+0.5 $pmos_end $pmos_well_y+1.1
rect m2 4.3 $pmos_well_y+0.5 4.9 $height-0.4
via1 4.6 $height-0.85
via1 4.6 $pmos_well_y+0.8
foreach x {15.0 40.0} {
    rect m2 $x-0.3 [lindex $track_vdda 0] $x+0.3 $height-0.4
    via1 $x $height-0.85
}

# vbp from the gate bar up to the top edge
set vbp_x [expr {$source_x - 0.3}]
via1 $vbp_x $pmos_gate+0.045
pin vbp m2 $vbp_x-0.2 $pmos_gate $vbp_x+0.2 $height 8

# amp and out up to the top edge, each in its own lane
pin amp m3 [lindex $lane_amp 0] $miller_y+15 [lindex $lane_amp 1] $height 6
pin out m3 [lindex $lane_out 0] $ucy(0,0) [lindex $lane_out 1] $height 7

# lanes from the top edge
pin vref m3 [lindex $lane_vref 0] $row2_gb [lindex $lane_vref 1] $height 4
pin sleep m3 [lindex $lane_sleep 0] $sleep_gate+0.34 [lindex $lane_sleep 1] $height 9
pin rst m3 [lindex $lane_rst 0] $reset_gate+0.34 [lindex $lane_rst 1] $height 10
note d1 m3 [lindex $lane_d1 0] $track_d1 [lindex $lane_d1 1] $track_d1+1
note x1 m3 [lindex $lane_x1 0] $track_x1 [lindex $lane_x1 1] $track_x1+1

# supply pins
pin vdda m1 0 $height-1.7 $width $height 1
pin vss m1 0 0 $width $rail 2

puts "core: $width x [q $height] um"
file mkdir [file dirname $gds_out]
gds write $gds_out
quit -noprompt
