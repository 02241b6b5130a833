drc off
set root [file dirname [file dirname [file normalize [info script]]]]
set out $root/build/layout
file mkdir $out
cd $out

source $root/layout/primitives.tcl

# BITCELL
# Latch and write access run along one N diffusion under vertical gates (wbl, PG1, q, PD1,
# vss, PD2, qb, PG2, wblb), the pull-ups along one P diffusion above it, and the read stack
# on its own diffusion at the right with horizontal gates.
set cell_height 3.22
set w_pd 0.55          ;# pull-downs and write access
set l_pd 0.15
set w_pu 0.42
set l_pu 0.40          ;# long pull-ups for standby current
set w_read 0.65        ;# read stack: the widest whose gate end stays inside the pitch
set l_read 0.40        ;# 1.86 times the read current of 0.55/0.60, at 0.79 times the gate area
set bit_wwl 1.125      ;# word line taps, also q to the second inverter
set bit_rwl 2.15

proc draw_bitcell {} {
    global cell_height w_pd l_pd w_pu l_pu w_read l_read
    set h $cell_height
    cellname create bitcell
    load bitcell

    # latch and access diffusion
    set xs {1.17 1.60 2.28 2.96 3.39}
    lassign $xs x_wbl x_q x_vss x_qb x_wblb
    set n_bottom 0.30
    set n_top [expr {$n_bottom + $w_pd}]
    set y_n [expr {($n_bottom + $n_top) / 2}]
    rect ndiff [expr {$x_wbl - 0.125}] $n_bottom [expr {$x_wblb + 0.125}] $n_top
    foreach x $xs {
        dcont ndc $x $y_n
    }

    # pull-up diffusion
    set p_bottom 1.87
    set p_top [expr {$p_bottom + $w_pu}]
    set y_p [expr {($p_bottom + $p_top) / 2}]
    rect pdiff [expr {$x_q - 0.125}] $p_bottom [expr {$x_qb + 0.125}] $p_top
    foreach x [list $x_q $x_vss $x_qb] {
        dcont pdc $x $y_p
    }
    rect nwell [expr {$x_q - 0.305}] [expr {$p_bottom - 0.18}] [expr {$x_qb + 0.305}] $h

    # gates
    set gate_bottom [expr {$n_bottom - 0.13}]
    set x_pg1 [expr {($x_wbl + $x_q) / 2}]
    set x_pg2 [expr {($x_qb + $x_wblb) / 2}]
    set x_inv1 [expr {($x_q + $x_vss) / 2}]
    set x_inv2 [expr {($x_vss + $x_qb) / 2}]
    set y_lower $::bit_wwl
    set y_upper 1.545  ;# qb to the first inverter
    rect poly [expr {$x_pg1 - $l_pd / 2}] $gate_bottom [expr {$x_pg1 + $l_pd / 2}] $y_lower
    rect poly [expr {$x_pg2 - $l_pd / 2}] $gate_bottom [expr {$x_pg2 + $l_pd / 2}] $y_lower
    foreach x [list $x_inv1 $x_inv2] {
        rect poly [expr {$x - $l_pd / 2}] $gate_bottom [expr {$x + $l_pd / 2}] 1.0
        rect poly [expr {$x - $l_pu / 2}] 1.0 [expr {$x + $l_pu / 2}] [expr {$p_top + 0.13}]
    }
    pcont [expr {$x_pg1 - 0.125}] $y_lower x y
    pcont [expr {$x_pg2 + 0.125}] $y_lower x y
    pcont $x_inv2 $y_lower y y
    pcont $x_inv1 $y_upper y y

    # cross-coupling
    rect li [expr {$x_q - 0.085}] [expr {$y_n - 0.165}] [expr {$x_q + 0.085}] [expr {$y_p + 0.165}]
    rect li [expr {$x_qb - 0.085}] [expr {$y_n - 0.165}] [expr {$x_qb + 0.085}] [expr {$y_p + 0.165}]
    rect li [expr {$x_q - 0.085}] [expr {$y_lower - 0.085}] [expr {$x_inv2 + 0.085}] [expr {$y_lower + 0.085}]
    rect li [expr {$x_inv1 - 0.085}] [expr {$y_upper - 0.085}] [expr {$x_qb + 0.085}] [expr {$y_upper + 0.085}]

    # read stack
    # The access gate keeps its lower edge, so that the read word line's tap still lands on it,
    # and the data gate sits 0.21 below it. The bitline contact sits 0.16 above the access gate,
    # where its jumper clears the read word line's via by 0.145.
    set x_read 4.13
    set y_ra 2.01
    set y_rd [expr {$y_ra - 0.21 - $l_read}]
    set y_rbl [expr {$y_ra + $l_read + 0.16}]
    set x_left [expr {$x_read - $w_read / 2}]
    set x_right [expr {$x_read + $w_read / 2}]
    rect ndiff $x_left $n_bottom $x_right [expr {$y_rbl + 0.125}]
    dcont ndc $x_read $y_n x
    dcont ndc $x_read [expr {$y_rd - 0.20}]  ;# a second source contact next to the data gate
    rect li [expr {$x_read - 0.085}] $y_n [expr {$x_read + 0.085}] [expr {$y_rd - 0.20}]
    dcont ndc $x_read $y_rbl
    rect poly [expr {$x_left - 0.13}] $y_rd [expr {$x_right + 0.13}] [expr {$y_rd + $l_read}]
    rect poly [expr {$x_left - 0.13}] $y_ra [expr {$x_right + 0.13}] [expr {$y_ra + $l_read}]
    set x_tap 3.53
    set y_rd_tap 1.62
    set y_ra_tap $::bit_rwl
    pcont $x_tap $y_rd_tap
    pcont $x_tap $y_ra_tap

    # well taps
    rect psd 0.28 [expr {$y_n - 0.205}] 0.62 [expr {$y_n + 0.205}]
    dcont psc 0.45 $y_n
    set y_ntap 2.79
    set x_ntap [expr {$x_vss - 0.50}]
    rect nsd [expr {$x_ntap - 0.125}] [expr {$y_ntap - 0.205}] [expr {$x_ntap + 0.125}] [expr {$y_ntap + 0.205}]
    dcont nsc $x_ntap $y_ntap
    rect li [expr {$x_vss - 0.085}] $y_p [expr {$x_vss + 0.085}] 2.60
    rect li [expr {$x_ntap - 0.085}] 2.43 [expr {$x_vss + 0.085}] 2.60
    rect li [expr {$x_ntap - 0.085}] 2.43 [expr {$x_ntap + 0.085}] $y_ntap

    # rails
    rect m1 0 0 $::pitch 0.17
    rect m1 0 [expr {$h - 0.17}] $::pitch $h
    mcon 0.45 $y_n
    via1 0.35 $y_n
    rect m1 0.22 0 0.48 $y_n
    mcon $x_vss $y_n y
    rect m1 [expr {$x_vss - 0.115}] 0 [expr {$x_vss + 0.115}] $y_n
    mcon $x_read $y_n y
    rect m1 [expr {$x_read - 0.115}] 0 [expr {$x_read + 0.115}] $y_n
    mcon $x_ntap $y_ntap y
    rect m1 [expr {$x_ntap - 0.115}] $y_ntap [expr {$x_ntap + 0.115}] $h
    via1 4.25 $h

    # bit lines
    mcon $x_wbl $y_n y
    via1 1.25 $y_n
    mcon $x_wblb $y_n y
    via1 3.35 $y_n
    mcon $x_read $y_rbl
    rect m1 2.17 [expr {$y_rbl - 0.115}] [expr {$x_read + 0.115}] [expr {$y_rbl + 0.115}]
    via1 2.30 $y_rbl

    # write word line
    mcon [expr {$x_pg1 - 0.125}] $y_lower
    mcon [expr {$x_pg2 + 0.125}] $y_lower
    rect m1 [expr {$x_pg1 - 0.27}] [expr {$y_lower - 0.115}] [expr {$x_pg2 + 0.27}] [expr {$y_lower + 0.115}]
    via1 1.91 $y_lower
    via2 1.91 $y_lower
    strip $y_lower

    # q to the read stack
    mcon $x_q $y_rd_tap
    mcon $x_tap $y_rd_tap
    rect m1 [expr {$x_q - 0.115}] [expr {$y_rd_tap - 0.115}] [expr {$x_tap + 0.115}] [expr {$y_rd_tap + 0.115}]

    # read word line
    mcon $x_tap $y_ra_tap
    via1 3.75 $y_ra_tap
    rect m1 $x_tap [expr {$y_ra_tap - 0.115}] 3.75 [expr {$y_ra_tap + 0.115}]
    via2 3.75 $y_ra_tap
    strip $y_ra_tap

    tracks $h {vss wbl rbl wblb vdd}

    # read bitline shields
    # A supply track on each side of RBL, next to the write bitline, so that a write bitline's
    # fall no longer couples into a read. The right one runs whole and meets vss at the lower rail.
    # On the left the write bitline's via and the write word line's via leave no room for one
    # straight track: the lower part meets vss, the upper part vdd, 0.14 apart.
    rect m2 2.94 0 3.08 $h
    via1 2.94 0.16
    rect m2 1.52 0 1.66 0.735
    via1 1.66 0.16
    rect m2 1.49 0.875 1.63 $h
    via1 1.63 [expr {$h - 0.16}]

    set index 0
    foreach {name layer x y} [list wwl m3 0.2 $y_lower rwl m3 0.2 $y_ra_tap wbl m2 1.25 1.6 \
            wblb m2 3.35 1.6 rbl m2 2.30 1.6 vdd m2 4.25 1.6 vss m2 0.35 1.6] {
        pin $name [incr index] $layer $x $y
    }
    save bitcell
}

