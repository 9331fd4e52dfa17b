# gm transconductor layout

proc gm_num {value} {
    return [format %.3f $value]
}

# metal run along y, centred on x
proc gm_vline {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [gm_num [expr {$x - $half}]] [gm_num $y1] [gm_num [expr {$x + $half}]] [gm_num $y2]
}

# metal run along x, centred on y
proc gm_hline {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [gm_num $x1] [gm_num [expr {$y - $half}]] [gm_num $x2] [gm_num [expr {$y + $half}]]
}

proc gm_via1 {x y} {
    via 1 [gm_num [expr {$x - 0.13}]] [gm_num [expr {$y - 0.13}]] [gm_num [expr {$x + 0.13}]] [gm_num [expr {$y + 0.13}]]
}

proc gm_via2 {x y} {
    via 2 [gm_num [expr {$x - 0.14}]] [gm_num [expr {$y - 0.14}]] [gm_num [expr {$x + 0.14}]] [gm_num [expr {$y + 0.14}]]
}

# li to metal1 on a guard ring or strip end
proc gm_tap {x y} {
    mcon [gm_num [expr {$x - 0.085}]] [gm_num [expr {$y - 0.085}]] [gm_num [expr {$x + 0.085}]] [gm_num [expr {$y + 0.085}]]
}

# li up to metal3 at one point
proc gm_stack {x y} {
    gm_tap $x $y
    gm_via1 $x $y
    gm_via2 $x $y
}

# metal1 up to metal3 at one point
proc gm_stack_metal {x y} {
    gm_via1 $x $y
    gm_via2 $x $y
}

# drop a metal1 strip onto a metal2 track and remember the point
proc gm_drop {track x y_from} {
    global gm_track_y gm_track_x
    set y $gm_track_y($track)
    gm_vline metal1 $x $y_from $y
    gm_via1 $x $y
    lappend gm_track_x($track) $x
}

# draw every track from its first to its last point
proc gm_tracks {} {
    global gm_track_y gm_track_x
    foreach track [array names gm_track_x] {
        set xs [lsort -real $gm_track_x($track)]
        gm_hline metal2 $gm_track_y($track) [expr {[lindex $xs 0] - 0.15}] [expr {[lindex $xs end] + 0.15}]
    }
}

# one row of l = 4 tail units sharing drain strips
# Drain strips take the listed nets in order and drop into the channel on
# the strip side. Source strips tie to the guard ring on that side.
proc gm_tail_row {name x0 y0 fingers gate_top drain_parity nets channel} {
    set pitch 4.29
    dev $name sky130_fd_pr__nfet_01v8 $x0 $y0 w 2 l 4 nf $fingers topc $gate_top botc [expr {!$gate_top}]
    if {$gate_top} {
        set strip_end [expr {$y0 + 0.55}]
        set band $y0
        set bar [expr {$y0 + 2.635}]
    } else {
        set strip_end [expr {$y0 + 2.7}]
        set band [expr {$y0 + 3.26}]
        set bar [expr {$y0 + 0.395}]
    }
    set index 0
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$x0 + 0.57 + $pitch * $i}]
        if {$i % 2 == $drain_parity} {
            set net [lindex $nets $index]
            incr index
            if {$net eq "bias"} {
                gm_vline metal1 $x [expr {$y0 + 2.4}] [expr {$y0 + 2.75}]
            } else {
                gm_drop $channel:$net $x $strip_end
            }
        } else {
            gm_vline metal1 $x $strip_end $band
            gm_tap $x $band
        }
    }
    rect metal1 -22.815 [gm_num $bar] [gm_num [expr {$x0 + 0.715 + ($fingers - 1) * $pitch + 3.98}]] [gm_num [expr {$bar + 0.23}]]
}

# contact a resistor head from li up to metal1
proc gm_head {x y} {
    mcon [gm_num [expr {$x - 0.085}]] [gm_num [expr {$y - 0.9}]] [gm_num [expr {$x + 0.085}]] [gm_num [expr {$y + 0.9}]]
}

