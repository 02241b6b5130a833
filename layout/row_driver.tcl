drc off
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
cd $out

source $root/layout/primitives.tcl

# ROW DRIVER
# Twelve vertical gates over one N and one P diffusion: the NAND2's fingers (high, low,
# low, high) and then the inverter's eight, which share the NAND's last supply contacts.
# Taps butt both diffusions at the left end. The inputs run on metal 2 over the NAND and
# the wordline leaves on a metal 2 bar near the right edge.
set driver_height 3.22
set gate_pitch 0.43     ;# a diffusion contact between gates, 0.055 from each
set w_n 0.65
set w_p 1.0
set l_gate 0.15

proc draw_row_driver {} {
    global driver_height gate_pitch w_n w_p l_gate
    set h $driver_height
    cellname create row_driver
    load row_driver

    # contact columns 0 to 12, gates between them
    for {set j 0} {$j <= 12} {incr j} {
        set xc($j) [expr {0.645 + $j * $gate_pitch}]
    }
    for {set i 1} {$i <= 12} {incr i} {
        set xg($i) [expr {$xc([expr {$i - 1}]) + $gate_pitch / 2}]
    }
    set tap_left 0.18
    set tap_right 0.485
    set x_tap 0.305         ;# 0.17 from the first diffusion contact
    set diff_right [expr {$xc(12) + 0.125}]
    set width [expr {$diff_right + 0.18}]

    # Gate ends clear the mirrored row by 0.21 and the P diffusion's HVTP clears its mirror by 0.38
    set n_bottom 0.25
    set n_top [expr {$n_bottom + $w_n}]
    set p_bottom 1.835
    set p_top [expr {$p_bottom + $w_p}]
    set n_rows [list [expr {$n_bottom + 0.145}] [expr {$n_top - 0.145}]]
    lassign $n_rows y_nb y_nt
    set y_pm [expr {($p_bottom + $p_top) / 2}]
    set p_rows [list [expr {$y_pm - 0.34}] $y_pm [expr {$y_pm + 0.34}]]
    set y_lower [expr {$n_top + 0.275}]    ;# poly contact 0.19 above the N diffusion
    set y_upper [expr {$p_bottom - 0.32}] ;# poly contact 0.235 below the P diffusion

    # DIFFUSION AND TAPS
    rect ndiff $tap_right $n_bottom $diff_right $n_top
    rect pdiff $tap_right $p_bottom $diff_right $p_top
    rect psd $tap_left $n_bottom $tap_right $n_top
    rect nsd $tap_left $p_bottom $tap_right $p_top
    square psc $x_tap [expr {($n_bottom + $n_top) / 2}] 0.085
    foreach y [list [expr {$y_pm - 0.17}] [expr {$y_pm + 0.17}]] {
        square nsc $x_tap $y 0.085
    }
    rect nwell 0 1.40 $width $h

    # GATES
    for {set i 1} {$i <= 12} {incr i} {
        rect poly [expr {$xg($i) - $l_gate / 2}] [expr {$n_bottom - 0.13}] \
            [expr {$xg($i) + $l_gate / 2}] [expr {$p_top + 0.13}]
    }
    for {set i 1} {$i <= 12} {incr i} {
        rect pfethvt [expr {$xg($i) - $l_gate / 2}] $p_bottom [expr {$xg($i) + $l_gate / 2}] $p_top
    }

    # low: the middle gates on one bridge, contacted beside the wl_b riser
    set x_low [expr {$xc(2) - 0.155}]
    rect poly [expr {$xg(2) - $l_gate / 2}] [expr {$y_lower - 0.165}] [expr {$xg(3) + $l_gate / 2}] [expr {$y_lower + 0.165}]
    pcont $x_low $y_lower y y
    rect li 0.185 [expr {$y_lower - 0.085}] [expr {$x_low + 0.085}] [expr {$y_lower + 0.085}]
    mcon 0.35 $y_lower
    via1 0.35 $y_lower

    # high: the outer gates joined on metal 1
    foreach i {1 4} {
        pcont $xg($i) $y_upper y x
        mcon $xg($i) $y_upper
    }
    rect m1 [expr {$xg(1) - 0.145}] [expr {$y_upper - 0.115}] [expr {$xg(4) + 0.145}] [expr {$y_upper + 0.115}]
    via1 $xg(4) $y_upper

    # inverter input bar, reached by the wl_b riser
    rect poly [expr {$xg(5) - $l_gate / 2}] [expr {$y_lower - 0.135}] [expr {$xg(12) + $l_gate / 2}] [expr {$y_lower + 0.135}]
    for {set j 5} {$j <= 11} {incr j} {
        pcont $xc($j) $y_lower
    }
    set x_riser [expr {$xc(2) + 0.185}]
    rect li [expr {$x_riser - 0.085}] [expr {$y_lower - 0.085}] [expr {$xc(11) + 0.165}] [expr {$y_lower + 0.085}]

    # N CONTACTS
    # Columns 1 and 3 (the NAND's stack node) contact only the bottom row and join under
    # column 2, which contacts only the top row and carries wl_b up.
    foreach j {0 4 6 8 10 12} {
        foreach y $n_rows {square ndc $xc($j) $y 0.085}
        rect li [expr {$xc($j) - 0.085}] 0 [expr {$xc($j) + 0.085}] [expr {$y_nt + 0.165}]
        mcon $xc($j) 0.18 y
    }
    rect li [expr {$x_tap - 0.085}] 0 $xc(0) [expr {$y_nt + 0.165}]
    foreach j {1 3} {square ndc $xc($j) $y_nb 0.085}
    rect li [expr {$xc(1) - 0.165}] [expr {$y_nb - 0.085}] [expr {$xc(3) + 0.165}] [expr {$y_nb + 0.085}]
    square ndc $xc(2) $y_nt 0.085
    rect li [expr {$xc(2) - 0.165}] [expr {$y_nt - 0.085}] [expr {$xc(2) + 0.165}] [expr {$y_nt + 0.085}]
    foreach j {5 7 9 11} {
        foreach y $n_rows {square ndc $xc($j) $y 0.085}
        rect li [expr {$xc($j) - 0.085}] [expr {$y_nb - 0.165}] [expr {$xc($j) + 0.085}] [expr {$y_nt + 0.165}]
        mcon $xc($j) $y_nt
    }

    # P CONTACTS
    # Columns 1 and 3 (wl_b) join along the bottom row, under column 2, which contacts
    # only its upper two rows.
    lassign $p_rows y_pb - y_pt
    foreach j {0 4 6 8 10 12} {
        foreach y $p_rows {square pdc $xc($j) $y 0.085}
        rect li [expr {$xc($j) - 0.085}] [expr {$y_pb - 0.165}] [expr {$xc($j) + 0.085}] $h
        mcon $xc($j) [expr {$h - 0.18}] y
    }
    rect li [expr {$x_tap - 0.085}] [expr {$y_pb - 0.165}] $xc(0) $h
    foreach y [list $y_pm $y_pt] {square pdc $xc(2) $y 0.085}
    rect li [expr {$xc(2) - 0.165}] [expr {$y_pm - 0.085}] [expr {$xc(2) + 0.165}] $h
    mcon $xc(2) [expr {$h - 0.18}] y
    foreach j {1 3} {
        foreach y $p_rows {square pdc $xc($j) $y 0.085}
        rect li [expr {$xc($j) - 0.085}] $y_pb [expr {$xc($j) + 0.085}] [expr {$y_pt + 0.165}]
    }
    rect li [expr {$xc(1) - 0.165}] [expr {$y_pb - 0.085}] [expr {$xc(3) + 0.165}] [expr {$y_pb + 0.085}]
    foreach j {5 7 9 11} {
        foreach y $p_rows {square pdc $xc($j) $y 0.085}
        rect li [expr {$xc($j) - 0.085}] [expr {$y_pb - 0.165}] [expr {$xc($j) + 0.085}] [expr {$y_pt + 0.165}]
    }
    rect li [expr {$x_riser - 0.085}] [expr {$y_nt - 0.085}] [expr {$x_riser + 0.085}] [expr {$y_pb + 0.085}]

    # RAILS
    rect m1 0 0 $width 0.17
    rect m1 0 [expr {$h - 0.17}] $width $h

    # wl
    set x_wl [expr {$width - 0.44}]
    foreach j {5 7 9 11} {mcon $xc($j) $y_pm}
    rect m1 [expr {$xc(5) - 0.145}] [expr {$y_nt - 0.115}] [expr {$x_wl + 0.13}] [expr {$y_nt + 0.115}]
    rect m1 [expr {$xc(5) - 0.145}] [expr {$y_pm - 0.115}] [expr {$x_wl + 0.13}] [expr {$y_pm + 0.115}]
    rect m1 [expr {$x_wl - 0.13}] [expr {$y_nt - 0.115}] [expr {$x_wl + 0.13}] [expr {$y_pm + 0.115}]
    foreach y [list $y_nt [expr {($y_nt + $y_pm) / 2}] $y_pm] {
        via1 $x_wl $y
    }

    # METAL 2
    foreach x [list 0.35 $xg(4)] {
        rect m2 [expr {$x - 0.14}] 0.80 [expr {$x + 0.14}] [expr {$h - 0.80}]
    }
    rect m2 [expr {$x_wl - 0.14}] 0.50 [expr {$x_wl + 0.14}] 2.72

    set index 0
    foreach {name layer x y} [list low m2 0.35 1.6 high m2 $xg(4) 1.6 wl m2 $x_wl 1.6 \
            vdd m1 3.0 [expr {$h - 0.085}] vss m1 3.0 0.085] {
        pin $name [incr index] $layer $x $y
    }
    save row_driver
    gds write row_driver
}

draw_row_driver
quit -noprompt
