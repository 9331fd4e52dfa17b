# cap_bank layout

set cap_bank_width 31.88

# side of the two fixed MIMs across the tank, as XCfix0 and XCfix1 in the schematic
set cap_bank_fixed_side 15.01

# flip a placed instance left to right in place
proc cap_bank_flip {name} {
    select cell $name
    sideways
    select clear
}

# stacked via1 and via2 over one box
proc cap_bank_stack {x1 y1 x2 y2} {
    via 1 $x1 $y1 $x2 $y2
    via 2 $x1 $y1 $x2 $y2
}

# m3 track centre of array column t (mp 0-3, b 4-7, mn 8-11)
proc cap_bank_track {t} {
    return [expr {10.99 + 0.9 * $t}]
}

# a rectangle or via on the p side and its mirror image on the n side
proc cap_bank_pair {kind layer x1 y1 x2 y2} {
    global cap_bank_width
    set width $cap_bank_width
    $kind $layer $x1 $y1 $x2 $y2
    $kind $layer [expr {$width - $x2}] $y1 [expr {$width - $x1}] $y2
}

proc draw_cap_bank {} {
    global cap_bank_width cap_bank_fixed_side
    start_cell cap_bank

    set bits {0 1 2 3}
    # row order puts every bit's centroid on row 7
    set order {3 2 3 1 3 2 3 0 3 2 3 1 3 2 3}
    set pitch 10.15
    set base 13.0
    set width $cap_bank_width
    set switch_x 13.45
    set device_y 1.5
    set channel_y 5.1
    set resistor_y 4.63

    # channel line centres: bias on 0-3, b on 4-7
    for {set i 0} {$i < 8} {incr i} {
        set line($i) [expr {$channel_y + 0.3 + 0.6 * $i}]
    }

    # place unit rows
    foreach k $bits { set count($k) 0 }
    for {set r 0} {$r < 15} {incr r} {
        set k [lindex $order $r]
        set y [expr {$base + $pitch * $r}]
        set i $count($k)
        incr count($k)
        dev Cp${k}_$i sky130_fd_pr__cap_mim_m3_1 0 $y w 8.53 l 8.53
        dev Cn${k}_$i sky130_fd_pr__cap_mim_m3_1 [expr {$width - 10.39}] $y w 8.53 l 8.53
        cap_bank_flip Cn${k}_$i
        dev M${k}_$i sky130_fd_pr__nfet_01v8 $switch_x [expr {$y + 1.68}] w 4 l 0.15 nf 8 guard 1
        if {![info exists first_row($k)]} { set first_row($k) $r }
        set last_row($k) $r
    }

    # wire each switch to its plates, tracks and gate
    for {set r 0} {$r < 15} {incr r} {
        set k [lindex $order $r]
        set sy [expr {$base + $pitch * $r + 1.68}]
        set xp [cap_bank_track $k]
        set xg [cap_bank_track [expr {4 + $k}]]

        # join odd strips to mp in the upper half, even strips to mn in the lower
        foreach s {1 3 5 7} {
            set c [expr {$switch_x + 0.57 + 0.48 * $s}]
            via 1 [expr {$c - 0.13}] [expr {$sy + 2.905}] [expr {$c + 0.13}] [expr {$sy + 4.685}]
        }
        foreach s {0 2 4 6 8} {
            set c [expr {$switch_x + 0.57 + 0.48 * $s}]
            via 1 [expr {$c - 0.13}] [expr {$sy + 0.885}] [expr {$c + 0.13}] [expr {$sy + 2.665}]
        }
        rect m2 9.0 [expr {$sy + 2.855}] [expr {$switch_x + 4.11}] [expr {$sy + 4.735}]
        rect m2 [expr {$switch_x + 0.39}] [expr {$sy + 0.835}] [expr {$width - 9.0}] [expr {$sy + 2.715}]

        # drop both straps onto the bottom plates and the bit's tracks
        via 2 9.0 [expr {$sy + 2.905}] 9.8 [expr {$sy + 4.685}]
        via 2 [expr {$xp - 0.14}] [expr {$sy + 2.905}] [expr {$xp + 0.14}] [expr {$sy + 4.685}]
        via 2 [expr {$width - 9.8}] [expr {$sy + 0.885}] [expr {$width - 9.0}] [expr {$sy + 2.665}]
        via 2 [expr {$width - $xp - 0.14}] [expr {$sy + 0.885}] [expr {$width - $xp + 0.14}] [expr {$sy + 2.665}]

        # tie bottom and top gate contacts to the b track
        rect m1 [expr {$switch_x + 0.665}] [expr {$sy + 0.335}] [expr {$switch_x + 4.315}] [expr {$sy + 0.625}]
        rect m1 [expr {$switch_x + 0.665}] [expr {$sy + 4.945}] [expr {$switch_x + 4.315}] [expr {$sy + 5.235}]
        cap_bank_stack [expr {$xg - 0.14}] [expr {$sy + 0.34}] [expr {$xg + 0.14}] [expr {$sy + 0.62}]
        cap_bank_stack [expr {$xg - 0.14}] [expr {$sy + 4.95}] [expr {$xg + 0.14}] [expr {$sy + 5.23}]
    }

    puts "cap_bank: 15 unit rows placed and wired"

    # fixed capacitors above the array, one per orientation
    set side $cap_bank_fixed_side
    set fix_y [expr {$base + $pitch * 15}]
    dev Cfix0 sky130_fd_pr__cap_mim_m3_1 0 $fix_y w $side l $side
    set fix1_y [expr {$fix_y + $side + 1.62}]
    dev Cfix1 sky130_fd_pr__cap_mim_m3_1 [expr {$width - $side - 1.86}] $fix1_y w $side l $side
    cap_bank_flip Cfix1

    # tank spines on metal4 over the top plates
    set spine_bottom [expr {$base + 0.395}]
    set p_top [expr {$fix1_y + $side + 0.34}]
    set n_top [expr {$fix1_y + $side + 0.005}]
    rect m4 0.395 $spine_bottom 8.535 $p_top
    rect m4 0.395 [expr {$fix1_y + 0.06}] [expr {$width - $side - 1.36}] $p_top
    rect m4 [expr {$width - 8.535}] $spine_bottom [expr {$width - 0.395}] $n_top
    rect m4 [expr {$side + 1.36}] [expr {$fix_y + 0.06}] [expr {$width - 0.395}] [expr {$fix_y + $side + 0.34}]

    # double the spines on metal5, with via4 between the plates
    rect m5 0.9 $spine_bottom 8.03 $p_top
    rect m5 [expr {$width - 8.03}] $spine_bottom [expr {$width - 0.9}] $n_top
    for {set r 0} {$r < 15} {incr r} {
        set y [expr {$base + $pitch * $r + 8.95}]
        cap_bank_pair via 4 1.02 $y 7.91 [expr {$y + 1.18}]
    }
    via 4 1.02 [expr {$fix1_y + 0.5}] 7.91 [expr {$fix1_y + $side - 0.15}]
    via 4 [expr {$width - 7.91}] [expr {$fix_y + 0.5}] [expr {$width - 1.02}] [expr {$fix_y + $side - 0.15}]
    pin p m5 0.9 $spine_bottom 8.03 $p_top
    pin n m5 [expr {$width - 8.03}] $spine_bottom [expr {$width - 0.9}] $n_top

    # bias resistors beside the array, Rp mirrored by Rn
    dev Rp sky130_fd_pr__res_high_po_0p35 -4.6 $resistor_y l 100 nx 4
    dev Rn sky130_fd_pr__res_high_po_0p35 [expr {$width + 0.63}] $resistor_y l 100 nx 4
    foreach k $bits {
        set res_x($k) [expr {-3.86 + 0.83 * (3 - $k)}]
    }

    # pull-downs above the resistors, one per crossing band of rows 9 to 12
    set pull_x -3.0
    foreach k $bits {
        set row [expr {9 + $k}]
        set pull_y($k) [expr {$base + $pitch * $row + 6.06}]
        set mp_line($k) [expr {$pull_y($k) + 0.98}]
        set b_line($k) [expr {$pull_y($k) + 2.745}]
        dev Mdp$k sky130_fd_pr__nfet_01v8 $pull_x $pull_y($k) w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100
        dev Mdn$k sky130_fd_pr__nfet_01v8 [expr {$width - $pull_x - 1.58}] $pull_y($k) w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100
        cap_bank_flip Mdn$k
    }

    puts "cap_bank: tank spines drawn"

    # inverters below the channel
    array set inv_x {0 5.38 1 10.18 2 21.4 3 16.49}
    foreach k $bits {
        dev Minvn$k sky130_fd_pr__nfet_01v8 $inv_x($k) $device_y w 0.5 l 0.15 nf 1 guard 1 botc 0 viagb 100
        dev Minvp$k sky130_fd_pr__pfet_01v8 [expr {$inv_x($k) + 2.6}] $device_y w 1 l 0.15 nf 1 guard 1 botc 0 viagb 100
    }

    # supply rails, vss rising on both sides to the pull-downs
    set vss_y1 [expr {$device_y - 0.75}]
    set vss_y2 [expr {$device_y - 0.3}]
    set vdd_y1 [expr {$device_y - 1.4}]
    set vdd_y2 [expr {$device_y - 0.95}]
    rect m1 -4.85 $vss_y1 [expr {$width + 4.85}] $vss_y2
    cap_bank_pair rect m1 -4.85 $vss_y1 -4.45 [expr {$pull_y(3) + 0.115}]
    pin vss m1 -4.85 $vss_y1 -3.85 $vss_y2
    rect m2 [expr {$inv_x(0) + 2.6}] $vdd_y1 [expr {$inv_x(2) + 4.3}] $vdd_y2
    pin vdd m2 [expr {$inv_x(0) + 2.6}] $vdd_y1 [expr {$inv_x(0) + 3.6}] $vdd_y2

    # tie inverter nfet sources and rings to vss
    foreach k $bits {
        set x $inv_x($k)
        rect m1 [expr {$x + 0.455}] [expr {$device_y + 0.1}] [expr {$x + 0.685}] [expr {$device_y + 0.5}]
        rect m1 [expr {$x + 0.025}] $vss_y2 [expr {$x + 1.555}] [expr {$device_y + 0.1}]
    }

    # tie pfet sources and rings to vdd
    foreach k $bits {
        set x [expr {$inv_x($k) + 2.6}]
        rect m1 [expr {$x + 0.895}] [expr {$device_y + 0.1}] [expr {$x + 1.51}] [expr {$device_y + 0.5}]
        via 1 [expr {$x + 1.2}] [expr {$device_y - 0.13}] [expr {$x + 1.46}] [expr {$device_y + 0.13}]
        rect m2 [expr {$x + 1.2}] $vdd_y1 [expr {$x + 1.46}] [expr {$device_y + 0.1}]
    }

    # wire the inverters: drains to bias, gates to b
    foreach k $bits {
        set x $inv_x($k)
        rect m1 [expr {$x + 0.895}] [expr {$device_y + 0.55}] [expr {$x + 3.285}] [expr {$device_y + 0.9}]
        cap_bank_stack [expr {$x + 1.95}] [expr {$device_y + 0.58}] [expr {$x + 2.23}] [expr {$device_y + 0.86}]
        rect m3 [expr {$x + 1.9}] [expr {$device_y + 0.555}] [expr {$x + 2.28}] [expr {$line($k) + 0.19}]
        via 2 [expr {$x + 1.95}] [expr {$line($k) - 0.14}] [expr {$x + 2.23}] [expr {$line($k) + 0.14}]
        rect m1 [expr {$x + 0.645}] [expr {$device_y + 1.135}] [expr {$x + 0.935}] [expr {$device_y + 2.89}]
        rect m1 [expr {$x + 3.245}] [expr {$device_y + 1.68}] [expr {$x + 3.535}] [expr {$device_y + 2.89}]
        rect m1 [expr {$x + 0.645}] [expr {$device_y + 2.6}] [expr {$x + 3.535}] [expr {$device_y + 2.89}]
        cap_bank_stack [expr {$x + 0.66}] [expr {$device_y + 2.605}] [expr {$x + 0.94}] [expr {$device_y + 2.885}]
        rect m3 [expr {$x + 0.61}] [expr {$device_y + 2.58}] [expr {$x + 0.99}] [expr {$line([expr {4 + $k}]) + 0.19}]
        via 2 [expr {$x + 0.66}] [expr {$line([expr {4 + $k}]) - 0.14}] [expr {$x + 0.94}] [expr {$line([expr {4 + $k}]) + 0.14}]
    }

    # bias from Rp through the inverter to Rn, b from the port to its track
    foreach k $bits {
        set lb $line($k)
        set lg $line([expr {4 + $k}])
        set xg [cap_bank_track [expr {4 + $k}]]
        rect m2 [expr {$res_x($k) - 0.13}] [expr {$lb - 0.15}] [expr {$width - $res_x($k) + 0.13}] [expr {$lb + 0.15}]
        cap_bank_pair via 1 [expr {$res_x($k) - 0.13}] [expr {$lb - 0.13}] [expr {$res_x($k) + 0.13}] [expr {$lb + 0.13}]
        rect m2 -4.86 [expr {$lg - 0.15}] [expr {max($xg, $inv_x($k) + 0.8) + 0.2}] [expr {$lg + 0.15}]
        pin b$k m2 -4.86 [expr {$lg - 0.15}] -4.3 [expr {$lg + 0.15}]
        via 2 [expr {$xg - 0.14}] [expr {$lg - 0.14}] [expr {$xg + 0.14}] [expr {$lg + 0.14}]
        set b_top [expr {$base + $pitch * (9 + $k) + 9.0}]
        rect m3 [expr {$xg - 0.2}] [expr {$lg - 0.19}] [expr {$xg + 0.2}] [expr {max($base + $pitch * $last_row($k) + 7.0, $b_top)}]
    }

    # extend b3 down to its inverter gate
    set xg [cap_bank_track 7]
    rect m3 [expr {$xg - 0.2}] [expr {$device_y + 2.58}] [expr {$xg + 0.2}] $line(7)

    # wire the pull-downs, drawn on the p side and mirrored
    foreach k $bits {
        set x $pull_x
        set y $pull_y($k)
        set xp [cap_bank_track $k]
        set xg [cap_bank_track [expr {4 + $k}]]

        # tie source and ring to the vss riser
        cap_bank_pair rect m1 [expr {$x + 0.455}] [expr {$y + 0.1}] [expr {$x + 0.685}] [expr {$y + 0.5}]
        cap_bank_pair rect m1 -4.45 [expr {$y - 0.115}] [expr {$x + 0.1}] [expr {$y + 0.115}]

        # take the drain across the band to the mp track
        cap_bank_pair via 1 [expr {$x + 0.88}] [expr {$y + 0.85}] [expr {$x + 1.14}] [expr {$y + 1.11}]
        cap_bank_pair rect m2 [expr {min($res_x($k) - 0.19, $x + 0.88)}] [expr {$mp_line($k) - 0.1}] [expr {$xp + 0.2}] [expr {$mp_line($k) + 0.1}]
        cap_bank_pair via 2 [expr {$xp - 0.14}] [expr {$mp_line($k) - 0.14}] [expr {$xp + 0.14}] [expr {$mp_line($k) + 0.14}]

        # raise the resistor top to the same line on metal3
        cap_bank_stack [expr {$res_x($k) - 0.14}] [expr {$resistor_y + 103.5}] [expr {$res_x($k) + 0.14}] [expr {$resistor_y + 103.78}]
        cap_bank_stack [expr {$width - $res_x($k) - 0.14}] [expr {$resistor_y + 103.5}] [expr {$width - $res_x($k) + 0.14}] [expr {$resistor_y + 103.78}]
        cap_bank_pair rect m3 [expr {$res_x($k) - 0.19}] [expr {$resistor_y + 103.475}] [expr {$res_x($k) + 0.19}] [expr {$mp_line($k) + 0.165}]
        cap_bank_pair via 2 [expr {$res_x($k) - 0.14}] [expr {$mp_line($k) - 0.14}] [expr {$res_x($k) + 0.14}] [expr {$mp_line($k) + 0.14}]

        # gate over the ring to a b line across the band
        cap_bank_pair rect m1 [expr {$x + 0.645}] [expr {$y + 1.635}] [expr {$x + 0.935}] [expr {$y + 2.89}]
        cap_bank_pair rect m1 [expr {$x - 0.45}] [expr {$y + 2.6}] [expr {$x + 0.935}] [expr {$y + 2.89}]
        cap_bank_pair via 1 [expr {$x - 0.4}] [expr {$y + 2.605}] [expr {$x - 0.12}] [expr {$y + 2.885}]
        rect m2 [expr {$x - 0.4}] [expr {$b_line($k) - 0.1}] [expr {$width - $x + 0.4}] [expr {$b_line($k) + 0.1}]
        via 2 [expr {$xg - 0.14}] [expr {$b_line($k) - 0.14}] [expr {$xg + 0.14}] [expr {$b_line($k) + 0.14}]

        # run the bit's mp and mn tracks over its rows and its band
        set y_low [expr {min($base + $pitch * $first_row($k) + 2.5, $mp_line($k) - 0.2)}]
        set y_high [expr {max($base + $pitch * $last_row($k) + 6.6, $mp_line($k) + 0.2)}]
        cap_bank_pair rect m3 [expr {$xp - 0.2}] $y_low [expr {$xp + 0.2}] $y_high
    }
    puts "cap_bank: bias network wired"
}
