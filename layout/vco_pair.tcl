# vco_pair
# One diffusion of 92 fingers, 4 um each: a dummy pair at each end and 44
# two-finger units in ABBA order, so XM1 (A) and XM2 (B) share one centroid.
# Unit u spans strips 2u+2 (tail), 2u+3 (drain) and 2u+4 (tail).

# finger f (1..92): gate centre; odd fingers have their pad at the bottom
proc vco_pair_gate {f} { expr {0.81 + ($f - 1) * 0.48} }
proc vco_pair_strip {j} { expr {0.57 + $j * 0.48} }
proc vco_pair_is_a {u} { expr {($u % 4) == 0 || ($u % 4) == 3} }

# via1 on a vertical metal1 strip, metal2 along the rail
proc vco_pair_strip_via {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box grow e 0.05um
    box grow w 0.05um
    paint m2
    box grow e -0.05um
    box grow w -0.05um
    box grow n 0.05um
    box grow s 0.05um
    paint m1
}

# via1 on a gate pad, metal1 widened sideways away from the strips
proc vco_pair_pad_via {x y} {
    box [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    paint via1
    box grow e 0.05um
    box grow w 0.05um
    paint m1
    box grow e -0.05um
    box grow w -0.05um
    box grow n 0.05um
    box grow s 0.05um
    paint m2
}

proc draw_vco_pair {} {
    start_cell vco_pair

    # pair and dummies
    dev M1 sky130_fd_pr__nfet_01v8 0 0 w 4 l 0.15 nf 92 guard 1 topc 1 botc 1 full_metal 1

    # rails, bottom to top: gate of B (p) inner and of A (n) outer below the
    # device, drain of A (p), tail, drain of B (n) over it, gate of A (n) inner
    # and of B (p) outer above it
    set x0 0.455
    set x1 44.845
    set y_bot_outer -0.57
    set y_bot_inner 0.51
    set y_drain_a 1.30
    set y_tail {2.40 2.80 3.20}
    set y_drain_b 4.30
    set y_top_inner 5.06
    set y_top_outer 6.08
    rect m2 $x0 [expr {$y_bot_outer - 0.18}] $x1 [expr {$y_bot_outer + 0.18}]
    rect m2 $x0 [expr {$y_bot_inner - 0.18}] $x1 [expr {$y_bot_inner + 0.18}]
    rect m2 $x0 [expr {$y_drain_a - 0.30}] $x1 [expr {$y_drain_a + 0.30}]
    rect m2 $x0 2.15 $x1 3.45
    rect m2 $x0 [expr {$y_drain_b - 0.30}] $x1 [expr {$y_drain_b + 0.30}]
    rect m2 $x0 [expr {$y_top_inner - 0.18}] $x1 [expr {$y_top_inner + 0.18}]
    rect m2 $x0 [expr {$y_top_outer - 0.18}] $x1 [expr {$y_top_outer + 0.18}]

    # strips copied in metal1 here, so that the vias below have their enclosure in this cell
    for {set j 0} {$j <= 92} {incr j} {
        set x [vco_pair_strip $j]
        rect m1 [expr {$x - 0.13}] 0.785 [expr {$x + 0.13}] 4.785
    }

    # tail strips
    for {set j 0} {$j <= 92} {incr j 2} {
        foreach y $y_tail { vco_pair_strip_via [vco_pair_strip $j] $y }
    }
    vco_pair_strip_via [vco_pair_strip 1] 2.80
    vco_pair_strip_via [vco_pair_strip 91] 2.80

    # dummy gates to the strip on their right
    foreach f {1 2 91 92} {
        set xg [vco_pair_gate $f]
        set xs [vco_pair_strip $f]
        if {$f % 2} {
            rect m1 [expr {$xg - 0.145}] 0.395 [expr {$xs + 0.115}] 0.625
            rect m1 [expr {$xs - 0.115}] 0.395 [expr {$xs + 0.115}] 0.80
        } else {
            rect m1 [expr {$xg - 0.145}] 4.945 [expr {$xs + 0.115}] 5.175
            rect m1 [expr {$xs - 0.115}] 4.77 [expr {$xs + 0.115}] 5.175
        }
    }

    # units: drains to their rail, gates to theirs
    for {set u 0} {$u < 44} {incr u} {
        set a [vco_pair_is_a $u]
        vco_pair_strip_via [vco_pair_strip [expr {2 * $u + 3}]] [expr {$a ? $y_drain_a : $y_drain_b}]
        set bottom [vco_pair_gate [expr {2 * $u + 3}]]
        set top [vco_pair_gate [expr {2 * $u + 4}]]
        if {$a} {
            vco_pair_pad_via $top $y_top_inner
            rect m1 [expr {$bottom - 0.145}] [expr {$y_bot_outer - 0.13}] [expr {$bottom + 0.145}] 0.625
            vco_pair_pad_via $bottom $y_bot_outer
        } else {
            vco_pair_pad_via $bottom $y_bot_inner
            rect m1 [expr {$top - 0.145}] 4.945 [expr {$top + 0.145}] [expr {$y_top_outer + 0.13}]
            vco_pair_pad_via $top $y_top_outer
        }
    }

    # metal3 straps join each net's rails, one pair of straps every ABBA group
    for {set g 0} {$g <= 11} {incr g} {
        set xp [expr {0.455 + $g * 3.84 + 0.6}]
        set xn [expr {$xp + 1.5}]
        if {$g == 11} { set xp [expr {$x1 - 2.6}]; set xn [expr {$x1 - 1.1}] }
        rect m3 [expr {$xp - 0.3}] [expr {$y_bot_inner - 0.2}] [expr {$xp + 0.3}] [expr {$y_top_outer + 0.2}]
        rect m3 [expr {$xn - 0.3}] [expr {$y_bot_outer - 0.2}] [expr {$xn + 0.3}] [expr {$y_top_inner + 0.2}]
        foreach y [list $y_bot_inner $y_drain_a $y_top_outer] { via 2 [expr {$xp - 0.14}] [expr {$y - 0.14}] [expr {$xp + 0.14}] [expr {$y + 0.14}] }
        foreach y [list $y_bot_outer $y_drain_b $y_top_inner] { via 2 [expr {$xn - 0.14}] [expr {$y - 0.14}] [expr {$xn + 0.14}] [expr {$y + 0.14}] }
    }

    # body: the guard ring is the pair's own p-well in a deep n-well, tied to tail
    mcon -0.085 1.0 0.085 4.5
    mcon 45.215 1.0 45.385 4.5
    rect m1 -0.145 1.0 0.685 4.5
    rect m1 44.615 1.0 45.445 4.5
    box -1.715um -1.715um 47.015um 7.285um
    sky130::deep_nwell_draw
    vco_pair_ntap -1.745 -1.745 47.045 7.315

    # ports
    pin p m3 [expr {0.455 + 0.6 - 0.3}] [expr {$y_top_outer - 0.2}] [expr {0.455 + 0.6 + 0.3}] [expr {$y_top_outer + 0.2}]
    pin n m3 [expr {0.455 + 2.1 - 0.3}] [expr {$y_top_inner - 0.2}] [expr {0.455 + 2.1 + 0.3}] [expr {$y_top_inner + 0.2}]
    pin tail m2 $x0 2.15 $x1 3.45
}

# contacts on the n-tap ring that the kit draws with the deep n-well (0.03 um
# outside its edge), joined to the guard ring
proc vco_pair_ntap {x1 y1 x2 y2} {
    mcon [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
    mcon [expr {$x1 + 0.5}] [expr {$y2 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
    mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
    mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
    rect m1 $x1 2.0 -0.145 3.5
    rect m1 45.445 2.0 $x2 3.5
}
