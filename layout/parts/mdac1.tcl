# DRAWING HELPERS
# Coordinates are passed in um with their unit, because a part drawn earlier may have changed
# Magic's units setting.

proc mdac1_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc mdac1_box {x1 y1 x2 y2} {
    box [mdac1_um [expr {min($x1, $x2)}]] [mdac1_um [expr {min($y1, $y2)}]] \
        [mdac1_um [expr {max($x1, $x2)}]] [mdac1_um [expr {max($y1, $y2)}]]
}

# Instance bounding box in um
proc mdac1_bbox {name} {
    set saved [lindex [units] 0]
    units microns
    select cell $name
    set bbox [box values]
    units $saved
    return $bbox
}

proc mdac1_paint {layer x1 y1 x2 y2} {
    mdac1_box $x1 $y1 $x2 $y2
    paint $layer
}

proc mdac1_label {name layer x1 y1 x2 y2} {
    mdac1_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Via with pads on both metals
proc mdac1_via {level x y {lower_w 0.38} {lower_h 0.38} {upper_w 0.38} {upper_h 0.38}} {
    switch $level {
        1 {set layers {m1 via1 m2}; set cut 0.26}
        2 {set layers {m2 via2 m3}; set cut 0.28}
        3 {set layers {m3 via3 m4}; set cut 0.32}
    }
    lassign $layers lower via upper
    mdac1_paint $lower [expr {$x - $lower_w / 2}] [expr {$y - $lower_h / 2}] \
        [expr {$x + $lower_w / 2}] [expr {$y + $lower_h / 2}]
    mdac1_paint $upper [expr {$x - $upper_w / 2}] [expr {$y - $upper_h / 2}] \
        [expr {$x + $upper_w / 2}] [expr {$y + $upper_h / 2}]
    set half [expr {$cut / 2}]
    mdac1_paint $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Stack from metal2 to metal4
proc mdac1_stack24 {x y} {
    mdac1_via 2 $x $y 0.4 0.4 0.5 0.5
    mdac1_via 3 $x $y 0.5 0.5 0.5 0.5
}

# Instance centred on (x, y)
proc mdac1_centre {name x y} {
    lassign [mdac1_bbox $name] x1 y1 x2 y2
    set half_w [expr {($x2 - $x1) / 2.0}]
    set half_h [expr {($y2 - $y1) / 2.0}]
    select cell $name
    move to [mdac1_um [expr {$x - $half_w}]] [mdac1_um [expr {$y - $half_h}]]
    select clear
    return [list $half_w $half_h]
}

# Guard-ringed MOSFET centred on (x, y)
proc mdac1_fet {name model w l nf x y} {
    mdac1_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 topc 1 botc 1 \
        viagb 100 viagt 100 viagl 50 viagr 50
    lassign [mdac1_centre $name $x $y] half_w half_h
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $model]} {
        set pad [expr {$w / 2.0 + 0.32}]
    } else {
        set pad [expr {$w / 2.0 + 0.275}]
    }

    # The generator's gate pads alone fail the metal1 area rule, so both ends get a bar.
    set reach [expr {max(($nf / 2.0 - 0.5) * $pitch + 0.155, 0.19)}]
    foreach end {1 -1} {
        set y_pad [expr {$y + $end * $pad}]
        mdac1_paint m1 [expr {$x - $reach}] [expr {$y_pad - 0.115}] [expr {$x + $reach}] [expr {$y_pad + 0.115}]
    }
    return [dict create x $x y $y w $w nf $nf pitch $pitch pad $pad \
        ring_x [expr {$half_w - 0.265}] ring_y [expr {$half_h - 0.265}]]
}

# Centre of stripe k
proc mdac1_stripe {device k} {
    set nf [dict get $device nf]
    return [expr {[dict get $device x] + ($k - $nf / 2.0) * [dict get $device pitch]}]
}

# SIDE DRAWING
# The N side mirrors the P side about the array, so every level of a side is given as a distance
# from its array edge.

proc mdac1_y {side distance} {
    return [expr {[dict get $side edge] + [dict get $side sign] * $distance}]
}

proc mdac1_side_paint {side layer x1 d1 x2 d2} {
    mdac1_paint $layer $x1 [mdac1_y $side $d1] $x2 [mdac1_y $side $d2]
}

proc mdac1_side_via {side level x distance args} {
    mdac1_via $level $x [mdac1_y $side $distance] {*}$args
}

proc mdac1_side_label {side name layer x1 d1 x2 d2} {
    mdac1_label $name $layer $x1 [mdac1_y $side $d1] $x2 [mdac1_y $side $d2]
}

