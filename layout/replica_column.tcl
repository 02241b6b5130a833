drc off
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
cd $out

source $root/layout/primitives.tcl

# COLUMN NUMBERS
# The replica keeps the drawn column's heights and the bitcell's read stack, and needs
# layout/column.tcl to have drawn its cells into build/layout first.
set cell_height 3.22
set rpre_height 3.30
set wdrv_height 3.70
set wpre_height 2.64
set rows 16
set on_rows {12 13 14 15}  ;# far end of the bitline from the sense stage
set load_rows {4 5 6 7 8 9 10 11 12 13 14 15}  ;# nearest the rwl_rep pin, which keeps its track short
set w_read 0.65
set l_read 0.40
set bit_wwl 1.125
set bit_rwl 2.15
set y_n 0.575              ;# source contacts, on the latch diffusion's centre line
set y_rd 1.40
set y_ra 2.01
set y_rbl 2.57
set y_rd_tap 1.62
set x_read 4.13
set x_load 1.215           ;# gate load in the latch area, 0.27 clear of the substrate tap
set x_rwl_rep [lindex $track(wbl) 0]

# Labels of a saved cell as {name layer x1 y1 x2 y2} in um, in port order
proc saved_labels {cell} {
    set file [open $::out/$cell.mag]
    set labels {}
    foreach line [split [read $file] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line - layer x1 y1 x2 y2 name]} {
            lappend labels [list $name $layer [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] \
                [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        }
    }
    close $file
    return $labels
}

proc label_y {labels name} {
    foreach item $labels {
        lassign $item label layer x1 y1 x2 y2
        if {$label eq $name} {return [expr {($y1 + $y2) / 2}]}
    }
    error "no label $name"
}

# SENSE CELL
# rbl_sense carries sae as a metal 3 strip across the whole pitch, which would join the data
# columns' sae. The replica takes a flat copy with the strip cut back to a stub that ties sae
# to vss, 0.355 from the edge.
proc draw_replica_sense {} {
    load rbl_sense
    box 0 0 0 0
    select top cell
    set height [expr {[lindex [box values] 3] * 0.005}]
    set labels [saved_labels rbl_sense]
    set y_sae [label_y $labels sae]
    flatten -nolabels replica_sense
    load replica_sense

    set x_tie 0.52
    set x_stub_end 2.015  ;# the sae via2 at 1.85 keeps its metal 3
    box values 0um [format %.3fum [expr {$y_sae - 0.2}]] [format %.3fum [expr {$x_tie - 0.165}]] \
        [format %.3fum [expr {$y_sae + 0.2}]]
    erase m3
    box values [format %.3fum $x_stub_end] [format %.3fum [expr {$y_sae - 0.2}]] \
        [format %.3fum $::pitch] [format %.3fum [expr {$y_sae + 0.2}]]
    erase m3
    via2 $x_tie $y_sae

    set index 0
    foreach item $labels {
        lassign $item name layer x1 y1 x2 y2
        if {$name eq "sae"} continue
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make [incr index]
    }
    box values 0um 0um [format %.3fum $::pitch] [format %.3fum $height]
    save replica_sense
    return $height
}

# SLOT DRAWING
# A slot is drawn in the bitcell's coordinates. Odd slots are flipped like the column's odd rows.
proc y_at {y} {
    if {$::slot_flip} {
        return [expr {$::slot_bottom + $::cell_height - $y}]
    }
    return [expr {$::slot_bottom + $y}]
}

proc srect {layer x1 y1 x2 y2} {
    set a [y_at $y1]
    set b [y_at $y2]
    rect $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}]
}

# The bitcell's read stack: source, data gate, access gate and drain up one diffusion, with
# the gate contacts on the side given (-1 left, as in the bitcell, or 1 right)
proc read_stack {x side} {
    global w_read l_read y_n y_rd y_ra y_rbl y_rd_tap bit_rwl
    set x_left [expr {$x - $w_read / 2}]
    set x_right [expr {$x + $w_read / 2}]
    srect ndiff $x_left 0.30 $x_right [expr {$y_rbl + 0.125}]
    dcont ndc $x [y_at $y_n] x
    dcont ndc $x [y_at [expr {$y_rd - 0.20}]]
    srect li [expr {$x - 0.085}] $y_n [expr {$x + 0.085}] [expr {$y_rd - 0.20}]
    dcont ndc $x [y_at $y_rbl]
    srect poly [expr {$x_left - 0.13}] $y_rd [expr {$x_right + 0.13}] [expr {$y_rd + $l_read}]
    srect poly [expr {$x_left - 0.13}] $y_ra [expr {$x_right + 0.13}] [expr {$y_ra + $l_read}]
    set x_tap [expr {$x + $side * 0.60}]
    pcont $x_tap [y_at $y_rd_tap]
    pcont $x_tap [y_at $bit_rwl]
    mcon $x_tap [y_at $bit_rwl]
    mcon $x [y_at $y_n] y
    srect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] $y_n
    return $x_tap
}