# WRITE PRECHARGE
# Equaliser on the lower diffusion, the two precharge devices on the upper one, all three
# gates on one bar with its contact left of the diffusions.
set wpre_height 2.64
set w_pre 1.0
set w_eq 0.64

proc draw_wbl_precharge {} {
    global wpre_height w_pre w_eq
    set h $wpre_height
    cellname create wbl_precharge
    load wbl_precharge
    rect nwell 0 0.10 $::pitch [expr {$h - 0.10}]

    set eq_bottom 0.40
    set eq_top [expr {$eq_bottom + $w_eq}]
    set y_eq [expr {($eq_bottom + $eq_top) / 2}]
    rect pdiff 1.125 $eq_bottom 3.475 $eq_top
    dcont pdc 1.25 $y_eq
    dcont pdc 3.35 $y_eq

    set bar_bottom [expr {$eq_top + 0.08}]
    set ::wpre_bar [expr {$bar_bottom + 0.075}]
    set bar_top [expr {$bar_bottom + 0.15}]
    set y_bar [expr {($bar_bottom + $bar_top) / 2}]
    set pre_bottom [expr {$bar_top + 0.075}]
    set pre_top [expr {$pre_bottom + $w_pre}]
    rect pdiff 1.125 $pre_bottom 3.475 $pre_top
    set y_low [expr {$pre_bottom + 0.145}]
    set y_high [expr {$pre_top - 0.145}]
    dcont pdc 2.30 $y_low
    dcont pdc 1.25 $y_high
    dcont pdc 3.35 $y_high

    rect poly 2.225 [expr {$eq_bottom - 0.13}] 2.375 $bar_top
    rect poly 0.585 $bar_bottom 2.90 $bar_top
    foreach x {1.775 2.825} {
        rect poly [expr {$x - 0.075}] $bar_bottom [expr {$x + 0.075}] [expr {$pre_top + 0.13}]
    }
    pcont 0.75 $y_bar
    mcon 0.75 $y_bar
    via1 0.85 $y_bar
    via2 0.85 $y_bar
    strip $y_bar

    rect nsd 3.88 [expr {$y_low - 0.205}] 4.22 [expr {$y_low + 0.205}]
    dcont nsc 4.05 $y_low
    mcon 2.30 $y_low
    mcon 4.05 $y_low
    rect m1 2.185 [expr {$y_low - 0.115}] 4.38 [expr {$y_low + 0.115}]
    via1 4.25 $y_low

    foreach {x y} [list 1.25 $y_eq 3.35 $y_eq 1.25 $y_high 3.35 $y_high] {
        mcon $x $y y
        via1 $x $y
    }
    tracks $h {vss wbl rbl wblb vdd}

    set index 0
    foreach {name layer x y} [list wpre_b m3 0.2 $y_bar wbl m2 1.25 0.2 wblb m2 3.35 0.2 vdd m2 4.25 0.2] {
        pin $name [incr index] $layer $x $y
    }
    save wbl_precharge
}

