# Painting helpers shared by the layout scripts, all in um on the 5 nm grid

proc q {v} {return [expr {round($v * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    set x1 [q [expr $x1]]; set y1 [q [expr $y1]]
    set x2 [q [expr $x2]]; set y2 [q [expr $y2]]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1 {x y} {
    rect m1 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    rect m2 $x-0.16 $y-0.16 $x+0.16 $y+0.16
    rect via1 $x-0.13 $y-0.13 $x+0.13 $y+0.13
}

proc via2 {x y} {
    rect m2 $x-0.185 $y-0.185 $x+0.185 $y+0.185
    rect m3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect via2 $x-0.14 $y-0.14 $x+0.14 $y+0.14
}

proc via3 {x y} {
    rect m3 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect m4 $x-0.25 $y-0.25 $x+0.25 $y+0.25
    rect via3 $x-0.16 $y-0.16 $x+0.16 $y+0.16
}

proc via4 {x y} {
    rect m4 $x-0.59 $y-0.59 $x+0.59 $y+0.59
    rect m5 $x-0.71 $y-0.71 $x+0.71 $y+0.71
    rect via4 $x-0.59 $y-0.59 $x+0.59 $y+0.59
}

# substrate (p) or well (n) tap strip with its contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {set $v [q [expr [set $v]]]}
    rect ${kind}subdiff $x1 $y1 $x2 $y2
    set horizontal [expr {($x2 - $x1) > ($y2 - $y1)}]
    foreach {layer along across} {${kind}subdiffcont 0.2 0.085 li 0.12 0.17 mcon 0.25 0.085 m1 0.19 0.145} {
        set layer [subst $layer]
        if {$horizontal} {
            set middle [expr {($y1 + $y2) / 2.0}]
            rect $layer $x1+$along $middle-$across $x2-$along $middle+$across
        } else {
            set middle [expr {($x1 + $x2) / 2.0}]
            rect $layer $middle-$across $y1+$along $middle+$across $y2-$along
        }
    }
}

# a labelled port on metal; the macro's pins also carry their LEF direction and use
proc pin {name layer x1 y1 x2 y2 index {class ""} {use ""}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    if {$class ne ""} {port class $class}
    if {$use ne ""} {port use $use}
}