proc draw_slot {row} {
    global cell_height y_n y_rd y_rbl y_rd_tap bit_wwl bit_rwl x_read x_load x_rwl_rep pitch
    set h $cell_height
    set ::slot_bottom [expr {$::array_bottom + $row * $h}]
    set ::slot_flip [expr {$row % 2}]

    # rails and substrate tap
    srect m1 0 0 $pitch 0.17
    srect m1 0 [expr {$h - 0.17}] $pitch $h
    srect psd 0.28 [expr {$y_n - 0.205}] 0.62 [expr {$y_n + 0.205}]
    dcont psc 0.45 [y_at $y_n]
    mcon 0.45 [y_at $y_n]
    via1 0.35 [y_at $y_n]
    srect m1 0.22 0 0.48 $y_n
    via1 4.25 [y_at $h]

    # replica stack
    set x_tap [read_stack $x_read -1]
    mcon $x_read [y_at $y_rbl]
    srect m1 2.17 [expr {$y_rbl - 0.115}] [expr {$x_read + 0.115}] [expr {$y_rbl + 0.115}]
    via1 2.30 [y_at $y_rbl]

    # read bitline shields, as in the bitcell
    srect m2 2.94 0 3.08 $h
    via1 2.94 [y_at 0.16]
    srect m2 1.52 0 1.66 0.735
    via1 1.66 [y_at 0.16]
    srect m2 1.49 0.875 1.63 $h
    via1 1.63 [y_at [expr {$h - 0.16}]]

    # wblb track at vss
    via1 3.35 [y_at 0.16]

    # write word line at vss
    # The bitcell's word line jumper and via stack stay, so the bitline sees the same metal,
    # and the strip stops 0.30 short of both edges, clear of the data columns' strips.
    srect m1 1.115 [expr {$bit_wwl - 0.115}] 3.445 [expr {$bit_wwl + 0.115}]
    via1 1.91 [y_at $bit_wwl]
    via2 1.91 [y_at $bit_wwl]
    via1 2.94 [y_at $bit_wwl]
    srect m3 0.30 [expr {$bit_wwl - 0.17}] [expr {$pitch - 0.30}] [expr {$bit_wwl + 0.17}]

    # read word line passes through
    strip [y_at $bit_rwl]

    # latch straps under the bitline
    # Without the latch's local interconnect the bitline carried 1.1 fF less wire than a data
    # bitline. Its pull-up supply strap (to vdd, as through the well tap), its q and qb
    # straps (to the jumpers above them) and its vss strap stay.
    srect li 2.195 1.915 2.365 2.60
    srect li 1.695 2.43 2.365 2.60
    srect li 1.695 2.43 1.865 2.955
    mcon 1.78 [y_at 2.79] y
    srect m1 1.665 2.79 1.895 $h
    srect li 1.515 1.04 2.705 1.21
    mcon 2.55 [y_at $bit_wwl]
    srect li 2.15 1.46 3.045 1.63
    mcon 2.40 [y_at 1.545]
    srect m1 2.165 0 2.395 0.72

    # data gate on the bitcell's q jumper, access gate to rwl_rep or vss
    mcon $x_tap [y_at $y_rd_tap]
    if {$row in $::on_rows} {
        srect m1 2.10 [expr {$y_rd_tap - 0.115}] 4.38 [expr {$y_rd_tap + 0.115}]
        via1 4.25 [y_at $y_rd_tap]
        srect m1 1.09 [expr {$bit_rwl - 0.115}] [expr {$x_tap + 0.145}] [expr {$bit_rwl + 0.115}]
        via1 [expr {$x_rwl_rep - 0.03}] [y_at $bit_rwl]  ;# 0.14 clear of the upper shield
    } else {
        srect m1 2.10 [expr {$y_rd_tap - 0.115}] [expr {$x_tap + 0.115}] [expr {$y_rd_tap + 0.115}]
        via1 2.94 [y_at $y_rd_tap]
        srect m1 [expr {$x_tap - 0.115}] $y_rd_tap [expr {$x_tap + 0.115}] $bit_rwl
    }
    if {$row ni $::load_rows} return

    # gate load: access gate on rwl_rep, data gate on its own source, drain on the vdd rail
    set x_load_tap [read_stack $x_load 1]
    srect m1 1.09 [expr {$bit_rwl - 0.115}] [expr {$x_load_tap + 0.145}] [expr {$bit_rwl + 0.115}]
    via1 [expr {$x_rwl_rep - 0.03}] [y_at $bit_rwl]
    srect li [expr {$x_load - 0.085}] [expr {$y_rd - 0.20}] [expr {$x_load + 0.085}] 1.63
    srect li [expr {$x_load - 0.085}] 1.46 $x_load_tap 1.63
    mcon $x_load [y_at $y_rbl]
    srect m1 [expr {$x_load - 0.115}] $y_rbl [expr {$x_load + 0.115}] $h
}