# WRITE DRIVER
# Both stacks on one diffusion (wbl, enable, data, vss, data, enable, wblb). The enable
# gates meet on a bar below it and take wdrv through a contact between the data gates.
set wdrv_height 3.70
set w_drive 2.0        ;# enable and data devices, one finger each

proc draw_write_driver {} {
    global wdrv_height w_drive
    set h $wdrv_height
    cellname create write_driver
    load write_driver

    set bottom 0.80
    set top [expr {$bottom + $w_drive}]
    rect ndiff 1.125 $bottom 3.475 $top
    set rows [list [expr {$bottom + 0.30}] [expr {($bottom + $top) / 2}] [expr {$top - 0.30}]]
    foreach x {1.25 2.30 3.35} {
        foreach y $rows {
            square ndc $x $y 0.085
        }
        rect li [expr {$x - 0.085}] [expr {$bottom + 0.135}] [expr {$x + 0.085}] [expr {$top - 0.135}]
    }

    set bar_bottom 0.31
    set bar_top 0.46
    set y_bar [expr {($bar_bottom + $bar_top) / 2}]
    set ::wdrv_bar $y_bar
    foreach x {1.465 3.135} {
        rect poly [expr {$x - 0.075}] $bar_bottom [expr {$x + 0.075}] [expr {$top + 0.13}]
    }
    rect poly 1.39 $bar_bottom 3.21 $bar_top
    pcont 2.30 $y_bar
    rect li 1.69 [expr {$y_bar - 0.085}] 2.30 [expr {$y_bar + 0.085}]
    mcon 1.775 $y_bar
    via1 1.775 $y_bar
    via2 1.775 $y_bar
    strip $y_bar

    set y_data 3.30
    set ::wdrv_data $y_data
    foreach {x x_via name x1 x2} {1.825 1.775 db 0.80 1.94 2.775 2.825 d 2.66 3.80} {
        rect poly [expr {$x - 0.075}] [expr {$bottom - 0.13}] [expr {$x + 0.075}] $y_data
        pcont $x $y_data
        mcon $x $y_data
        via1 $x_via $y_data
        via2 $x_via $y_data
        rect m3 $x1 [expr {$y_data - 0.17}] $x2 [expr {$y_data + 0.17}]
    }

    set y_vss [lindex $rows 0]
    rect psd 0.20 [expr {$y_vss - 0.205}] 0.60 [expr {$y_vss + 0.205}]
    dcont psc 0.40 $y_vss
    mcon 0.40 $y_vss
    mcon 2.30 $y_vss
    rect m1 0.22 [expr {$y_vss - 0.115}] 2.415 [expr {$y_vss + 0.115}]
    via1 0.35 $y_vss

    set y_bit [lindex $rows 2]
    foreach x {1.25 3.35} {
        mcon $x $y_bit y
        via1 $x $y_bit
    }
    tracks $h {vss rbl vdd}
    foreach name {wbl wblb} {
        lassign $::track($name) x width
        rect m2 [expr {$x - $width / 2}] [expr {$y_bit - 0.16}] [expr {$x + $width / 2}] $h
    }

    set index 0
    foreach {name layer x y} [list wdrv m3 0.2 $y_bar d m3 3.6 $y_data db m3 1.0 $y_data \
            wbl m2 1.25 [expr {$h - 0.2}] wblb m2 3.35 [expr {$h - 0.2}] vss m2 0.35 0.2] {
        pin $name [incr index] $layer $x $y
    }
    save write_driver
}

# READ PRECHARGE AND HALF-KEEPER
# The keeper's 2 um gate runs along y on its own diffusion under the sense_out track.
set rpre_height 3.30
set w_rpre 1.0
set w_keep 0.42
set l_keep 2.0