proc gm_bar_x {x0 bar} {
    return [expr {$x0 + 0.74 + 0.83 * $bar}]
}

proc draw_gm {} {
    global gm_track_y gm_track_x
    start_cell gm
    array unset gm_track_y
    array unset gm_track_x

    # track heights
    foreach {track y} {
        c2:t1a 3.88 c2:t2a 3.88 c2:t1b 4.48 c2:t2b 5.08 c2:t1c 5.68
        c2:t2c 6.28 c2:t1d 6.88 c2:t2d 7.48
        c1:t1u 15.59 c1:t2u 15.59 c1:t1c 16.19 c1:t2c 16.79 c1:t1d 17.39
        c1:t2d 17.99
        vddg 22.37 g0 22.97 g1 23.57 g2 24.17 g3 24.77
        s1 31.9 s2 32.5
        inp 57.6 inn 58.2
        pair_s1 65.58 pair_s2 66.18 d1 66.78 d2 67.38 out 67.98 m2 68.58
        top_d1 76.32 top_out 76.92
    } {
        set gm_track_y($track) $y
    }

    puts "gm: tail rows"

    # place tail rows, four rows on two channels
    # A drain strip carries two fingers, which leaves the single units for
    # the ends of the two drain-ended rows. Each row mirrors about x = 0 with
    # the sides swapped, and the two rows on a channel put their drains on
    # alternate strip positions to keep the drops apart.
    set y2 0.085
    set y4 8.065
    set y3 11.795
    set y1 18.575
    gm_tail_row XMtail2 -22.02 $y2 10 0 0 {t1a t2c t1b t2b t1c t2a} c2
    gm_tail_row XMtail4 -17.73 $y4 8 1 1 {t1d t2d t1d t2d} c2
    gm_tail_row XMtail3 -17.73 $y3 8 0 1 {t1c t2d t1d t2c} c1
    gm_tail_row XMtail1 -17.73 $y1 8 1 0 {t1u t1d bias t2d t2u} c1

    # tie the four gate bars to bias
    gm_vline metal1 -22.7 [expr {$y2 + 0.395}] [expr {$y1 + 2.865}]

    # tie the row rings to vss
    foreach x {-2.145 2.145} {
        foreach {low high} [list [expr {$y2 + 3.26}] $y4 [expr {$y4 + 3.26}] $y3 [expr {$y3 + 3.26}] $y1] {
            gm_tap $x $low
            gm_tap $x $high
            gm_vline metal1 $x $low $high
        }
    }
    for {set x -21.0} {$x <= 21.0} {set x [expr {$x + 2.0}]} {
        gm_tap $x $y2
    }
    pin vss metal1 -21.5 [gm_num [expr {$y2 - 0.115}]] 21.5 [gm_num [expr {$y2 + 0.115}]]

    puts "gm: switches"

    # place tail switches in the switch row
    # Each drain lands on a via stack above the switch and a metal3 riser
    # takes it down to its tracks in both channels.
    set yd 25.37
    set yland 31.2
    set switches {
        1 -22.815 t1u vddg 1 1 -20.765 t1a g0 1 1 -18.715 t1b g1 2
        1 -16.665 t1c g2 4 1 -14.615 t1d g3 4 1 -12.565 t1d g3 4
        2 16.845 t2u vddg 1 2 14.795 t2a g0 1 2 8.435 t2b g1 2
        2 6.385 t2c g2 4 2 1.95 t2d g3 4 2 -0.1 t2d g3 4
    }
    set k 0
    foreach {side x tail gate width} $switches {
        if {$side == 1} {
            set xt [expr {$x + 0.57}]
            set xs [expr {$x + 1.01}]
        } else {
            set xt [expr {$x + 1.01}]
            set xs [expr {$x + 0.57}]
        }
        dev XMs$k sky130_fd_pr__nfet_01v8 $x $yd w $width l 0.15 nf 1 topc 0 botc 1
        set strip_top [expr {$yd + 0.785 + $width - 0.05}]
        gm_vline metal1 $xt $strip_top $yland
        gm_via1 $xt $yland
        gm_via2 $xt $yland
        set bottom $yland
        foreach channel {c1 c2} {
            if {[info exists gm_track_y($channel:$tail)]} {
                set y $gm_track_y($channel:$tail)
                gm_via2 $xt $y
                lappend gm_track_x($channel:$tail) $xt
                set bottom $y
            }
        }
        gm_vline metal3 $xt $bottom $yland 0.3
        gm_drop s$side $xs $strip_top
        gm_drop $gate [expr {$x + 0.79}] [expr {$yd + 0.5}]
        incr k
    }

    puts "gm: degeneration"

    # place degeneration resistors and switches
    # Each resistor is one generator snake with the single pair of end
    # contacts that the schematic value assumes. The two halves of a bit are
    # abutted on a shared ring, with their switch under the two inner ends.
    # Snake lengths are per bar and set for the extracted length. Avoid odd
    # 5 nm values, which extract about 0.2 um long.
    set yr 33.035
    set bits {
        {4 -9.025 2 6.82 4 g3}
        {2 -3.935 2 22.77 1 g1}
        {0 1.155 4 21.855 0.5 vddg}
        {1 9.565 4 21.855 0.5 g0}
        {3 17.975 2 12.17 2 g2}
    }
    foreach bit $bits {
        lassign $bit index xa bars length width gate
        set xb [expr {$xa + 0.65 + 0.83 * $bars}]
        dev XRd${index}a sky130_fd_pr__res_high_po_0p35 $xa $yr l $length nx $bars snake 1
        dev XRd${index}b sky130_fd_pr__res_high_po_0p35 $xb $yr l $length nx $bars snake 1
        set xr [gm_bar_x $xa [expr {$bars - 1}]]
        set xq [gm_bar_x $xb 0]
        set ends [list [gm_bar_x $xa 0] $xr $xq [gm_bar_x $xb [expr {$bars - 1}]]]
        foreach x $ends {
            gm_head $x [expr {$yr + 1.645}]
        }
        gm_drop s1 [lindex $ends 0] [expr {$yr + 1.5}]
        gm_drop s2 [lindex $ends 3] [expr {$yr + 1.5}]
        set xsw [expr {$xr - 0.05}]
        dev XMd$index sky130_fd_pr__nfet_01v8 $xsw $yd w $width l 0.15 nf 1 topc 0 botc 1
        set strip_top [expr {$yd + 0.785 + $width - 0.05}]
        rect metal1 [gm_num [expr {$xr - 0.125}]] [gm_num $strip_top] [gm_num [expr {$xr + 0.635}]] [gm_num [expr {$yr + 1.5}]]
        rect metal1 [gm_num [expr {$xq - 0.635}]] [gm_num $strip_top] [gm_num [expr {$xq + 0.125}]] [gm_num [expr {$yr + 1.5}]]
        gm_drop $gate [expr {$xsw + 0.79}] [expr {$yd + 0.5}]
    }

    puts "gm: bias"

    # place bias resistor, 15 bars from bias_top at the bottom to bias on top
    set xbias -22.595
    set lbias 20.82
    dev XRbias sky130_fd_pr__res_high_po_0p35 $xbias $yr l $lbias nx 15 snake 1
    set xbias_top [gm_bar_x $xbias 0]
    set xbias_end [gm_bar_x $xbias 14]
    set yhead [expr {$yr + $lbias - 0.515}]
    gm_head $xbias_top [expr {$yr + 1.645}]
    gm_head $xbias_end $yhead
    gm_stack_metal $xbias_end $yhead
    gm_via1 $xbias_end [expr {$y1 + 2.75}]
    gm_via2 $xbias_end [expr {$y1 + 2.75}]
    gm_vline metal3 $xbias_end [expr {$y1 + 2.75}] $yhead 0.3

    # place enable inverter, bias switch and clamp
    # Strips exit at the bottom. The clamp drain drops straight onto the bias
    # end of the resistor and the switch drain takes a riser to its bias_top
    # end.
    set yc 56.3
    set xbsw -22.425
    set xenp -20.375
    set xenn -16.6
    set xoff -14.55
    dev XMbsw sky130_fd_pr__pfet_01v8 $xbsw $yc w 2 l 0.15 nf 1 topc 1 botc 0
    dev XMenp sky130_fd_pr__pfet_01v8 $xenp $yc w 1 l 0.15 nf 1 topc 1 botc 0
    dev XMenn sky130_fd_pr__nfet_01v8 $xenn $yc w 0.5 l 0.15 nf 1 topc 1 botc 0
    dev XMboff sky130_fd_pr__nfet_01v8 $xoff $yc w 0.5 l 0.15 nf 1 topc 1 botc 0
    set ybias_top [expr {$yc - 0.6}]
    gm_vline metal1 $xbias_top [expr {$yc + 0.55}] $ybias_top
    gm_stack_metal $xbias_top $ybias_top
    gm_stack_metal $xbias_top [expr {$yr + 1.645}]
    gm_vline metal3 $xbias_top [expr {$yr + 1.645}] $ybias_top 0.3
    foreach x [list [expr {$xbsw + 1.01}] [expr {$xenp + 0.57}] [expr {$xenn + 1.01}] [expr {$xoff + 0.57}]] {
        gm_vline metal1 $x [expr {$yc + 0.55}] $yc
        gm_tap $x $yc
    }
    gm_hline metal1 $yc [expr {$xbsw + 1.01}] [expr {$xenp + 0.57}] 0.23
    gm_hline metal1 $yc [expr {$xenn + 1.01}] [expr {$xoff + 0.57}] 0.23
    set ybias [expr {$yc - 0.45}]
    gm_vline metal1 [expr {$xoff + 1.01}] [expr {$yc + 0.55}] $ybias
    gm_hline metal1 $ybias [expr {$xoff + 1.01}] $xbias_end 0.23
    gm_vline metal1 $xbias_end $ybias $yhead

    # tie the pfet rings to vdd and the nfet rings to the vss spine
    gm_tap $xbsw [expr {$yc + 1.4}]
    gm_hline metal1 [expr {$yc + 1.4}] -23.415 $xbsw 0.23
    set xspine [expr {$xoff + 1.58}]
    gm_stack $xspine [expr {$yc + 0.9}]
    gm_stack $xspine [expr {$y1 + 3.26}]
    gm_vline metal3 $xspine [expr {$y1 + 3.26}] [expr {$yc + 0.9}] 0.3

    # route en_b over the cluster
    set yenb [expr {$yc + 3.8}]
    gm_via1 [expr {$xenp + 1.01}] [expr {$yc + 0.975}]
    gm_vline metal2 [expr {$xenp + 1.01}] [expr {$yc + 0.85}] [expr {$yenb + 0.15}] 0.26
    gm_via1 [expr {$xenn + 0.57}] [expr {$yc + 0.725}]
    gm_vline metal2 [expr {$xenn + 0.57}] [expr {$yc + 0.6}] [expr {$yenb + 0.15}] 0.26
    foreach {x y} [list [expr {$xbsw + 0.79}] [expr {$yc + 2.795}] [expr {$xoff + 0.79}] [expr {$yc + 1.25}]] {
        gm_vline metal1 $x $y $yenb
        gm_via1 $x $yenb
    }
    gm_hline metal2 $yenb [expr {$xbsw + 0.79}] [expr {$xoff + 0.79}]

    # route en to both gates and up to its pin
    set yen [expr {$yc + 2.4}]
    gm_vline metal1 [expr {$xenp + 0.79}] [expr {$yc + 1.795}] $yen
    gm_vline metal1 [expr {$xenn + 0.79}] [expr {$yc + 1.25}] $yen
    gm_hline metal1 $yen [expr {$xenp + 0.79}] [expr {$xenn + 0.79}] 0.23
    set xen -17.0
    set yedge 77.75
    gm_via1 $xen $yen
    gm_via2 $xen $yen
    gm_vline metal3 $xen $yen $yedge 0.3
    pin en metal3 [gm_num [expr {$xen - 0.15}]] [gm_num [expr {$yedge - 0.6}]] [gm_num [expr {$xen + 0.15}]] $yedge

    puts "gm: input pair"

    # place input pair, ABBA
    set yp 58.785
    set xpair {-7.515 -4.795 -2.075 0.645}
    foreach x $xpair side {1 2 2 1} k {0 1 2 3} {
        dev XMin${side}_$k sky130_fd_pr__nfet_01v8_lvt $x $yp w 5 l 0.5 nf 2 topc 0 botc 1
        gm_drop pair_s$side [expr {$x + 0.57}] [expr {$yp + 5.7}]
        gm_drop d$side [expr {$x + 1.36}] [expr {$yp + 5.7}]
        gm_drop pair_s$side [expr {$x + 2.15}] [expr {$yp + 5.7}]
    }

    # join pair gates
    # Both gate tracks span the same length to keep inp and inn equal.
    foreach x [list [lindex $xpair 0] [lindex $xpair 3]] {
        rect metal1 [gm_num [expr {$x + 0.735}]] [gm_num [expr {$yp + 0.395}]] [gm_num [expr {$x + 1.985}]] [gm_num [expr {$yp + 0.625}]]
        gm_drop inp [expr {$x + 1.36}] [expr {$yp + 0.5}]
    }
    set xmid [lindex $xpair 2]
    rect metal1 [gm_num [expr {$xmid - 1.985}]] [gm_num [expr {$yp + 0.395}]] [gm_num [expr {$xmid + 1.985}]] [gm_num [expr {$yp + 0.625}]]
    foreach x [list [expr {$xmid - 1.36}] [expr {$xmid + 1.36}]] {
        gm_drop inn $x [expr {$yp + 0.5}]
    }
    lappend gm_track_x(inn) {*}$gm_track_x(inp)
    foreach {net x} [list inp [expr {$xmid + 0.6}] inn [expr {$xmid - 0.6}]] {
        gm_via2 $x $gm_track_y($net)
        gm_vline metal3 $x $gm_track_y($net) $yedge 0.3
        pin $net metal3 [gm_num [expr {$x - 0.15}]] [gm_num [expr {$yedge - 0.6}]] [gm_num [expr {$x + 0.15}]] $yedge
    }

    # lift pair sources to the degeneration tracks
    foreach {side x} [list 1 [expr {[lindex $xpair 0] + 2.15}] 2 [expr {[lindex $xpair 1] + 0.57}]] {
        lappend gm_track_x(s$side) $x
        gm_via2 $x $gm_track_y(pair_s$side)
        gm_via2 $x $gm_track_y(s$side)
        gm_vline metal3 $x $gm_track_y(s$side) $gm_track_y(pair_s$side) 0.3
    }

    puts "gm: loads and mirror"

    # place pfet loads, one row a side, mirrored about their shared ring
    # Every drain strip is one 4 um unit, so the diode takes eight strips and
    # the output mirror the centre one.
    set xl -21.18
    set ylow 69.165
    set yhigh 72.475
    set lpitch 2.29
    dev XMl2 sky130_fd_pr__pfet_01v8_lvt $xl $ylow w 2 l 2 nf 18 topc 1 botc 0
    dev XMl1 sky130_fd_pr__pfet_01v8_lvt $xl $yhigh w 2 l 2 nf 18 topc 0 botc 1
    for {set i 0} {$i <= 18} {incr i} {
        set x [expr {$xl + 0.57 + $lpitch * $i}]
        if {$i % 2 == 0} {
            gm_vline metal1 $x [expr {$ylow + 0.55}] $ylow
            gm_tap $x $ylow
            gm_vline metal1 $x [expr {$yhigh + 2.75}] $yedge
            gm_tap $x [expr {$yhigh + 3.31}]
        } elseif {$i == 9} {
            gm_drop m2 $x [expr {$ylow + 0.55}]
            gm_drop top_out $x [expr {$yhigh + 2.75}]
        } else {
            gm_drop d2 $x [expr {$ylow + 0.55}]
            gm_drop top_d1 $x [expr {$yhigh + 2.75}]
        }
    }
    set bar_end [expr {$xl + 0.715 + 17 * $lpitch + 1.98}]
    rect metal1 [gm_num [expr {$xl + 0.735}]] [gm_num [expr {$ylow + 2.68}]] 22.715 [gm_num [expr {$ylow + 2.91}]]
    rect metal1 -21.815 [gm_num [expr {$yhigh + 0.4}]] [gm_num $bar_end] [gm_num [expr {$yhigh + 0.63}]]
    gm_drop d2 22.6 [expr {$ylow + 2.8}]
    gm_drop d1 -21.7 [expr {$yhigh + 0.5}]
    gm_drop top_d1 -21.7 [expr {$yhigh + 0.5}]

    # take out down to the mirror
    set xout 21.0
    lappend gm_track_x(top_out) $xout
    lappend gm_track_x(out) $xout
    gm_via2 $xout $gm_track_y(top_out)
    gm_via2 $xout $gm_track_y(out)
    gm_vline metal3 $xout $gm_track_y(out) $gm_track_y(top_out) 0.3

    # tie vdd rail and the gate track
    pin vdd metal1 -23.415 [gm_num [expr {$yedge - 0.3}]] 21.5 $yedge
    gm_vline metal1 -23.3 $gm_track_y(vddg) $yedge
    gm_via1 -23.3 $gm_track_y(vddg)
    lappend gm_track_x(vddg) -23.3

    # place nfet mirror, drains outside and shared source
    set xn 4.71
    set yn 61.785
    dev XMn34 sky130_fd_pr__nfet_01v8 $xn $yn w 2 l 8 nf 2 topc 0 botc 1
    gm_drop m2 [expr {$xn + 0.57}] [expr {$yn + 2.7}]
    gm_vline metal1 [expr {$xn + 0.57}] [expr {$yn + 0.395}] [expr {$yn + 2.7}]
    rect metal1 [gm_num [expr {$xn + 0.455}]] [gm_num [expr {$yn + 0.395}]] [gm_num [expr {$xn + 16.985}]] [gm_num [expr {$yn + 0.625}]]
    gm_vline metal1 [expr {$xn + 8.86}] [expr {$yn + 2.7}] [expr {$yn + 3.26}]
    gm_tap [expr {$xn + 8.86}] [expr {$yn + 3.26}]
    gm_drop out [expr {$xn + 17.15}] [expr {$yn + 2.7}]
    set xspine 5.0
    gm_stack $xspine $yn
    gm_stack $xspine [expr {$y1 + 3.26}]
    gm_vline metal3 $xspine [expr {$y1 + 3.26}] $yn 0.3
    lappend gm_track_x(out) 23.4
    pin out metal2 22.8 [gm_num [expr {$gm_track_y(out) - 0.15}]] 23.4 [gm_num [expr {$gm_track_y(out) + 0.15}]]

    # gate pins on the left edge
    foreach net {g0 g1 g2 g3} {
        lappend gm_track_x($net) -23.75
        set y $gm_track_y($net)
        pin $net metal2 -23.9 [gm_num [expr {$y - 0.15}]] -23.3 [gm_num [expr {$y + 0.15}]]
    }

    gm_tracks
    puts "gm: done"
}
