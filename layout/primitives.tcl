# DRAWING PRIMITIVES
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Diffusion or tap contact with its local interconnect, which reaches 0.08 past the cut
# along the axis given.
proc dcont {type x y {axis y}} {
    square $type $x $y 0.085
    if {$axis eq "y"} {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    }
}

# Poly contact: the poly and the local interconnect each reach 0.08 past the cut along
# their own axis.
proc pcont {x y {poly_axis x} {li_axis x}} {
    if {$poly_axis eq "x"} {
        rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    } else {
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }
    if {$li_axis eq "x"} {
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    } else {
        rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    }
    square pc $x $y 0.085
}

proc mcon {x y {axis x}} {
    square mcon $x $y 0.085
    if {$axis eq "x"} {
        rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    } else {
        rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    }
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    square via2 $x $y 0.14
}

# Labels a port of the cell being drawn on a small square of its own metal.
proc pin {name index layer x y} {
    square $layer $x $y 0.07
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# COLUMN FLOORPLAN
set pitch 4.60
set track(vss)  {0.35 0.40}
set track(wbl)  {1.25 0.20}
set track(rbl)  {2.30 0.20}
set track(wblb) {3.35 0.20}
set track(vdd)  {4.25 0.40}

proc tracks {height names} {
    foreach name $names {
        lassign $::track($name) x width
        rect m2 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] $height
    }
}

proc strip {y} {
    rect m3 0 [expr {$y - 0.17}] $::pitch [expr {$y + 0.17}]
}