proc draw_rbl_precharge {} {
    global rpre_height w_rpre w_keep l_keep
    set h $rpre_height
    cellname create rbl_precharge
    load rbl_precharge
    rect nwell 0 0 $::pitch [expr {$h - 0.10}]

    set y_vdd 0.60
    set gate_bottom [expr {$y_vdd + 0.14}]
    set gate_top [expr {$gate_bottom + $l_keep}]
    set y_keep_rbl [expr {$gate_top + 0.14}]
    rect pdiff [expr {1.25 - $w_keep / 2}] [expr {$y_vdd - 0.125}] [expr {1.25 + $w_keep / 2}] [expr {$y_keep_rbl + 0.125}]
    dcont pdc 1.25 $y_vdd x
    dcont pdc 1.25 $y_keep_rbl x
    rect poly 0.385 $gate_bottom [expr {1.25 + $w_keep / 2 + 0.13}] $gate_top
    set y_sense [expr {($gate_bottom + $gate_top) / 2}]
    pcont 0.55 $y_sense
    mcon 0.55 $y_sense
    rect m1 0.405 [expr {$y_sense - 0.115}] 1.38 [expr {$y_sense + 0.115}]
    via1 1.25 $y_sense
    rect m2 1.15 0 1.35 [expr {$y_sense + 0.16}]

    set pre_bottom 1.80
    set pre_top [expr {$pre_bottom + $w_rpre}]
    set y_pre [expr {($pre_bottom + $pre_top) / 2}]
    rect pdiff 2.175 $pre_bottom 2.855 $pre_top
    dcont pdc 2.30 $y_pre
    dcont pdc 2.73 $y_pre
    set y_gate [expr {$pre_bottom - 0.32}]
    set ::rpre_gate $y_gate
    rect poly 2.44 $y_gate 2.59 [expr {$pre_top + 0.13}]
    pcont 2.515 $y_gate
    mcon 2.515 $y_gate
    via1 2.825 $y_gate
    rect m1 2.515 [expr {$y_gate - 0.115}] 2.825 [expr {$y_gate + 0.115}]
    via2 2.825 $y_gate
    strip $y_gate

    foreach y [list $y_pre $y_keep_rbl] {
        via1 2.30 $y
    }
    mcon 2.30 $y_pre y
    mcon 1.25 $y_keep_rbl
    rect m1 1.135 [expr {$y_keep_rbl - 0.115}] 2.43 [expr {$y_keep_rbl + 0.115}]
    mcon 2.73 $y_pre
    rect m1 2.585 [expr {$y_pre - 0.115}] 4.38 [expr {$y_pre + 0.115}]
    via1 4.25 $y_pre

    rect nsd 3.73 [expr {$y_vdd - 0.205}] 4.07 [expr {$y_vdd + 0.205}]
    dcont nsc 3.90 $y_vdd
    mcon 3.90 $y_vdd
    mcon 1.25 $y_vdd
    rect m1 1.135 [expr {$y_vdd - 0.115}] 4.38 [expr {$y_vdd + 0.115}]
    via1 4.25 $y_vdd
    tracks $h {vss rbl vdd}

    set index 0
    foreach {name layer x y} [list rpre_b m3 0.2 $y_gate sense_out m2 1.25 0.2 rbl m2 2.30 0.2 vdd m2 4.25 0.2] {
        pin $name [incr index] $layer $x $y
    }
    save rbl_precharge
}

# SENSE CELL SIZES
set sense_size(skew_p_width)   5.0
set sense_size(skew_p_fingers) 4     ;# 1.25 um fingers fit the column pitch
set sense_size(skew_n_width)   0.42
set sense_size(skew_n_length)  0.5
set sense_size(clock_p_width)  0.84
set sense_size(clock_n_width)  0.42
set sense_size(pass_p_width)   0.42  ;# all four transmission gates
set sense_size(pass_n_width)   0.42
set sense_size(stage_p_width)  0.84  ;# master and slave inverters
set sense_size(stage_n_width)  0.42
set sense_size(hold_p_width)   0.42  ;# feedback inverters
set sense_size(hold_n_width)   0.42
set sense_size(out_p_width)    1.26
set sense_size(out_n_width)    0.64
set sense_size(length)         0.15

# SENSE CELL DRAWING
# Contact centres 0.34 um apart across a diffusion
proc sense_contact_columns {x_left width} {
    set count [expr {int(($width - 0.12 + 0.17) / 0.34 + 1e-6)}]
    if {$count < 1} {set count 1}
    set start [expr {$x_left + ($width - 0.34 * ($count - 1)) / 2.0}]
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        lappend columns [expr {$start + 0.34 * $i}]
    }
    return $columns
}

# Contacts and a local-interconnect bar across one source/drain row
proc sense_diff_contacts {type x_left width yc} {
    set columns [sense_contact_columns $x_left $width]
    foreach xc $columns {
        square $type $xc $yc 0.085
    }
    rect locali [expr {[lindex $columns 0] - 0.175}] [expr {$yc - 0.085}] \
        [expr {[lindex $columns end] + 0.175}] [expr {$yc + 0.085}]
    return $columns
}

# One diffusion strip, bottom to top: source/drain rows of 0.33 um between the gates.
# A row between gates of unequal width keeps the wider part 0.075 um off the narrower gate.
proc sense_strip {type side x_edge y0 widths lengths} {
    set sd 0.33
    set y $y0
    set rows {}
    set count [llength $widths]
    for {set i 0} {$i <= $count} {incr i} {
        set below [expr {$i > 0 ? [lindex $widths [expr {$i - 1}]] : 0}]
        set above [expr {$i < $count ? [lindex $widths $i] : 0}]
        set narrow [expr {$below == 0 ? $above : ($above == 0 ? $below : min($below, $above))}]
        foreach {width y1 y2} [list $narrow $y [expr {$y + $sd}] \
                $below $y [expr {$y + $sd - 0.075}] $above [expr {$y + 0.075}] [expr {$y + $sd}]] {
            if {$width == 0} continue
            if {$side eq "left"} {
                rect $type [expr {$x_edge - $width}] $y1 $x_edge $y2
            } else {
                rect $type $x_edge $y1 [expr {$x_edge + $width}] $y2
            }
        }
        lappend rows [list [expr {$y + $sd / 2.0}] $narrow]
        set y [expr {$y + $sd}]
        if {$i < $count} {
            set length [lindex $lengths $i]
            if {$side eq "left"} {
                rect $type [expr {$x_edge - $above}] $y $x_edge [expr {$y + $length}]
            } else {
                rect $type $x_edge $y [expr {$x_edge + $above}] [expr {$y + $length}]
            }
            lappend rows [list [expr {$y + $length / 2.0}] $length]
            set y [expr {$y + $length}]
        }
    }
    return $rows
}

