# msspd layout

# snap to the 5 nm grid
proc msspd_grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc msspd_rect {layer x1 y1 x2 y2} {
    rect $layer [msspd_grid $x1] [msspd_grid $y1] [msspd_grid $x2] [msspd_grid $y2]
}

# via1 centred on (x, y), met1 long in y and met2 long in x
proc msspd_via1 {x y} {
    msspd_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    msspd_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    msspd_rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# via2 centred on (x, y), met2 long in x
proc msspd_via2 {x y} {
    msspd_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    msspd_rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    msspd_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# via3 centred on (x, y)
proc msspd_via3 {x y} {
    via 3 [msspd_grid [expr {$x - 0.16}]] [msspd_grid [expr {$y - 0.16}]] [msspd_grid [expr {$x + 0.16}]] [msspd_grid [expr {$y + 0.16}]]
}

# via2 and via3 stacked on (x, y), with enough met3 between them for the area rule
proc msspd_via23 {x y} {
    msspd_via2 $x $y
    msspd_via3 $x $y
    msspd_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# li to met1 contact centred on (x, y)
proc msspd_mcon {x y} {
    mcon [msspd_grid [expr {$x - 0.085}]] [msspd_grid [expr {$y - 0.085}]] [msspd_grid [expr {$x + 0.085}]] [msspd_grid [expr {$y + 0.085}]]
}

# logic columns, pfet over nfet: {name w l left gate right}
set msspd_tiers {
    top {
        {{ga1p 2 0.15 vdd q ga1} {ga1n 1 0.15 ga2 q ga_n}}
        {{ga2p 2 0.15 ga1 overlap_b vdd} {ga2n 1 0.15 ga2 overlap_b vss}}
        {{ga3p 2 0.15 ga1 mb ga_n} {ga3n 1 0.15 ga_n mb ga3}}
        {{ga4p 2 0.15 ga_n overlap ga1} {ga4n 1 0.15 vss overlap ga3}}
        {{gb1p 2 0.15 vdd ga_n gab} {gb1n 1 0.15 vss ga_n gab}}
        {{sa1p 0.5 0.15 vdd ga_n gate_sa} {sa1n 1 0.15 sa1 ga_n gate_sa}}
        {{sa2p 0.5 0.15 gate_sa gate_a vdd} {sa2n 1 0.15 sa1 gate_a vss}}
        {{gc1p 8 0.15 vdd gab gate_a} {gc1n 4 0.15 vss gab gate_a}}
        {{gf1p 8 0.15 gate_b gbb vdd} {gf1n 4 0.15 gate_b gbb vss}}
        {{sb2p 0.5 0.15 vdd gate_b gate_sb} {sb2n 1 0.15 vss gate_b sb1}}
        {{sb1p 0.5 0.15 gate_sb gb_n vdd} {sb1n 1 0.15 gate_sb gb_n sb1}}
        {{ge1p 2 0.15 gbb gb_n vdd} {ge1n 1 0.15 gbb gb_n vss}}
        {{gd4p 2 0.15 gb1 overlap gb_n} {gd4n 1 0.15 gb3 overlap vss}}
        {{gd3p 2 0.15 gb_n ma gb1} {gd3n 1 0.15 gb3 ma gb_n}}
        {{gd2p 2 0.15 vdd overlap_b gb1} {gd2n 1 0.15 vss overlap_b gb2}}
        {{gd1p 2 0.15 gb1 qb vdd} {gd1n 1 0.15 gb_n qb gb2}}
        {{fbsw 2 0.15 vdd en_b fbias_top} {fboff 0.5 0.15 vss en_b fbias}}
        {{qbp 1 0.15 vdd q qb} {qbn 0.5 0.15 vss q qb}}
        {{enp 1 0.15 vdd en en_b} {enn 0.5 0.15 vss en en_b}}
    }
    bottom {
        {{r1p 2 0.15 vdd ref ref_n} {r1n 1 0.15 vss ref ref_n}}
        {{r2p 4 0.15 clock ref_n vdd} {r2n 2 0.15 clock ref_n vss}}
        {{dl1p 0.5 0.5 vdd ref_n ref_delay} {dl1n 0.42 0.5 dl1 ref_n ref_delay}}
        {{dl2p 0.5 0.15 ref_delay en vdd} {dl2n 0.42 0.15 dl1 en vss}}
        {{dl3p 0.5 0.5 vdd ref_delay ref_delay_b} {dl3n 0.42 0.5 vss ref_delay ref_delay_b}}
        {{dl4p 2 0.15 clock_late ref_delay_b vdd} {dl4n 1 0.15 clock_late ref_delay_b vss}}
        {{hc2p 4 0.15 vdd ref_delay_b overlap_b} {hc2n 1 0.15 vss ref_delay_b hc1}}
        {{hc1p 1 0.15 overlap_b clock vdd} {hc1n 1 0.15 overlap_b clock hc1}}
        {{ov2p 2 0.15 ov1 clock_late overlap} {ov2n 2 0.15 vss clock_late overlap}}
        {{ov1p 2 0.15 vdd ref_n ov1} {ov1n 0.5 0.15 overlap ref_n vss}}
        {{r3p 2 0.15 vdd clock clock_b} {r3n 1 0.15 vss clock clock_b}}
        {{tm1p 0.5 0.15 qb clock ma} {tm1n 0.5 0.15 qb clock_b ma}}
        {{fm2p 0.5 0.15 ma clock_b fm1} {fm2n 0.5 0.15 ma clock fm2}}
        {{fm1p 0.5 0.15 fm1 mb vdd} {fm1n 0.5 0.15 fm2 mb vss}}
        {{im1p 1 0.15 vdd ma mb} {im1n 0.5 0.15 vss ma mb}}
        {{ts1p 0.5 0.15 mb clock_b sa} {ts1n 0.5 0.15 mb clock sa}}
        {{fs2p 0.5 0.15 sa clock fs1} {fs2n 0.5 0.15 sa clock_b fs2}}
        {{fs1p 0.5 0.15 fs1 q vdd} {fs1n 0.5 0.15 fs2 q vss}}
        {{nr1p 2 0.15 vdd sa nr1} {nr1n 0.5 0.15 q sa vss}}
        {{nr2p 2 0.15 nr1 en_b q} {nr2n 0.5 0.15 vss en_b q}}
    }
}

# logic nets: riser x (met3) and met2 tracks {tier channel index ?local?}
# The top tier mirrors master A onto master B about the gc1/gf1 pair, and the overlap riser sits on
# that axis, so the pulse sees the same neighbours in A and B cycles. In the top channels the pulse
# tracks run outermost, with the static en track between them and the state tracks.
# A local track is left off the net's riser and is joined by a link of its own.
set msspd_nets {
    {clock 23.3 {{bottom C0 0} {bottom C1p 0} {bottom C1n 0} {bottom C2 0}}}
    {clock_b 27.65 {{bottom C0 1} {bottom C1p 1} {bottom C1n 1} {bottom C2 1}}}
    {clock_late 18.6 {{bottom C0 2} {bottom C1p 1} {bottom C1n 1} {bottom C2 2}}}
    {dl1 - {{bottom C1n 2}}}
    {en 0.3 {{top C0 6} {top C2 2} {bottom C0 2} {bottom C2 0}}}
    {en_b 42.45 {{top C0 0} {top C1p 0} {top C1n 1} {top C2 7} {bottom C0 1} {bottom C2 1}}}
    {fbias - {{top C1n 0}}}
    {fbias_top - {{top C1p 0}}}
    {fm1 - {{bottom C1p 3}}}
    {fm2 - {{bottom C1n 3}}}
    {fs1 - {{bottom C1p 4}}}
    {fs2 - {{bottom C1n 4}}}
    {ga1 - {{top C1p 1}}}
    {ga2 - {{top C1n 1}}}
    {ga3 - {{top C1n 1}}}
    {ga_n 11.67 {{top C0 0} {top C1p 0} {top C1n 0} {top C2 7}}}
    {gab 17.75 {{top C0 1} {top C1p 1} {top C1n 1} {top C2 8}}}
    {gate_a 18.45 {{top C0 0} {top C1p 0} {top C1n 0} {top C2 7}}}
    {gate_b 20.19 {{top C0 0} {top C1p 0} {top C1n 0} {top C2 7}}}
    {gate_sa 14.07 {{top C1p 0} {top C1n 2}}}
    {gate_sb 24.57 {{top C1p 0} {top C1n 2}}}
    {gb1 - {{top C1p 1}}}
    {gb2 - {{top C1n 1}}}
    {gb3 - {{top C1n 1}}}
    {gb_n 26.97 {{top C0 0} {top C1p 0} {top C1n 0} {top C2 7}}}
    {gbb 20.89 {{top C0 1} {top C1p 1} {top C1n 1} {top C2 8}}}
    {hc1 - {{bottom C1n 2}}}
    {ma 36.9 {{top C0 4} {top C2 4} {bottom C0 3} {bottom C1p 2} {bottom C1n 2} {bottom C2 3}}}
    {mb 37.6 {{top C0 5} {top C2 3} {bottom C0 2} {bottom C1p 1} {bottom C1n 1} {bottom C2 2}}}
    {nr1 - {{bottom C1p 0}}}
    {ov1 - {{bottom C1p 2}}}
    {overlap 19.32 {{top C0 7} {top C2 1} {bottom C1p 3} {bottom C1n 2}}}
    {overlap_b 1 {{top C0 8} {top C2 0} {bottom C0 4} {bottom C1p 2 local} {bottom C1n 3 local}}}
    {q 41.5 {{top C0 2} {top C2 6} {bottom C0 0} {bottom C1p 1} {bottom C1n 0} {bottom C2 0}}}
    {qb 39 {{top C0 3} {top C1p 1} {top C1n 1} {top C2 5} {bottom C1p 0} {bottom C1n 0}}}
    {ref 1.7 {{bottom C0 0} {bottom C2 1}}}
    {ref_delay 7.45 {{bottom C0 0} {bottom C1p 2} {bottom C1n 3} {bottom C2 2}}}
    {ref_delay_b 12.4 {{bottom C0 0} {bottom C1p 2} {bottom C1n 2} {bottom C2 0}}}
    {ref_n 5.3 {{bottom C0 1} {bottom C1p 1} {bottom C1n 1} {bottom C2 1}}}
    {sa 38.3 {{bottom C0 1} {bottom C1p 3} {bottom C1n 3} {bottom C2 1}}}
    {sa1 - {{top C1n 0}}}
    {sb1 - {{top C1n 0}}}
}

# one logic tier from ybase up: C2 tracks, nfet row, C1 tracks, pfet row, C0 tracks
proc msspd_tier {tier columns x0 ybase} {
    global msspd_nets msspd_span msspd_tracky msspd_rail
    foreach ch {C0 C1p C1n C2} { set count($ch) 0 }
    foreach net $msspd_nets {
        foreach track [lindex $net 2] {
            lassign $track t ch index
            if {$t eq $tier && $index + 1 > $count($ch)} { set count($ch) [expr {$index + 1}] }
        }
    }
    set wp 0
    set wn 0
    foreach column $columns {
        set wp [expr {max($wp, [lindex $column 0 1])}]
        set wn [expr {max($wn, [lindex $column 1 1])}]
    }

    # stack the rows and channels
    set pitch 0.5
    for {set i 0} {$i < $count(C2)} {incr i} { set msspd_tracky($tier,C2,$i) [expr {$ybase + 0.4 + $i * $pitch}] }
    set yn [expr {$ybase + 0.5 + $count(C2) * $pitch}]
    set c1 [expr {$yn + $wn + 1.695}]
    for {set i 0} {$i < $count(C1n)} {incr i} { set msspd_tracky($tier,C1n,$i) [expr {$c1 + $i * $pitch}] }
    set c1 [expr {$c1 + $count(C1n) * $pitch}]
    for {set i 0} {$i < $count(C1p)} {incr i} { set msspd_tracky($tier,C1p,$i) [expr {$c1 + $i * $pitch}] }
    set yp [expr {$c1 + $count(C1p) * $pitch - 0.15}]
    set c0 [expr {$yp + $wp + 1.745}]
    for {set i 0} {$i < $count(C0)} {incr i} { set msspd_tracky($tier,C0,$i) [expr {$c0 + $i * $pitch}] }
    set ytop [expr {$c0 + $count(C0) * $pitch - 0.2}]
    set msspd_rail($tier,vdd) [expr {$yp + 0.725}]
    set msspd_rail($tier,vss) [expr {$yn + 0.995}]

    # place each column and drop its terminals to the channels
    set x $x0
    foreach column $columns {
        set lc [expr {max([lindex $column 0 2], [lindex $column 1 2])}]
        foreach dev $column row {p n} {
            lassign $dev name w l left gate right
            if {$row eq "p"} {
                dev XM$name sky130_fd_pr__pfet_01v8 [msspd_grid $x] [msspd_grid $yp] w $w l $l nf 1 guard 1 topc 1 botc 0
                set supply vdd
                set strip [expr {$yp + 0.6}]
                set pad [expr {$yp + 0.475 + $w + 0.3}]
                set gch C0
                set sch C1p
            } else {
                dev XM$name sky130_fd_pr__nfet_01v8 [msspd_grid $x] [msspd_grid $yn] w $w l $l nf 1 guard 1 topc 0 botc 1
                set supply vss
                set strip [expr {$yn + 0.785 + $w - 0.125}]
                set pad [expr {$yn + 0.5}]
                set gch C2
                set sch C1n
            }
            set rail $msspd_rail($tier,$supply)

            # tie the guard ring to the rail
            msspd_mcon $x $rail
            msspd_via1 $x $rail

            foreach net [list $left $right] xs [list [expr {$x + 0.57}] [expr {$x + 0.86 + $l}]] {
                if {$net eq $supply} {
                    msspd_via1 $xs $rail
                } else {
                    lappend msspd_span($net,$tier,$sch) $xs
                    set ty [msspd_track $net $tier $sch]
                    msspd_rect metal1 [expr {$xs - 0.115}] $ty [expr {$xs + 0.115}] $strip
                    msspd_via1 $xs $ty
                }
            }
            set xg [expr {$x + 0.715 + $l / 2.0}]
            lappend msspd_span($gate,$tier,$gch) $xg
            set ty [msspd_track $gate $tier $gch]
            msspd_rect metal1 [expr {$xg - 0.13}] $ty [expr {$xg + 0.13}] $pad
            msspd_via1 $xg $ty
        }
        set x [expr {$x + 1.43 + $lc + 0.6}]
    }

    # fill the pfet row with one well and run the rails
    msspd_rect nwell [expr {$x0 - 0.4}] [expr {$yp - 0.265}] [expr {$x - 0.6 + 0.4}] [expr {$yp + $wp + 1.575}]
    msspd_rect metal2 -2.6 [expr {$msspd_rail($tier,vdd) - 0.15}] [expr {$x - 0.3}] [expr {$msspd_rail($tier,vdd) + 0.15}]
    msspd_rect metal2 -1.5 [expr {$msspd_rail($tier,vss) - 0.15}] [expr {$x - 0.3}] [expr {$msspd_rail($tier,vss) + 0.15}]
    return [list $ytop [expr {$x - 0.6}]]
}

# y of a net's track in one channel
proc msspd_track {net tier ch} {
    global msspd_nets msspd_tracky
    foreach entry $msspd_nets {
        if {[lindex $entry 0] ne $net} continue
        foreach track [lindex $entry 2] {
            lassign $track t c index
            if {$t eq $tier && $c eq $ch} { return $msspd_tracky($tier,$ch,$index) }
        }
    }
    error "msspd: no track for $net in $tier $ch"
}

# draw the tracks and risers of every logic net and return the riser ends {net x ylo yhi}
proc msspd_wires {extend} {
    global msspd_nets msspd_span msspd_tracky
    set ends {}
    foreach entry $msspd_nets {
        lassign $entry net xr tracks
        set ys {}
        foreach track $tracks {
            lassign $track tier ch index local
            set y $msspd_tracky($tier,$ch,$index)
            set xs {}
            if {[info exists msspd_span($net,$tier,$ch)]} { set xs $msspd_span($net,$tier,$ch) }
            set joined [expr {$xr ne "-" && $local eq ""}]
            if {$joined} {
                lappend ys $y
                lappend xs $xr
            }
            if {[dict exists $extend $net,$tier,$ch]} { lappend xs [dict get $extend $net,$tier,$ch] }
            set xs [lsort -real $xs]
            msspd_rect metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.14}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.14}]
            if {$joined} { msspd_via2 $xr $y }
        }
        if {$xr ne "-"} {
            set ys [lsort -real $ys]
            msspd_rect metal3 [expr {$xr - 0.15}] [expr {[lindex $ys 0] - 0.165}] [expr {$xr + 0.15}] [expr {[lindex $ys end] + 0.165}]
            lappend ends [list $net $xr [lindex $ys 0] [lindex $ys end]]
        }
    }
    return $ends
}