# SPACER
# Stands where the data column has its write driver and write precharge: the same vss, rbl and
# vdd tracks, no devices, and the control strips at vss, 0.30 short of both edges.
proc draw_spacer {bottom top strips} {
    foreach name {vss rbl vdd} {
        lassign $::track($name) x width
        rect m2 [expr {$x - $width / 2}] $bottom [expr {$x + $width / 2}] $top
    }
    foreach y $strips {
        rect m3 0.30 [expr {$y - 0.17}] [expr {$::pitch - 0.30}] [expr {$y + 0.17}]
        via2 0.52 $y
    }
}

# REPLICA COLUMN
proc draw_replica_column {} {
    global cell_height rpre_height wdrv_height wpre_height rows bit_rwl x_rwl_rep pitch
    set sense_height [draw_replica_sense]
    set sense_labels [saved_labels rbl_sense]
    set column_labels [saved_labels column]
    set precharge_labels [saved_labels rbl_precharge]
    cellname create replica_column
    load replica_column

    box 0 0 0 0
    getcell replica_sense child 0 0 parent 0um 0um
    set y_precharge $sense_height
    getcell rbl_precharge child 0 0 parent 0um ${y_precharge}um
    set spacer_bottom [expr {$y_precharge + $rpre_height}]
    set ::array_bottom [expr {$spacer_bottom + $wdrv_height + $wpre_height}]
    set top [expr {$::array_bottom + $rows * $cell_height}]
    draw_spacer $spacer_bottom $::array_bottom \
        [list [label_y $column_labels wdrv] [label_y $column_labels wpre_b]]

    for {set row 0} {$row < $rows} {incr row} {
        draw_slot $row
    }
    foreach name {vss rbl vdd wblb} {
        lassign $::track($name) x width
        rect m2 [expr {$x - $width / 2}] $::array_bottom [expr {$x + $width / 2}] $top
    }

    # rwl_rep
    # Runs on the wbl track: the twelve gate loads sit beside it in the latch area, so only
    # the four on stacks reach under the read bitline to it. The sense_out track below takes
    # the same x, so rwl_rep leaves at the top, and starts at the lowest gate load's tap.
    set first [lindex $::load_rows 0]
    set ::slot_bottom [expr {$::array_bottom + $first * $cell_height}]
    set ::slot_flip [expr {$first % 2}]
    lassign $::track(wbl) x width
    rect m2 [expr {$x - $width / 2}] [expr {[y_at $bit_rwl] - 0.16}] [expr {$x + $width / 2}] $top

    # sense_out leaves at the bottom edge, on the sense cell's own sense_out track
    lassign $::track(wbl) x width
    rect m2 [expr {$x - $width / 2}] 0 [expr {$x + $width / 2}] [label_y $sense_labels sense_out]

    set index 0
    pin rwl_rep [incr index] m2 $x_rwl_rep [expr {$top - 0.3}]
    pin rpre_b [incr index] m3 0.2 [expr {$y_precharge + [label_y $precharge_labels rpre_b]}]
    pin sense_out [incr index] m2 $x 0.07
    for {set row 0} {$row < $rows} {incr row} {
        set y_rwl [label_y $column_labels rwl$row]
        pin rwl$row [incr index] m3 0.2 $y_rwl
        pin rwl$row $index m3 [expr {$pitch - 0.2}] $y_rwl
    }
    pin vdd [incr index] m2 4.25 [expr {$top - 0.3}]
    pin vss [incr index] m2 0.35 [expr {$top - 0.3}]
    save replica_column
    gds write replica_column
}

draw_replica_column
quit -noprompt