# Poly contact with its poly pad and a vertical local-interconnect bar from y1 to y2
proc sense_gate_contact {xc yc {y1 ""} {y2 ""}} {
    if {$y1 eq ""} {set y1 [expr {$yc - 0.165}]}
    if {$y2 eq ""} {set y2 [expr {$yc + 0.165}]}
    rect poly [expr {$xc - 0.165}] [expr {$yc - 0.135}] [expr {$xc + 0.165}] [expr {$yc + 0.135}]
    square polycont $xc $yc 0.085
    rect locali [expr {$xc - 0.085}] [expr {min($y1, $yc - 0.165)}] \
        [expr {$xc + 0.085}] [expr {max($y2, $yc + 0.165)}]
}

# Horizontal metal1 bar with contacts down to local interconnect at the listed columns
proc sense_strap {yc x1 x2 columns} {
    rect metal1 $x1 [expr {$yc - 0.13}] $x2 [expr {$yc + 0.13}]
    foreach xc $columns {
        square viali $xc $yc 0.085
    }
}

proc sense_via1 {xc yc} {
    square via1 $xc $yc 0.13
}

proc draw_rbl_sense {directory} {
    global sense_size
    set l $sense_size(length)
    cellname create rbl_sense
    load rbl_sense

    # FLOORPLAN
    set width 4.6
    set n_edge 1.47                  ;# right edge of the nfet strip
    set p_edge 2.83                  ;# left edge of the pfet strip
    set well_edge 2.50
    set vss_x 0.35
    set vdd_x 4.25
    set sense_out_x 1.25
    set rbl_x 2.30
    set q_x 3.35
    set left_outer 0.435             ;# sae_buf to the nfet pass gates
    set left_inner 0.775             ;# sae_b
    set feed_x 1.745                 ;# feedback inverter inputs
    set stage_x 2.085                ;# master, slave and output inputs
    set sae_x 1.85
    set skew_spine 2.30
    set skew_out_x 1.87
    set p_max [expr {max($sense_size(clock_p_width), $sense_size(stage_p_width))}]
    set right_inner [expr {$p_edge + $p_max + 0.235 + 0.085}]  ;# sae_buf, clear of the widest pfet
    set right_outer [expr {$right_inner + 0.34}]                 ;# sae_b
    set ptap_x 0.575
    set ntap_x [expr {$p_edge + $sense_size(stage_p_width) + 0.27 + 0.205}]
    set n_end [expr {$n_edge + 0.13}]
    set p_end [expr {$p_edge - 0.13}]

    # OUTPUT STAGE
    set y 0.20
    set rows [sense_strip ndiffusion left $n_edge $y [list $sense_size(out_n_width)] [list $l]]
    sense_strip pdiffusion right $p_edge $y [list $sense_size(out_p_width)] [list $l]
    foreach {name row} [list q [lindex $rows 0] out [lindex $rows 1] c_supply [lindex $rows 2]] {
        set yc($name) [lindex $row 0]
    }
    set y [expr {$yc(c_supply) + 0.165 + 0.27}]

    # LATCH
    set n_widths [list $sense_size(stage_n_width) $sense_size(hold_n_width) $sense_size(pass_n_width) \
        $sense_size(pass_n_width) $sense_size(stage_n_width) $sense_size(hold_n_width) \
        $sense_size(pass_n_width) $sense_size(pass_n_width)]
    set p_widths [list $sense_size(stage_p_width) $sense_size(hold_p_width) $sense_size(pass_p_width) \
        $sense_size(pass_p_width) $sense_size(stage_p_width) $sense_size(hold_p_width) \
        $sense_size(pass_p_width) $sense_size(pass_p_width)]
    set lengths [lrepeat 8 $l]
    set n_rows [sense_strip ndiffusion left $n_edge $y $n_widths $lengths]
    set p_rows [sense_strip pdiffusion right $p_edge $y $p_widths $lengths]
    set names {slave_b slave_inv supply2 feed2 slave_fb hold2 slave pass master_b master_inv \
        supply1 feed1 master_fb hold1 master in sense_out}
    foreach name $names n_row $n_rows p_row $p_rows {
        set yc($name) [lindex $n_row 0]
        set n_width($name) [lindex $n_row 1]
        set p_width($name) [lindex $p_row 1]
    }
    set y [expr {$yc(sense_out) + 0.165 + 0.27}]

    # LOCAL CLOCK
    set rows [sense_strip ndiffusion left $n_edge $y \
        [list $sense_size(clock_n_width) $sense_size(clock_n_width)] [list $l $l]]
    sense_strip pdiffusion right $p_edge $y \
        [list $sense_size(clock_p_width) $sense_size(clock_p_width)] [list $l $l]
    foreach name {sae_b clock1 supply3 clock2 sae_buf} row $rows {
        set yc($name) [lindex $row 0]
    }
    set y [expr {$yc(sae_buf) + 0.165 + 0.27}]

    # SKEWED INVERTER
    set fingers $sense_size(skew_p_fingers)
    set finger_width [expr {$sense_size(skew_p_width) / $fingers}]
    set rows [sense_strip pdiffusion right $p_edge $y [lrepeat $fingers $finger_width] [lrepeat $fingers $l]]
    set skew_rows {}
    foreach row $rows {lappend skew_rows [lindex $row 0]}
    set skew_n_y [expr {[lindex $skew_rows 2] - 0.165}]
    set rows [sense_strip ndiffusion left $n_edge $skew_n_y \
        [list $sense_size(skew_n_width)] [list $sense_size(skew_n_length)]]
    set skew_n_out [lindex $rows 0 0]
    set skew_n_gate [lindex $rows 1 0]
    set skew_n_vss [lindex $rows 2 0]
    set height [expr {[lindex $skew_rows end] + 0.165 + 0.22}]

    # WELLS AND TAPS
    rect nwell $well_edge 0 $width $height
    foreach {type contact x} [list psubdiff psubdiffcont $ptap_x nsubdiff nsubdiffcont $ntap_x] {
        rect $type [expr {$x - 0.205}] [expr {$yc(supply2) - 0.125}] \
            [expr {$x + 0.205}] [expr {$yc(supply2) + 0.125}]
        square $contact $x $yc(supply2) 0.085
    }

    # GATES
    set out_n $sense_size(out_n_width)
    set out_p $sense_size(out_p_width)
    rect poly [expr {$n_edge - $out_n - 0.13}] [expr {$yc(out) - $l / 2}] \
        [expr {$p_edge + $out_p + 0.13}] [expr {$yc(out) + $l / 2}]
    foreach {name n_w p_w} [list slave_inv $sense_size(stage_n_width) $sense_size(stage_p_width) \
            master_inv $sense_size(stage_n_width) $sense_size(stage_p_width) \
            feed2 $sense_size(hold_n_width) $sense_size(hold_p_width) \
            feed1 $sense_size(hold_n_width) $sense_size(hold_p_width) \
            clock1 $sense_size(clock_n_width) $sense_size(clock_p_width)] {
        rect poly [expr {$n_edge - $n_w - 0.13}] [expr {$yc($name) - $l / 2}] \
            [expr {$p_edge + $p_w + 0.13}] [expr {$yc($name) + $l / 2}]
    }
    rect poly [expr {$left_inner - 0.165}] [expr {$yc(clock2) - $l / 2}] \
        [expr {$p_edge + $sense_size(clock_p_width) + 0.13}] [expr {$yc(clock2) + $l / 2}]

    # Each pass gate is split, its nfet half contacted left of the strips and its pfet half right of them
    foreach {name n_x p_x} [list in $left_inner $right_inner hold1 $left_outer $right_outer \
            pass $left_outer $right_outer hold2 $left_inner $right_inner] {
        rect poly [expr {$n_x - 0.165}] [expr {$yc($name) - $l / 2}] $n_end [expr {$yc($name) + $l / 2}]
        rect poly $p_end [expr {$yc($name) - $l / 2}] [expr {$p_x + 0.165}] [expr {$yc($name) + $l / 2}]
    }

    # Skewed inverter gates meet on one poly spine beside the pfet strip
    for {set i 1} {$i < [llength $skew_rows]} {incr i 2} {
        set yg [lindex $skew_rows $i]
        rect poly [expr {$skew_spine - 0.165}] [expr {$yg - $l / 2}] \
            [expr {$p_edge + $finger_width + 0.13}] [expr {$yg + $l / 2}]
    }
    set half_n [expr {$sense_size(skew_n_length) / 2}]
    rect poly [expr {$n_edge - $sense_size(skew_n_width) - 0.13}] [expr {$skew_n_gate - $half_n}] \
        [expr {$skew_spine + 0.165}] [expr {$skew_n_gate + $half_n}]
    set skew_top [lindex $skew_rows end]
    rect poly [expr {$skew_spine - 0.165}] [expr {[lindex $skew_rows 1] - $l / 2}] \
        [expr {$skew_spine + 0.165}] [expr {$skew_top + 0.135}]

    # SOURCE AND DRAIN CONTACTS
    set n_col(q) [sense_diff_contacts ndcontact [expr {$n_edge - $out_n}] $out_n $yc(q)]
    set p_col(q) [sense_diff_contacts pdcontact $p_edge $out_p $yc(q)]
    set n_col(c_supply) [sense_diff_contacts ndcontact [expr {$n_edge - $out_n}] $out_n $yc(c_supply)]
    set p_col(c_supply) [sense_diff_contacts pdcontact $p_edge $out_p $yc(c_supply)]
    foreach name {slave_b supply2 slave_fb slave master_b supply1 master_fb master sense_out} {
        set n_col($name) [sense_diff_contacts ndcontact [expr {$n_edge - $n_width($name)}] $n_width($name) $yc($name)]
        set p_col($name) [sense_diff_contacts pdcontact $p_edge $p_width($name) $yc($name)]
    }
    foreach name {sae_b supply3 sae_buf} {
        set n_col($name) [sense_diff_contacts ndcontact [expr {$n_edge - $sense_size(clock_n_width)}] \
            $sense_size(clock_n_width) $yc($name)]
        set p_col($name) [sense_diff_contacts pdcontact $p_edge $sense_size(clock_p_width) $yc($name)]
    }
    set i 0
    foreach yr $skew_rows {
        if {$i % 2 == 0} {
            set skew_col($i) [sense_diff_contacts pdcontact $p_edge $finger_width $yr]
        }
        incr i
    }
    set skew_n_width $sense_size(skew_n_width)
    set skew_n_col [sense_diff_contacts ndcontact [expr {$n_edge - $skew_n_width}] $skew_n_width $skew_n_out]
    sense_diff_contacts ndcontact [expr {$n_edge - $skew_n_width}] $skew_n_width $skew_n_vss

    # Taps share the supply row's local interconnect
    rect locali [expr {$ptap_x - 0.175}] [expr {$yc(supply2) - 0.085}] \
        [lindex $n_col(supply2) 0] [expr {$yc(supply2) + 0.085}]
    rect locali [lindex $p_col(supply2) end] [expr {$yc(supply2) - 0.085}] \
        [expr {$ntap_x + 0.175}] [expr {$yc(supply2) + 0.085}]

    # GATE CONTACTS
    sense_gate_contact $stage_x $yc(out) "" [expr {$yc(slave) + 0.085}]
    sense_gate_contact $stage_x $yc(slave_inv)
    sense_gate_contact $feed_x $yc(feed2) [expr {$yc(slave_b) - 0.085}]
    sense_gate_contact $stage_x $yc(master_inv) "" [expr {$yc(master) + 0.085}]
    sense_gate_contact $feed_x $yc(feed1) [expr {$yc(master_b) - 0.085}]
    sense_gate_contact $sae_x $yc(clock1) "" [expr {$yc(supply3) + 0.085}]
    sense_gate_contact $left_inner $yc(clock2)
    foreach {name n_x p_x} [list in $left_inner $right_inner hold1 $left_outer $right_outer \
            pass $left_outer $right_outer hold2 $left_inner $right_inner] {
        sense_gate_contact $n_x $yc($name)
        sense_gate_contact $p_x $yc($name)
    }
    sense_gate_contact $skew_spine [lindex $skew_rows end]

    # sae_b and sae_buf rails beside both strips
    rect locali [expr {$left_outer - 0.085}] [expr {$yc(pass) - 0.165}] \
        [expr {$left_outer + 0.085}] [expr {$yc(sae_buf) + 0.085}]
    rect locali [expr {$left_inner - 0.085}] [expr {$yc(hold2) - 0.165}] \
        [expr {$left_inner + 0.085}] [expr {$yc(clock2) + 0.165}]
    rect locali [expr {$right_inner - 0.085}] [expr {$yc(hold2) - 0.165}] \
        [expr {$right_inner + 0.085}] [expr {$yc(sae_buf) + 0.085}]
    rect locali [expr {$right_outer - 0.085}] [expr {$yc(pass) - 0.165}] \
        [expr {$right_outer + 0.085}] [expr {$yc(sae_b) + 0.085}]

    # METAL1 STRAPS
    foreach name {q slave_b slave_fb slave master_b master_fb master sense_out} {
        set columns [list [lindex $n_col($name) end] [lindex $p_col($name) 0]]
        switch $name {
            slave_b - master_b {lappend columns $feed_x}
            slave - master {lappend columns $stage_x}
        }
        set x1 [expr {[lindex $n_col($name) end] - 0.145}]
        set x2 [expr {[lindex $p_col($name) 0] + 0.145}]
        if {$name eq "sense_out"} {set x1 [expr {$sense_out_x - 0.16}]}
        if {$name eq "q"} {set x2 [expr {$q_x + 0.16}]}
        sense_strap $yc($name) $x1 $x2 $columns
    }
    sense_strap $yc(sae_b) [expr {$left_inner - 0.145}] [expr {$right_outer + 0.145}] \
        [list $left_inner [lindex $n_col(sae_b) end] [lindex $p_col(sae_b) 0] $right_outer]
    sense_strap $yc(sae_buf) [expr {$left_outer - 0.145}] [expr {$right_inner + 0.145}] \
        [list $left_outer [lindex $n_col(sae_buf) end] [lindex $p_col(sae_buf) 0] $right_inner]

    # Supply rows reach the vss and vdd tracks
    foreach name {c_supply supply2 supply1 supply3} {
        sense_strap $yc($name) [expr {$vss_x - 0.16}] [expr {[lindex $n_col($name) end] + 0.145}] \
            [list [lindex $n_col($name) end]]
        sense_via1 $vss_x $yc($name)
        sense_strap $yc($name) [expr {[lindex $p_col($name) end] - 0.145}] [expr {$vdd_x + 0.16}] \
            [list [lindex $p_col($name) end]]
        sense_via1 $vdd_x $yc($name)
    }
    sense_strap $skew_n_vss [expr {$vss_x - 0.16}] [expr {[lindex $skew_n_col end] + 0.145}] \
        [list [lindex $skew_n_col end]]
    sense_via1 $vss_x $skew_n_vss
    foreach i {0 4 8} {
        set yr [lindex $skew_rows $i]
        sense_strap $yr [expr {[lindex $skew_col($i) end] - 0.145}] [expr {$vdd_x + 0.16}] \
            [list [lindex $skew_col($i) end]]
        sense_via1 $vdd_x $yr
    }

    # Skewed inverter output
    sense_strap [lindex $skew_rows 2] [expr {$sense_out_x - 0.16}] [expr {[lindex $skew_col(2) 0] + 0.145}] \
        [list [lindex $skew_n_col end] [lindex $skew_col(2) 0]]
    sense_strap [lindex $skew_rows 6] $skew_out_x [expr {[lindex $skew_col(6) 0] + 0.145}] [list [lindex $skew_col(6) 0]]
    rect metal1 $skew_out_x [expr {[lindex $skew_rows 2] - 0.13}] [expr {$skew_out_x + 0.14}] [expr {[lindex $skew_rows 6] + 0.13}]

    # sae lands from metal3 on the first clock inverter
    square viali $sae_x $yc(supply3) 0.085
    rect metal1 [expr {$sae_x - 0.16}] [expr {$yc(supply3) - 0.145}] [expr {$sae_x + 0.16}] [expr {$yc(supply3) + 0.145}]
    sense_via1 $sae_x $yc(supply3)
    rect metal2 [expr {$sae_x - 0.185}] [expr {$yc(supply3) - 0.16}] [expr {$sae_x + 0.185}] [expr {$yc(supply3) + 0.16}]
    square via2 $sae_x $yc(supply3) 0.14
    rect metal3 0 [expr {$yc(supply3) - 0.165}] $width [expr {$yc(supply3) + 0.165}]

    # rbl lands on the spine
    square viali $skew_spine $skew_top 0.085
    rect metal1 [expr {$skew_spine - 0.14}] [expr {$skew_top - 0.16}] [expr {$skew_spine + 0.14}] [expr {$skew_top + 0.16}]
    sense_via1 $rbl_x $skew_top

    # METAL2 TRACKS
    rect metal2 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] $height
    rect metal2 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] $height
    rect metal2 [expr {$rbl_x - 0.13}] [expr {$skew_top - 0.16}] [expr {$rbl_x + 0.13}] [expr {$skew_top + 0.16}]
    rect metal2 [expr {$rbl_x - 0.1}] $skew_top [expr {$rbl_x + 0.1}] $height
    foreach yr [list $yc(sense_out) $skew_n_out] {
        sense_via1 $sense_out_x $yr
        rect metal2 [expr {$sense_out_x - 0.13}] [expr {$yr - 0.16}] [expr {$sense_out_x + 0.13}] [expr {$yr + 0.16}]
    }
    rect metal2 [expr {$sense_out_x - 0.1}] $yc(sense_out) [expr {$sense_out_x + 0.1}] $height
    sense_via1 $q_x $yc(q)
    rect metal2 [expr {$q_x - 0.13}] [expr {$yc(q) - 0.16}] [expr {$q_x + 0.13}] [expr {$yc(q) + 0.16}]
    rect metal2 [expr {$q_x - 0.1}] 0 [expr {$q_x + 0.1}] $yc(q)

    # PORTS
    set index 1
    foreach {name layer x1 y1 x2 y2} [list \
            rbl metal2 [expr {$rbl_x - 0.1}] [expr {$height - 0.2}] [expr {$rbl_x + 0.1}] $height \
            sae metal3 0 [expr {$yc(supply3) - 0.165}] $width [expr {$yc(supply3) + 0.165}] \
            sense_out metal2 [expr {$sense_out_x - 0.1}] [expr {$height - 0.2}] [expr {$sense_out_x + 0.1}] $height \
            q metal2 [expr {$q_x - 0.1}] 0 [expr {$q_x + 0.1}] 0.2 \
            vdd metal2 [expr {$vdd_x - 0.2}] 0 [expr {$vdd_x + 0.2}] $height \
            vss metal2 [expr {$vss_x - 0.2}] 0 [expr {$vss_x + 0.2}] $height] {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make $index
        incr index
    }

    box 0um 0um [format %.3fum $width] [format %.3fum $height]
    cellname filepath rbl_sense $directory
    save
}