# riser end of a logic net: {x ylo yhi}
proc msspd_riser {ends net} {
    foreach end $ends {
        if {[lindex $end 0] eq $net} { return [lrange $end 1 end] }
    }
    error "msspd: no riser for $net"
}

# one master column: sampler, hold cap, follower, slave switch and load
# cx is the column's left edge and cy the hold cap's lower edge
proc msspd_column {tag cx cy sy} {
    set sx [expr {$cx + 2.92}]
    set xh [expr {$sx + 1.05}]

    # sampler, hold on the outer strips and tank on the inner ones
    # Only the lower half of each hold strip and the upper half of each tank strip carry met1,
    # which halves the tank-to-hold coupling of the open sampler (1.7 fF instead of 3.3 fF).
    dev XMs$tag sky130_fd_pr__pfet_01v8 [msspd_grid $sx] [msspd_grid $sy] w 5 l 0.15 nf 4 guard 1 viadrn +50 viasrc -50 ;# 20/0.15 as four fingers
    foreach dx {0.57 1.53 2.49} { msspd_via1 [expr {$sx + $dx}] [expr {$sy + 1.2}] }
    msspd_rect metal2 [expr {$sx + 0.39}] [expr {$sy + 1.07}] [expr {$sx + 2.67}] [expr {$sy + 1.33}]
    foreach dx {1.05 2.01} { msspd_via1 [expr {$sx + $dx}] [expr {$sy + 5.4}] }
    msspd_rect metal2 [expr {$sx + 0.87}] [expr {$sy + 5.27}] [expr {$sx + 2.19}] [expr {$sy + 5.53}]

    # join the four gate fingers around the left side
    msspd_rect metal1 $sx [expr {$sy + 0.395}] [expr {$sx + 0.23}] [expr {$sy + 6.265}]
    msspd_rect metal1 $sx [expr {$sy + 0.395}] [expr {$sx + 1.915}] [expr {$sy + 0.625}]
    msspd_rect metal1 $sx [expr {$sy + 6.035}] [expr {$sx + 2.395}] [expr {$sy + 6.265}]

    # tie the sampler well to the vdd line above it
    msspd_mcon [expr {$sx + 0.8}] [expr {$sy + 6.66}]
    msspd_via1 [expr {$sx + 0.8}] [expr {$sy + 6.66}]

    # carry the tank up to met3
    msspd_via2 [expr {$sx + 1.53}] [expr {$sy + 5.4}]
    msspd_rect metal3 [expr {$sx + 1.38}] [expr {$sy + 5.4}] [expr {$sx + 1.68}] [expr {$sy + 7.75}]

    # hold node down on met3 and onto the cap's top plate on met4
    # The via to met4 sits 1.2 um clear of the bottom plate, as the MIM rules ask of other met3.
    dev XC$tag sky130_fd_pr__cap_mim_m3_1 [msspd_grid $cx] [msspd_grid $cy] w 8.5 l 8.5 ;# 150 fF hold
    msspd_via2 $xh [expr {$sy + 1.2}]
    msspd_rect metal3 [expr {$xh - 0.15}] [expr {$cy + 10.3}] [expr {$xh + 0.15}] [expr {$sy + 1.2}]
    msspd_via3 $xh [expr {$cy + 10.3}]
    msspd_rect metal4 [expr {$xh - 0.3}] [expr {$cy + 8.2}] [expr {$xh + 0.3}] [expr {$cy + 10.46}]

    # bring the hold node out below the cap to the follower gate
    msspd_rect metal4 [expr {$xh - 0.3}] [expr {$cy - 1.815}] [expr {$xh + 0.3}] [expr {$cy + 1.0}]
    msspd_via23 $xh [expr {$cy - 1.65}]
    msspd_via1 $xh [expr {$cy - 1.65}]
    set fx [expr {$xh - 0.965}]
    set fy [expr {$cy - 6.4}]
    dev XMf$tag sky130_fd_pr__nfet_01v8_lvt [msspd_grid $fx] [msspd_grid $fy] w 4 l 0.5 nf 1 guard 1 topc 1 botc 0 ;# gate on top, facing the cap
    msspd_rect metal1 [expr {$xh - 0.13}] [expr {$fy + 4.7}] [expr {$xh + 0.13}] [expr {$cy - 1.65}]

    # slave switch beside the follower
    set wx [expr {$fx + 3.28}]
    set wy [expr {$fy + 0.79}]
    dev XMc$tag sky130_fd_pr__pfet_01v8_lvt [msspd_grid $wx] [msspd_grid $wy] w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 ;# gate on top, under the slave gate lines

    # follower source to the switch, follower drain and switch well to vdd
    msspd_via1 [expr {$fx + 0.57}] [expr {$fy + 2.6}]
    msspd_via1 [expr {$wx + 0.57}] [expr {$fy + 2.6}]
    msspd_rect metal2 [expr {$fx + 0.39}] [expr {$fy + 2.47}] [expr {$wx + 0.75}] [expr {$fy + 2.73}]
    msspd_via1 [expr {$fx + 1.36}] [expr {$fy + 1.6}]
    msspd_mcon $wx [expr {$fy + 1.6}]
    msspd_via1 $wx [expr {$fy + 1.6}]
    msspd_via1 [expr {$wx + 1.21}] [expr {$fy + 3.1}]

    # load below, its two drain strips up to the follower source
    set kx [expr {$cx + 0.3}]
    set ky [expr {$fy - 4.545}]
    set yf [expr {$fy - 0.6}]
    dev XMk$tag sky130_fd_pr__nfet_01v8 [msspd_grid $kx] [msspd_grid $ky] w 2 l 2 nf 3 guard 1 topc 0 botc 1 ;# m=3 as three fingers
    msspd_rect metal1 [expr {$fx + 0.455}] $yf [expr {$fx + 0.685}] [expr {$fy + 0.6}]
    msspd_via1 [expr {$fx + 0.57}] $yf
    foreach dx {2.86 7.44} {
        msspd_rect metal1 [expr {$kx + $dx - 0.115}] [expr {$ky + 2.7}] [expr {$kx + $dx + 0.115}] $yf
        msspd_via1 [expr {$kx + $dx}] $yf
    }
    msspd_rect metal2 [expr {$kx + 2.68}] [expr {$yf - 0.13}] [expr {$kx + 7.62}] [expr {$yf + 0.13}]

    # follower body through the load's guard ring
    msspd_rect locali [expr {$fx - 0.085}] [expr {$ky + 3.2}] [expr {$fx + 0.085}] [expr {$fy + 0.1}]

    # load sources and ring to the vss line, gates to the fbias line
    foreach dx {0.57 5.15} { msspd_via1 [expr {$kx + $dx}] [expr {$ky + 1.8}] }
    msspd_mcon $kx [expr {$ky + 1.8}]
    msspd_via1 $kx [expr {$ky + 1.8}]
    msspd_rect metal1 [expr {$kx + 0.735}] [expr {$ky + 0.395}] [expr {$kx + 7.275}] [expr {$ky + 0.625}]
    msspd_via1 [expr {$kx + 4.005}] [expr {$ky + 0.5}]
}