# Device with its ring tie
proc mdac1_side_fet {side name model w l nf x distance {tie 1}} {
    set device [mdac1_fet $name $model $w $l $nf $x [mdac1_y $side $distance]]
    dict set device d $distance
    if {!$tie} {
        return $device
    }
    set body [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
    set ring_x [dict get $device ring_x]
    set ring_y [dict get $device ring_y]
    if {$body eq [dict get $side rail_net]} {
        mdac1_side_paint $side m1 [expr {$x - $ring_x}] [expr {$distance + $ring_y - 0.1}] \
            [expr {$x + $ring_x}] [expr {[dict get $side rail] + 0.1}]
    } elseif {$body eq [dict get $side line_net]} {
        mdac1_side_paint $side m1 [expr {$x - $ring_x}] [expr {[dict get $side line] - 0.1}] \
            [expr {$x + $ring_x}] [expr {$distance - $ring_y + 0.1}]
    }
    return $device
}

# Stripe via with a metal2 run
proc mdac1_side_tap {side device k distance x_to} {
    set x [mdac1_stripe $device $k]
    mdac1_side_via $side 1 $x $distance 0.32 0.38 0.38 0.38
    mdac1_side_paint $side m2 $x [expr {$distance - 0.2}] $x_to [expr {$distance + 0.2}]
}

# Gate via at one end
proc mdac1_side_gate {side device end} {
    set x [dict get $device x]
    set distance [expr {[dict get $device d] + $end * [dict get $device pad]}]
    mdac1_side_via $side 1 $x $distance 0.38 0.26 0.38 0.38
    return $distance
}

proc mdac1_side {side} {
    set width [dict get $side width]
    set vg [dict get $side vg]
    set t1 [dict get $side t1]
    set tp [dict get $side tp]
    set out [dict get $side out]
    set rail [dict get $side rail]
    set line [dict get $side line]
    set row 16.3

    # SHIELDS AND BUSES
    # The inner VSS shield keeps the summing-node wire apart from the bottom-plate buses.
    foreach {d1 d2} {1.8 2.3 5.2 5.7} {
        mdac1_side_paint $side m1 1.6 $d1 72.7 $d2
        mdac1_side_via $side 1 2.1 [expr {($d1 + $d2) / 2}]
    }
    mdac1_side_paint $side m1 0.5 2.9 [dict get $side t1_end] 3.4
    mdac1_side_paint $side m1 0.5 4.1 56.5 4.6
    mdac1_side_paint $side m2 0 2.9 1.2 3.4
    mdac1_side_paint $side m2 0 4.1 1.2 4.6
    mdac1_side_via $side 1 0.85 3.15
    mdac1_side_via $side 1 0.85 4.35
    mdac1_side_label $side $t1 m2 0 2.9 1.2 3.4
    mdac1_side_label $side $tp m2 0 4.1 1.2 4.6

    # CONTROL LINES
    set lines [dict get $side lines]
    foreach {net d1 x_end} $lines {
        set trunk [dict get $side trunks $net]
        mdac1_side_paint $side m1 [expr {$trunk - 0.2}] $d1 $x_end [expr {$d1 + 0.4}]
        mdac1_side_via $side 1 $trunk [expr {$d1 + 0.2}]
        set centre($net) [expr {$d1 + 0.2}]
    }

    # SUPPLY LINE AND RAIL
    set line_trunk [expr {[dict get $side line_net] eq "VSS" ? 2.1 : 3.5}]
    mdac1_side_paint $side m1 [expr {$line_trunk - 0.5}] $line 65.0 [expr {$line + 0.5}]
    mdac1_side_via $side 1 $line_trunk [expr {$line + 0.25}]
    mdac1_side_paint $side m1 0 $rail $width [expr {$rail + 1.2}]

    # DAC SWITCHES
    # Reference left, T1 right
    set dac [list \
        [dict get $side rp_name] pfet_01v8_lvt 5 0.35 19.5 VREFP [dict get $side rp_gate] \
        [dict get $side rn_name] nfet_01v8 2 0.15 24.0 VREFN [dict get $side rn_gate] \
        [dict get $side rc_name] nfet_01v8_lvt 2.5 0.35 28.5 VCM M]
    foreach {name model w l x ref gate} $dac {
        set device [mdac1_side_fet $side $name $model $w $l 1 $x $row]
        set ring_x [dict get $device ring_x]
        set x_ref [expr {$x - $ring_x - 0.6}]
        set x_t1 [expr {$x + $ring_x + 0.6}]
        set d_outer [expr {$row + $w / 4.0}]
        set d_inner [expr {$row - $w / 4.0}]
        mdac1_side_tap $side $device 0 $d_outer [expr {$x_ref - 0.2}]
        mdac1_side_paint $side m2 [expr {$x_ref - 0.2}] $centre($ref) [expr {$x_ref + 0.2}] [expr {$d_outer + 0.2}]
        mdac1_side_via $side 1 $x_ref $centre($ref)
        mdac1_side_tap $side $device 1 $d_inner [expr {$x_t1 + 0.2}]
        mdac1_side_paint $side m2 [expr {$x_t1 - 0.2}] 3.15 [expr {$x_t1 + 0.2}] [expr {$d_inner + 0.2}]
        mdac1_side_via $side 1 $x_t1 3.15
        if {$gate eq "M"} {
            set pad [mdac1_side_gate $side $device -1]
            mdac1_side_paint $side m2 [expr {$x - 0.19}] $centre(M) [expr {$x + 0.19}] $pad
            mdac1_side_via $side 1 $x $centre(M)
        } else {
            set pad [mdac1_side_gate $side $device 1]
            mdac1_side_paint $side m2 [expr {$x - 0.19}] $pad [expr {$x + 0.19}] [expr {$rail + 1.2}]
            mdac1_side_label $side $gate m2 [expr {$x - 0.19}] [expr {$rail + 0.7}] [expr {$x + 0.19}] [expr {$rail + 1.2}]
        }
    }

    # FLIP SWITCH
    # C2 plate on even stripes, output on odd
    set fn [mdac1_side_fet $side [dict get $side fn_name] nfet_01v8_lvt 5 0.35 2 58.0 $row]
    set fp [mdac1_side_fet $side [dict get $side fp_name] pfet_01v8_lvt 5 0.35 4 63.0 $row]
    set d_tp [expr {$row - 1.25}]
    set d_out [expr {$row + 1.25}]
    mdac1_side_paint $side m2 56.0 [expr {$d_tp - 0.2}] [expr {[mdac1_stripe $fp 4] + 0.19}] [expr {$d_tp + 0.2}]
    mdac1_side_paint $side m2 [expr {[mdac1_stripe $fn 1] - 0.19}] [expr {$d_out - 0.2}] $width [expr {$d_out + 0.2}]
    foreach {device stripes} [list $fn {0 1 2} $fp {0 1 2 3 4}] {
        foreach k $stripes {
            set x [mdac1_stripe $device $k]
            if {$k % 2 == 0} {
                mdac1_side_via $side 1 $x $d_tp 0.32 0.38 0.38 0.38
            } else {
                mdac1_side_via $side 1 $x $d_out 0.32 0.38 0.38 0.38
            }
        }
    }
    mdac1_side_paint $side m2 56.0 4.1 56.5 [expr {$d_tp + 0.2}]
    mdac1_side_via $side 1 56.25 4.35
    foreach {device net} [list $fn P2 $fp P2B] {
        set x [dict get $device x]
        set pad [mdac1_side_gate $side $device -1]
        mdac1_side_paint $side m2 [expr {$x - 0.19}] $centre($net) [expr {$x + 0.19}] $pad
        mdac1_side_via $side 1 $x $centre($net)
    }
    mdac1_side_label $side $out m2 [expr {$width - 1.2}] [expr {$d_out - 0.2}] $width [expr {$d_out + 0.2}]

    # BOTTOM-PLATE SWITCH
    # Placed beside the array, so that the summing node reaches it on metal2 without crossing a bus.
    # Its ring is tied by the outer shield.
    set bot [mdac1_side_fet $side [dict get $side bot_name] nfet_01v8_lvt 5 0.35 1 73.5 4.6 0]
    set x_vg [mdac1_stripe $bot 0]
    mdac1_side_via $side 1 $x_vg 3.35 0.32 0.38 0.38 0.38
    mdac1_side_paint $side m2 [expr {$x_vg - 0.19}] 0.8 [expr {$x_vg + 0.19}] 3.54
    mdac1_side_paint $side m2 71.3 0.8 $width 1.4
    mdac1_side_label $side $vg m2 [expr {$width - 1.2}] 0.8 $width 1.4
    mdac1_side_tap $side $bot 1 5.85 75.4
    mdac1_side_paint $side m2 75.0 5.65 75.4 10.0
    mdac1_side_paint $side m2 71.3 9.6 75.4 10.0
    mdac1_side_via $side 1 71.5 $centre(VCM)
    set pad [mdac1_side_gate $side $bot 1]
    mdac1_side_paint $side m2 73.31 [expr {$pad - 0.19}] 73.69 8.4
    mdac1_side_paint $side m2 71.3 8.0 73.69 8.4
    mdac1_side_via $side 1 71.5 $centre(P1E)
}

# CAPACITOR UNIT
# Units are rotated to put the bottom-plate contact strip north, which leaves the channels between
# columns to the top-plate tracks.
proc mdac1_capacitor {name x y} {
    mdac1_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 6.9 l 6.9 nx 1 ny 1
    select cell $name
    clockwise 270
    select clear
    mdac1_centre $name $x $y
}

proc draw_mdac1 {} {
    # Cell mdac1, 77.0 x 84.24 um, origin at the lower-left corner.
    # Pins (x, y of the pin centre in um, layer):
    #   west   TPP (0.6, 67.0) m2, T1P (0.6, 65.79) m2, T1N (0.6, 18.45) m2, TPN (0.6, 17.25) m2
    #   east   OUTP (76.4, 80.19) m2, VGP (76.4, 63.74) m2, VGN (76.4, 20.5) m2, OUTN (76.4, 4.05) m2
    #   north  P2B (4.8) P2 (5.7) P1E (6.6) M (7.5) VCM (8.4) VREFN (9.3) VREFP (10.2) AB (19.5)
    #          B (24.0), each a metal2 stub ending at y = 84.24
    #   south  BB (19.5) A (24.0), metal2 stubs ending at y = 0
    #   VDD rail m1 y 83.04 to 84.24, VSS rail m1 y 0 to 1.2, both over the whole width
    # Metal3 and metal4 are used only by the capacitor array (x 16.0 to 69.8, y 21.6 to 62.64), its
    # top-plate wires on metal4 (y 20.2 to 64.04) and the two drops at x 71.5.
    cellname create mdac1
    load mdac1
    set width 77.0
    set x0 16.0
    set y0 21.6
    set pitch_x 9.3
    set pitch_y 10.76
    set array_top [expr {$y0 + 3 * $pitch_y + 8.76}]
    set height [expr {$array_top + $y0}]

    # ARRAY
    # Four columns of two units: N P P N, with C1 and C2 crossed in each column pair so that both
    # sides and both capacitors share one centroid. A ring of dummies surrounds them.
    set core {
        1 2 C1Na VGN T1N C   1 1 C2Na VGN TPN B
        2 2 C1Pa VGP T1P B   2 1 C2Pa VGP TPP C
        3 2 C2Pb VGP TPP B   3 1 C1Pb VGP T1P C
        4 2 C2Nb VGN TPN C   4 1 C1Nb VGN T1N B
    }
    foreach {column row name top bottom lane} $core {
        set unit($column,$row) [list $name $top $bottom $lane]
    }
    set lane_x {B -1.6 C -0.6}
    for {set column 0} {$column < 6} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set x [expr {$x0 + 3.65 + $column * $pitch_x}]
            set y [expr {$y0 + 4.38 + $row * $pitch_y}]
            if {[info exists unit($column,$row)]} {
                set name [lindex $unit($column,$row) 0]
            } else {
                set name dummy_${column}_${row}
            }
            mdac1_capacitor $name $x $y
            set centre_x($column) $x
            set centre_y($row) $y
        }
    }

    # TOP PLATES
    # Every unit has the same stub west into its channel. P tracks leave the array upwards and N
    # tracks downwards.
    for {set column 0} {$column < 6} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set x $centre_x($column)
            set y $centre_y($row)
            if {[info exists unit($column,$row)]} {
                mdac1_paint m4 [expr {$x - 4.95}] [expr {$y - 1.23}] [expr {$x - 2.955}] [expr {$y - 0.23}]
            } else {
                mdac1_paint m4 [expr {$x - 1.5}] [expr {$y + 2.4}] [expr {$x + 1.5}] [expr {$y + 4.0}]
            }
        }
    }
    set track_p [list [expr {$centre_x(2) - 4.95}] [expr {$centre_x(3) - 4.95}]]
    set track_n [list [expr {$centre_x(1) - 4.95}] [expr {$centre_x(4) - 4.95}]]
    foreach x $track_p {
        mdac1_paint m4 $x [expr {$centre_y(1) - 1.23}] [expr {$x + 0.6}] [expr {$array_top + 1.4}]
    }
    foreach x $track_n {
        mdac1_paint m4 $x [expr {$y0 - 1.4}] [expr {$x + 0.6}] [expr {$centre_y(2) - 0.23}]
    }
    mdac1_paint m4 [lindex $track_p 0] [expr {$array_top + 0.8}] 71.75 [expr {$array_top + 1.4}]
    mdac1_paint m4 [lindex $track_n 0] [expr {$y0 - 1.4}] 71.75 [expr {$y0 - 0.8}]
    mdac1_stack24 71.5 [expr {$array_top + 1.1}]
    mdac1_stack24 71.5 [expr {$y0 - 1.1}]

    # BOTTOM PLATES
    # Core plates run on their own lane to the buses, P plates north and N plates south. Dummy
    # plates go down to a VSS line in the contact band.
    for {set column 0} {$column < 6} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set x $centre_x($column)
            set y $centre_y($row)
            mdac1_paint m2 [expr {$x - 3.05}] [expr {$y + 2.85}] [expr {$x - 2.45}] [expr {$y + 3.75}]
            mdac1_via 2 [expr {$x - 2.75}] [expr {$y + 3.49}] 0.4 0.4 0.4 0.4
            if {![info exists unit($column,$row)]} {
                mdac1_via 1 [expr {$x - 2.75}] [expr {$y + 3.05}] 0.38 0.38 0.38 0.38
                continue
            }
            lassign $unit($column,$row) name top bottom lane
            set lane_centre [expr {$x + [dict get $lane_x $lane]}]
            mdac1_paint m2 [expr {$x - 2.45}] [expr {$y + 3.0}] [expr {$lane_centre + 0.25}] [expr {$y + 3.5}]
            if {$top eq "VGP"} {
                set d_bus [expr {$bottom eq "T1P" ? 3.15 : 4.35}]
                set end [expr {$array_top + $d_bus}]
                mdac1_paint m2 [expr {$lane_centre - 0.25}] [expr {$y + 3.0}] [expr {$lane_centre + 0.25}] [expr {$end + 0.25}]
            } else {
                set d_bus [expr {$bottom eq "T1N" ? 3.15 : 4.35}]
                set end [expr {$y0 - $d_bus}]
                mdac1_paint m2 [expr {$lane_centre - 0.25}] [expr {$end - 0.25}] [expr {$lane_centre + 0.25}] [expr {$y + 3.5}]
            }
            mdac1_via 1 $lane_centre $end
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        set y $centre_y($row)
        mdac1_paint m1 1.6 [expr {$y + 2.85}] [expr {$centre_x(5) + 3.65}] [expr {$y + 3.25}]
        mdac1_via 1 2.1 [expr {$y + 3.05}]
    }

    # SWITCHES
    set trunks {P2B 4.8 P2 5.7 P1E 6.6 M 7.5 VCM 8.4 VREFN 9.3 VREFP 10.2}
    set lines {P2B 6.4 63.19 P2 7.2 58.19 P1E 8.0 71.7 M 8.8 28.69 VCM 9.6 71.7 VREFN 10.4 22.81 VREFP 11.2 18.41}
    set common [dict create width $width rail 20.4 line 12.0 trunks $trunks lines $lines]
    set upper [dict merge $common [dict create edge $array_top sign 1 vg VGP t1 T1P tp TPP out OUTP \
        t1_end 47.2 rail_net VDD line_net VSS rp_name XMRPP rp_gate AB rn_name XMRNP rn_gate B \
        rc_name XMRCP fn_name XMFNP fp_name XMFPP bot_name XMBOTP]]
    set lower [dict merge $common [dict create edge $y0 sign -1 vg VGN t1 T1N tp TPN out OUTN \
        t1_end 55.5 rail_net VSS line_net VDD rp_name XMRPN rp_gate BB rn_name XMRNN rn_gate A \
        rc_name XMRCN fn_name XMFNN fp_name XMFPN bot_name XMBOTN]]
    mdac1_side $upper
    mdac1_side $lower

    # TRUNKS
    # West trunks between the sides
    set y_lines [expr {$y0 - 11.6}]
    foreach {net x} $trunks {
        mdac1_paint m2 [expr {$x - 0.2}] $y_lines [expr {$x + 0.2}] $height
        mdac1_label $net m2 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }
    mdac1_paint m2 1.6 0 2.6 [expr {$array_top + 12.5}]
    mdac1_via 1 2.1 0.6
    mdac1_paint m2 3.0 [expr {$y0 - 12.5}] 4.0 $height
    mdac1_via 1 3.5 [expr {$height - 0.6}]

    # RAILS
    mdac1_label VSS m1 0 0 $width 1.2
    mdac1_label VDD m1 0 [expr {$height - 1.2}] $width $height
}