# COLUMN
# Row 0 sits just above the periphery. Odd rows are flipped so that each pair shares its
# supply edge and neighbouring pairs share their ground edge.
set rows 16

proc draw_column {} {
    global cell_height wpre_height wdrv_height rpre_height rows out
    draw_rbl_sense $out
    load rbl_sense
    set sense_height [expr {[lindex [box values] 3] * 0.005}]  ;# the box takes the cell's bounds on load
    # findlabel needs a window, which batch Magic lacks, so the pins are read from the saved cell
    set file [open $out/rbl_sense.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (sae|q)$} $line - x1 y1 x2 y2 name]} {
            set sense_pin($name) [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        }
    }
    close $file
    cellname create column
    load column

    box 0 0 0 0
    getcell rbl_sense child 0 0 parent 0um 0um
    set y $sense_height
    foreach {cell height} [list rbl_precharge $rpre_height write_driver $wdrv_height wbl_precharge $wpre_height] {
        getcell $cell child 0 0 parent 0um ${y}um
        set y_cell($cell) $y
        set y [expr {$y + $height}]
    }
    set array_bottom $y
    for {set row 0} {$row < $rows} {incr row} {
        set y_row [expr {$array_bottom + $row * $cell_height}]
        if {$row % 2} {
            getcell bitcell child 0 0 parent 0um [expr {$y_row + $cell_height}]um v
            set y_wwl($row) [expr {$y_row + $cell_height - $::bit_wwl}]
            set y_rwl($row) [expr {$y_row + $cell_height - $::bit_rwl}]
        } else {
            getcell bitcell child 0 0 parent 0um ${y_row}um
            set y_wwl($row) [expr {$y_row + $::bit_wwl}]
            set y_rwl($row) [expr {$y_row + $::bit_rwl}]
        }
    }
    set top [expr {$array_bottom + $rows * $cell_height}]

    set index 0
    for {set row 0} {$row < $rows} {incr row} {
        pin wwl$row [incr index] m3 0.2 $y_wwl($row)
    }
    for {set row 0} {$row < $rows} {incr row} {
        pin rwl$row [incr index] m3 0.2 $y_rwl($row)
    }
    pin rpre_b [incr index] m3 0.2 [expr {$y_cell(rbl_precharge) + $::rpre_gate}]
    lassign $sense_pin(sae) x y
    pin sae [incr index] m3 0.2 $y
    pin wpre_b [incr index] m3 0.2 [expr {$y_cell(wbl_precharge) + $::wpre_bar}]
    pin wdrv [incr index] m3 0.2 [expr {$y_cell(write_driver) + $::wdrv_bar}]
    pin d [incr index] m3 3.6 [expr {$y_cell(write_driver) + $::wdrv_data}]
    pin db [incr index] m3 1.0 [expr {$y_cell(write_driver) + $::wdrv_data}]
    lassign $sense_pin(q) x y
    pin q [incr index] m2 $x [expr {max($y, 0.07)}]
    pin vdd [incr index] m2 4.25 [expr {$top - 0.3}]
    pin vss [incr index] m2 0.35 [expr {$top - 0.3}]
    save column
    gds write column
}

draw_bitcell
draw_wbl_precharge
draw_write_driver
draw_rbl_precharge
draw_column
quit -noprompt