proc draw_msspd {} {
    global msspd_tiers msspd_rail msspd_tracky
    start_cell msspd

    # place the logic tiers, reference path, pulse and toggle below and gate drivers above
    # The top tier starts one column in, leaving room for the overlap_b riser at its left edge. The tiers
    # start 9 um low, which keeps the resistor above the 8 um gate drivers and its contacts clear of the
    # sampler vdd line.
    lassign [msspd_tier bottom [dict get $msspd_tiers bottom] 0.0 -9.0] ymid xb
    lassign [msspd_tier top [dict get $msspd_tiers top] 2.18 $ymid] ytop xtop
    set xf 46.5
    set xt 40.75
    set xlink 15.66
    set ends [msspd_wires [dict create ref,bottom,C0 -3.2 en,bottom,C2 -3.2 fbias,top,C1n $xf fbias_top,top,C1p $xt \
        overlap_b,bottom,C0 $xlink overlap_b,bottom,C1n $xlink overlap_b,bottom,C1p $xlink]]

    # link the handover nand's outputs to the overlap_b track above the delay chain
    set ylink {}
    foreach ch {C1n C1p C0} {
        set y [msspd_track overlap_b bottom $ch]
        lappend ylink $y
        msspd_via2 $xlink $y
    }
    set ylink [lsort -real $ylink]
    msspd_rect metal3 [expr {$xlink - 0.15}] [expr {[lindex $ylink 0] - 0.165}] [expr {$xlink + 0.15}] [expr {[lindex $ylink end] + 0.165}]

    puts "msspd: logic [msspd_grid $xb] x [msspd_grid $ytop] um"

    # array rows from the slave caps up
    # csy, ky, fy, cy and sy are the lower edges of the slave caps, loads, followers, hold caps and samplers.
    set xa 50.5
    set pitch 10.4
    set csy 0.6
    set ky [expr {$csy + 9.6}]
    set fy [expr {$ky + 4.545}]
    set cy [expr {$fy + 6.4}]
    set y0 [expr {$cy + 9.2}]
    set ya [expr {$y0 + 0.85}]
    set yb [expr {$y0 + 2.25}]
    set y1 [expr {$y0 + 3.1}]
    set sy [expr {$cy + 12.5}]
    set tags {ap bp bn an}
    foreach tag $tags k {0 1 2 3} {
        msspd_column $tag [expr {$xa + $k * $pitch}] $cy $sy
    }
    set xend [expr {$xa + 3 * $pitch}]

    # sampler gate lines of equal length, met4 over the logic and met2 along the array
    # Over the logic the lines run 1.75 um apart above the q, qb, ma, mb and en tracks, which are still
    # when the masters sample, so that neither line passes over one master's gate logic alone. Along the
    # array each runs beside a vss shield and 1.4 um from the other, and every drop starts at the
    # lower line, so A and B see the same neighbours.
    set xg1 [expr {$xend + 2.92 + 0.115 + 0.3}]
    set yband_a [expr {([msspd_track q top C0] + [msspd_track qb top C0]) / 2.0}]
    set yband_b [msspd_track en top C0]
    set xr_a [lindex [msspd_riser $ends gate_a] 0]
    set length [expr {47.4 - ($xr_a - 0.3) + $yband_a - $ya}]
    foreach net {gate_a gate_b} y [list $ya $yb] yk [list $yband_a $yband_b] xv {47.4 48.4} {
        lassign [msspd_riser $ends $net] xr ylo yhi
        msspd_rect metal3 [expr {$xr - 0.15}] [expr {$ylo - 0.165}] [expr {$xr + 0.15}] [expr {$yk + 0.165}]
        msspd_via3 $xr $yk
        set xs [expr {$xv + $yk - $y - $length}]
        msspd_rect metal4 $xs [expr {$yk - 0.15}] [expr {$xv + 0.15}] [expr {$yk + 0.15}]
        msspd_rect metal4 [expr {$xv - 0.15}] [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$yk + 0.15}]
        msspd_via23 $xv $y
        msspd_rect metal2 47.1 [expr {$y - 0.14}] $xg1 [expr {$y + 0.14}]
    }

    # vss shields along the array, tied to the load supply line below
    # They stop short of the logic, where the gate lines run alone to keep their load low.
    foreach y [list $y0 $y1] {
        msspd_via2 44.8 $y
        msspd_rect metal2 44.5 [expr {$y - 0.14}] $xg1 [expr {$y + 0.14}]
    }
    msspd_rect metal3 44.65 [expr {$ky + 1.8}] 44.95 [expr {$y1 + 0.165}]
    foreach tag $tags k {0 1 2 3} {
        set x [expr {$xa + $k * $pitch + 2.92 + 0.115}]
        set y [expr {[string index $tag 0] eq "a" ? $ya : $yb}]
        msspd_via1 $x $y
        msspd_rect metal1 [expr {$x - 0.115}] $ya [expr {$x + 0.115}] [expr {$sy + 0.5}]
    }

    # tank lines, each pin midway between its A and B samplers
    set yt [expr {$sy + 7.6}]
    foreach net {vp vn} k {0 2} {
        set x0 [expr {$xa + $k * $pitch + 4.45}]
        set x1 [expr {$x0 + $pitch}]
        msspd_rect metal3 [expr {$x0 - 0.15}] [expr {$yt - 0.2}] [expr {$x1 + 0.15}] [expr {$yt + 0.2}]
        set xm [expr {($x0 + $x1) / 2.0}]
        pin $net metal3 [msspd_grid [expr {$xm - 0.3}]] [msspd_grid [expr {$yt - 0.2}]] [msspd_grid [expr {$xm + 0.3}]] [msspd_grid [expr {$yt + 0.2}]]
    }

    # slave switch gates, both lines run the full array width
    # Their met4 runs start at the top tier's left edge rather than at their risers, because they pass
    # over the gate logic's local tracks and must cover both halves of it alike. The drops stand off
    # by 0.75 um from the fbias riser, whose via to the top tier's C1n track is level with gate_sa.
    set xg0 1.98
    set xs1 [expr {$xend + 7.175 + 0.3}]
    foreach net {gate_sa gate_sb} y [list [expr {$cy - 0.85}] [expr {$cy - 0.15}]] xv {47.25 48.15} {
        lassign [msspd_riser $ends $net] xr ylo yhi
        msspd_rect metal3 [expr {$xr - 0.21}] [expr {min($ylo, $y) - 0.165}] [expr {$xr + 0.21}] [expr {max($yhi, $y) + 0.165}]
        msspd_via3 $xr $y
        msspd_rect metal4 $xg0 [expr {$y - 0.15}] [expr {$xv + 0.15}] [expr {$y + 0.15}]
        msspd_via23 $xv $y
        msspd_rect metal2 [expr {$xv - 0.3}] [expr {$y - 0.14}] $xs1 [expr {$y + 0.14}]
    }
    foreach tag $tags k {0 1 2 3} {
        set x [expr {$xa + $k * $pitch + 7.175}]
        set y [expr {[string index $tag 0] eq "a" ? $cy - 0.85 : $cy - 0.15}]
        msspd_via1 $x $y
        msspd_rect metal1 [expr {$x - 0.13}] [expr {$fy + 3.5}] [expr {$x + 0.13}] $y
    }

    # slave outputs, each joined midway between its A and B switches and taken down to its cap,
    # with the pin on the cap's top plate at the lower edge
    foreach net {outp outn} k {0 2} {
        set x0 [expr {$xa + $k * $pitch + 7.495}]
        set x1 [expr {$x0 + $pitch}]
        set xo [expr {($x0 + $x1) / 2.0}]
        msspd_rect metal2 [expr {$x0 - 0.18}] [expr {$fy + 2.96}] [expr {$x1 + 0.18}] [expr {$fy + 3.24}]
        msspd_via2 $xo [expr {$fy + 3.1}]
        msspd_rect metal3 [expr {$xo - 0.15}] [expr {$csy + 10.3}] [expr {$xo + 0.15}] [expr {$fy + 3.1}]
        msspd_via3 $xo [expr {$csy + 10.3}]
        msspd_rect metal4 [expr {$xo - 0.3}] [expr {$csy + 8.2}] [expr {$xo + 0.3}] [expr {$csy + 10.46}]
        dev XCs[string index $net 3] sky130_fd_pr__cap_mim_m3_1 [msspd_grid [expr {$xo - 4.45}]] [msspd_grid $csy] w 8.5 l 8.5 ;# 151 fF slave hold
        pin $net metal4 [msspd_grid [expr {$xo - 0.3}]] [msspd_grid [expr {$csy - 0.3}]] [msspd_grid [expr {$xo + 0.3}]] [msspd_grid [expr {$csy + 1.0}]]
    }

    # array supply and bias lines
    msspd_rect metal2 45.4 [expr {$fy + 1.47}] [expr {$xend + 6.285 + 0.3}] [expr {$fy + 1.73}]
    msspd_rect metal2 44.6 [expr {$ky + 1.65}] [expr {$xend + 0.3 + 5.15 + 0.3}] [expr {$ky + 1.95}]
    msspd_rect metal2 [expr {$xf - 0.2}] [expr {$ky + 0.37}] [expr {$xend + 0.3 + 4.005 + 0.3}] [expr {$ky + 0.63}]
    msspd_rect metal2 -2.6 [expr {$sy + 6.51}] [expr {$xend + 2.92 + 0.8 + 0.3}] [expr {$sy + 6.81}]

    # hold cap bottom plates joined on met3 and tied up to the lower shield
    for {set k 0} {$k < 3} {incr k} {
        set x [expr {$xa + $k * $pitch + 10.2}]
        msspd_rect metal3 $x $cy [expr {$x + 1.2}] [expr {$y0 + 0.25}]
        msspd_via2 [expr {$x + 0.6}] $y0
    }

    # give the outer caps the plate edges, and the first cap the neighbouring met4 strip, of the inner ones
    msspd_rect metal3 [expr {$xa - 0.84}] $cy [expr {$xa + 0.2}] [expr {$cy + 8.9}]
    msspd_rect metal4 [expr {$xa - 0.54}] [expr {$cy + 0.06}] [expr {$xa - 0.06}] [expr {$cy + 8.84}]
    foreach dy {1.5 3.5 5.5 7.5} { msspd_via3 [expr {$xa - 0.3}] [expr {$cy + $dy}] }
    msspd_rect metal3 [expr {$xend + 10.2}] $cy [expr {$xend + 11.2}] [expr {$cy + 8.9}]

    # slave cap bottom plates joined on met3 and tied to the vss line
    set xv [expr {$xa + 1.5 * $pitch + 4.3}]
    msspd_rect metal3 [expr {$xa + $pitch / 2.0 + 13.245}] $csy [expr {$xa + 2.5 * $pitch + 3.245}] [expr {$csy + 8.9}]
    msspd_rect metal3 [expr {$xv - 0.3}] [expr {$csy + 8.0}] [expr {$xv + 0.3}] [expr {$ky + 1.8}]
    msspd_via2 $xv [expr {$ky + 1.8}]

    # follower bias, poly resistor over the logic and the diode below the gap
    set rx 1.0
    set ry [expr {$ytop + 0.4}]
    dev XRfbias sky130_fd_pr__res_high_po_0p35 [msspd_grid $rx] [msspd_grid $ry] l 3.92 snake 1 nx 48 ;# 190 um in 48 folds, extracts as 190.1
    set dx [expr {$xf - 0.57}]
    set dy 0.6
    dev XMfbias sky130_fd_pr__nfet_01v8 [msspd_grid $dx] [msspd_grid $dy] w 2 l 2 nf 1 guard 1 topc 0 botc 1 ;# one load unit
    msspd_rect metal1 [expr {$dx + 0.455}] [expr {$dy + 0.395}] [expr {$dx + 0.8}] [expr {$dy + 0.9}]

    # fbias from the resistor along its foot and down the gap past the off switch and the loads to the diode
    set yr [expr {$ry + 1.0}]
    msspd_mcon [expr {$rx + 0.74}] $yr
    msspd_via1 [expr {$rx + 0.74}] $yr
    msspd_rect metal2 [expr {$rx + 0.56}] [expr {$yr - 0.14}] [expr {$xf + 0.19}] [expr {$yr + 0.14}]
    msspd_via2 $xf $yr
    msspd_rect metal3 [expr {$xf - 0.15}] [expr {$dy + 2.0}] [expr {$xf + 0.15}] $yr
    msspd_via2 $xf [msspd_track fbias top C1n]
    msspd_via2 $xf [expr {$ky + 0.5}]
    msspd_via1 $xf [expr {$dy + 2.0}]
    msspd_via2 $xf [expr {$dy + 2.0}]

    # fbias_top straight up from the enable switch to the resistor's far end
    set ytt [msspd_track fbias_top top C1p]
    msspd_via2 $xt $ytt
    msspd_rect metal3 [expr {$xt - 0.15}] $ytt [expr {$xt + 0.15}] [expr {$ry + 2.0}]
    msspd_mcon $xt [expr {$ry + 2.0}]
    msspd_via1 $xt [expr {$ry + 2.0}]
    msspd_via2 $xt [expr {$ry + 2.0}]

    # resistor ring to the vss strap
    msspd_mcon $rx $yr
    msspd_via1 $rx $yr
    msspd_rect metal2 -1.5 [expr {$yr - 0.14}] [expr {$rx + 0.18}] [expr {$yr + 0.14}]

    # diode source and ring to vss, over the logic on met4
    msspd_via1 [expr {$dx + 2.86}] [expr {$dy + 1.5}]
    msspd_mcon [expr {$dx + 3.43}] [expr {$dy + 1.5}]
    msspd_via1 [expr {$dx + 3.43}] [expr {$dy + 1.5}]
    msspd_rect metal2 [expr {$dx + 2.68}] [expr {$dy + 1.37}] [expr {$dx + 4.3}] [expr {$dy + 1.63}]
    msspd_via23 [expr {$dx + 4.1}] [expr {$dy + 1.5}]

    # array supplies back to the logic straps on met4
    msspd_via23 45.7 [expr {$fy + 1.6}]
    msspd_via23 44.8 [expr {$ky + 1.8}]
    foreach y [list [expr {$dy + 1.5}] [expr {$ky + 1.8}]] x1 [list [expr {$dx + 4.1}] 44.8] {
        msspd_rect metal4 -1.5 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
        msspd_via3 -1.2 $y
    }
    msspd_rect metal4 -2.6 [expr {$fy + 1.4}] 45.7 [expr {$fy + 1.8}]
    msspd_via3 -2.3 [expr {$fy + 1.6}]

    # left straps join every supply
    set yv0 $msspd_rail(bottom,vdd)
    set yv1 [expr {$sy + 6.66}]
    msspd_rect metal3 -2.6 [expr {$yv0 - 0.3}] -2.0 [expr {$yv1 + 0.3}]
    foreach y [list $yv0 $msspd_rail(top,vdd) $yv1] { msspd_via2 -2.3 $y }
    set ys0 [expr {min($dy + 1.5, $msspd_rail(bottom,vss))}]
    msspd_rect metal3 -1.5 [expr {$ys0 - 0.3}] -0.9 [expr {$yr + 0.3}]
    foreach y [list $msspd_rail(bottom,vss) $msspd_rail(top,vss) $yr] { msspd_via2 -1.2 $y }
    pin vdd metal3 -2.6 [msspd_grid [expr {$yv1 - 1.0}]] -2.0 [msspd_grid $yv1]
    pin vss metal3 -1.5 [msspd_grid $ys0] -0.9 [msspd_grid [expr {$ys0 + 1.0}]]
    pin ref metal2 -3.2 [msspd_grid [expr {$msspd_tracky(bottom,C0,0) - 0.14}]] -2.8 [msspd_grid [expr {$msspd_tracky(bottom,C0,0) + 0.14}]]
    pin en metal2 -3.2 [msspd_grid [expr {$msspd_tracky(bottom,C2,0) - 0.14}]] -2.8 [msspd_grid [expr {$msspd_tracky(bottom,C2,0) + 0.14}]]

    puts "msspd: array top [msspd_grid [expr {$yt + 0.2}]] right [msspd_grid [expr {$xend + 10.36}]]"
}
