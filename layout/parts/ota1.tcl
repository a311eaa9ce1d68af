# DRAWING HELPERS
# Coordinates are in um and are rounded to the internal grid of 5 nm.

proc ota1_unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc ota1_paint {layer x1 y1 x2 y2} {
    box values [ota1_unit [expr {min($x1, $x2)}]] [ota1_unit [expr {min($y1, $y2)}]] \
        [ota1_unit [expr {max($x1, $x2)}]] [ota1_unit [expr {max($y1, $y2)}]]
    paint $layer
}

proc ota1_horizontal {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    ota1_paint $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc ota1_vertical {layer x y1 y2 {width 0.26}} {
    set half [expr {$width / 2.0}]
    ota1_paint $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc ota1_square {layer x y size} {
    set half [expr {$size / 2.0}]
    ota1_paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 to metal2, with the metal1 pad long in y and the metal2 pad long in x.
proc ota1_via1 {x y} {
    ota1_paint m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    ota1_paint m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    ota1_square via1 $x $y 0.26
}

proc ota1_via2 {x y} {
    ota1_paint m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    ota1_square m3 $x $y 0.6
    ota1_square via2 $x $y 0.28
}

proc ota1_via3 {x y} {
    ota1_square m3 $x $y 0.6
    ota1_square m4 $x $y 0.6
    ota1_square via3 $x $y 0.32
}

# Local interconnect to metal1.
proc ota1_mcon {x y} {
    ota1_paint m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    ota1_square mcon $x $y 0.17
}

# Substrate or well tap strip centred on y, with local interconnect over its contacts.
proc ota1_tap {kind x1 x2 y} {
    if {$kind eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    ota1_paint $diffusion $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    ota1_paint li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    ota1_paint $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
}

proc ota1_pin {name layer x1 y1 x2 y2} {
    box values [ota1_unit [expr {min($x1, $x2)}]] [ota1_unit [expr {min($y1, $y2)}]] \
        [ota1_unit [expr {max($x1, $x2)}]] [ota1_unit [expr {max($y1, $y2)}]]
    label $name c $layer
}

# DEVICES
# A transistor is placed by the centre of its diffusion in x and by the bottom edge of its
# diffusion in y. Gate contacts carry local interconnect only, so metal1 can leave the
# source and drain columns on either side and pass over the gate contact row.

proc ota1_fet {name type w l nf x bottom side} {
    global ota1_devices

    # The generator centres its outline, so a contact row on one side moves the diffusion
    # off the origin by half of that row. The offsets span the gate contacts from the
    # diffusion edge.
    if {[string match nfet* $type]} {
        set shift 0.155
        set offsets {0.19 0.36}
    } else {
        set shift 0.18
        set offsets {0.235 0.405}
    }
    set topc [expr {$side eq "top"}]
    set botc [expr {$side eq "bottom"}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf \
        guard 0 viagate 0 topc $topc botc $botc]
    set centre [expr {$bottom + $w / 2.0}]
    set origin [expr {$topc ? $centre + $shift : $centre - $shift}]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ota1_unit $x] [ota1_unit $origin]
    identify $name

    set top [expr {$bottom + $w}]
    lassign $offsets near far
    if {$topc} {
        set pad [list [expr {$top + $near}] [expr {$top + $far}]]
    } else {
        set pad [list [expr {$bottom - $far}] [expr {$bottom - $near}]]
    }
    set ota1_devices($name) [dict create x $x l $l nf $nf bottom $bottom top $top \
        centre $centre pad $pad width [expr {$nf * $l + ($nf + 1) * 0.29}]]
}

proc ota1_column {name k} {
    global ota1_devices
    set geometry $ota1_devices($name)
    return [expr {[dict get $geometry x] - [dict get $geometry width] / 2.0 + 0.145 + \
        $k * ([dict get $geometry l] + 0.29)}]
}

proc ota1_finger {name f} {
    global ota1_devices
    set geometry $ota1_devices($name)
    set l [dict get $geometry l]
    return [expr {[dict get $geometry x] - [dict get $geometry width] / 2.0 + 0.29 + $l / 2.0 + \
        $f * ($l + 0.29)}]
}

proc ota1_pad_centre {name} {
    global ota1_devices
    lassign [dict get $ota1_devices($name) pad] y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Source or drain column k carried on metal1 to a metal2 track at y.
proc ota1_strip {name k y {via 1}} {
    global ota1_devices
    set x [ota1_column $name $k]
    ota1_vertical m1 $x [dict get $ota1_devices($name) centre] $y 0.23
    if {$via} {
        ota1_via1 $x $y
    }
}

# Metal2 track at y from column k1 of one device to column k2 of another.
proc ota1_bus {y first k1 last k2} {
    ota1_horizontal m2 $y [expr {[ota1_column $first $k1] - 0.16}] [expr {[ota1_column $last $k2] + 0.16}]
}

# Gate contacts of fingers f1..f2 joined in local interconnect, optionally run on past the
# end columns so that a tap can sit clear of the device.
proc ota1_gate_bar {name f1 f2 {left 0} {right 0}} {
    global ota1_devices
    set geometry $ota1_devices($name)
    set half [expr {max([dict get $geometry l] / 2.0, 0.165)}]
    lassign [dict get $geometry pad] y1 y2
    ota1_paint li [expr {[ota1_finger $name $f1] - $half - $left}] $y1 \
        [expr {[ota1_finger $name $f2] + $half + $right}] $y2
}

# Gate bar tapped at x and carried on metal1 to a metal2 track at y.
proc ota1_gate_tap {name x y {via 1}} {
    set centre [ota1_pad_centre $name]
    if {$y > $centre} {
        ota1_mcon $x $centre
        ota1_vertical m1 $x [expr {$centre - 0.115}] $y 0.23
    } else {
        ota1_mcon $x $centre
        ota1_vertical m1 $x $y [expr {$centre + 0.115}] 0.23
    }
    if {$via} {
        ota1_via1 $x $y
    }
}

# Gate of a diode, with its bar run over column k and dropped onto that metal1 strip.
proc ota1_gate_diode {name f k} {
    global ota1_devices
    set geometry $ota1_devices($name)
    lassign [dict get $geometry pad] y1 y2
    set xf [ota1_finger $name $f]
    set xk [ota1_column $name $k]
    ota1_paint li $xf $y1 [expr {$xk + ($xk > $xf ? 0.1 : -0.1)}] $y2
    set pad [ota1_pad_centre $name]
    set centre [dict get $geometry centre]
    ota1_square mcon $xk $pad 0.17
    ota1_vertical m1 $xk $centre [expr {$pad + ($pad > $centre ? 0.175 : -0.175)}] 0.23
}

# Gate contacts from finger f1 of one device to finger f2 of another, on the same row.
proc ota1_gate_span {first f1 last f2} {
    global ota1_devices
    set half [expr {max([dict get $ota1_devices($first) l] / 2.0, 0.165)}]
    lassign [dict get $ota1_devices($first) pad] y1 y2
    ota1_paint li [expr {[ota1_finger $first $f1] - $half}] $y1 [expr {[ota1_finger $last $f2] + $half}] $y2
}

# Gate of a dummy finger tied in local interconnect to a tap strip at y.
proc ota1_gate_tie {name f y} {
    set x [ota1_finger $name $f]
    ota1_gate_bar $name $f $f
    ota1_paint li [expr {$x - 0.115}] [ota1_pad_centre $name] [expr {$x + 0.115}] $y
}

# FLOORPLAN
# Rows from the bottom: VSS rail, NMOS unit array and its channel, substrate tap, input row,
# folding channel, well tap, PMOS row, bias channel, CMFB clocks, CMFB switches, the channel
# under the capacitors, VDD rail. Metal2 runs in x in the channels and metal1 in y.

proc ota1_plan {} {
    global ota1
    array set ota1 {
        W 64.0  H 53.6  xc 32.0
        rail_vss 1.2  rail_vdd 52.4
        array_bottom 2.0
        array_ib 7.0  array_vcmfb 7.6  array_tail 8.2  array_sink 8.8  array_bias 9.4
        tap_middle 10.5
        source_track 11.4  inn_track 12.0
        input_bottom 12.8
        fold_inp 19.8  fold_vcn 20.4  fold_fp 21.0  fold_fn 21.6  fold_outp 22.2  fold_outn 23.1
        well_bottom 23.2  tap_well 23.65  well_top 33.4
        pmos_bottom 24.8
        bias_vdd 33.9  bias_vbp 34.8  bias_vcp 35.4  bias_xbn 36.0
        clock_ps 36.6  clock_psb 37.2  clock_pa 37.8  clock_pab 38.4  clock_pae 39.0  clock_paeb 39.6
        tap_switch 40.3  switch_bottom 41.2
        cmfb_outp 45.8  cmfb_outn 46.4  cmfb_plate_bottom 47.0  cmfb_plate_top 47.6
        cmfb_vcm 48.2  cmfb_ib 48.8  cmfb_vcmfb 49.4  cmfb_vss 50.0
        cap_centre 46.6
        pin_via 52.1
        left_vss 0.3  left_vdd 1.1  left_ib 2.0  left_vbp 2.6
        right_vcmfb 62.0  right_vcp 61.4  right_strap 63.7
    }
}

# SUPPLIES
# VSS rises on the left edge to the CMFB channel and VDD falls on the left edge to the well
# tap. The right edge carries VSS up to the input row and VDD from the well tap up.

proc ota1_supplies {} {
    global ota1
    set W $ota1(W)
    set H $ota1(H)
    # rails
    ota1_paint m1 0 0 $W $ota1(rail_vss)
    ota1_paint m1 0 $ota1(rail_vdd) $W $H
    ota1_tap p 0.3 [expr {$W - 0.3}] 0.6
    for {set x 0.6} {$x < $W - 0.5} {set x [expr {$x + 0.6}]} {
        ota1_square mcon $x 0.6 0.17
    }

    # edge straps
    ota1_paint m1 0 0 0.6 [expr {$ota1(cmfb_vss) + 0.15}]
    ota1_paint m1 0.8 $ota1(well_bottom) 1.4 $H
    ota1_paint m1 [expr {$W - 0.6}] 0 $W 12.3
    ota1_paint m1 [expr {$W - 0.6}] $ota1(well_bottom) $W $H

    # substrate tap between the array channel and the input row
    ota1_tap p 0.2 [expr {$W - 0.2}] $ota1(tap_middle)
    ota1_mcon $ota1(left_vss) $ota1(tap_middle)
    ota1_mcon $ota1(right_strap) $ota1(tap_middle)

    # well tap under the PMOS row
    # The well stops 0.7 um inside the cell, so a neighbour's well at the same margin keeps
    # the well spacing.
    ota1_paint nwell 0.7 $ota1(well_bottom) [expr {$W - 0.7}] $ota1(well_top)
    ota1_tap n 0.9 [expr {$W - 0.9}] $ota1(tap_well)
    ota1_paint li 0.9 [expr {$ota1(tap_well) - 0.085}] [expr {$W - 0.2}] [expr {$ota1(tap_well) + 0.085}]
    ota1_mcon $ota1(left_vdd) $ota1(tap_well)
    ota1_mcon $ota1(right_strap) $ota1(tap_well)

    # VDD track over the PMOS row
    ota1_horizontal m2 $ota1(bias_vdd) 0.8 $W 0.6
    ota1_via1 $ota1(left_vdd) $ota1(bias_vdd)
    ota1_via1 $ota1(right_strap) $ota1(bias_vdd)
}

# NMOS UNIT ARRAY
# Tail, sink and bias units share one row of abutted W = 4 um, L = 1 um, nf = 2 devices.
# Sources sit on the shared outer columns and drop straight onto the VSS rail.

proc ota1_array {} {
    global ota1
    set units {
        XDA0   dummy      -
        XMNSP1 array_sink array_vcmfb
        XMNSP0 array_sink array_ib
        XMNSP2 array_sink array_vcmfb
        XMT0   array_tail array_ib
        XMT1   array_tail array_ib
        XMB1   array_bias array_ib
        XMT2   array_tail array_ib
        XMT3   array_tail array_ib
        XMB0   array_ib   array_ib
        XMT4   array_tail array_ib
        XMT5   array_tail array_ib
        XMB2   array_bias array_ib
        XMT6   array_tail array_ib
        XMT7   array_tail array_ib
        XMNSN2 array_sink array_vcmfb
        XMNSN0 array_sink array_ib
        XMNSN1 array_sink array_vcmfb
        XDA1   dummy      -
    }
    set row $ota1(array_bottom)
    set pitch 2.58
    set p 0
    foreach {name drain gate} $units {
        set x [expr {$ota1(xc) + ($p - 9) * $pitch}]
        if {$drain eq "dummy"} {
            ota1_fet $name nfet_01v8 4 1 2 $x $row bottom
            foreach k {0 1 2} {
                ota1_strip $name $k $ota1(rail_vss) 0
            }
            ota1_gate_bar $name 0 1
            ota1_gate_tie $name 0 0.6
            ota1_gate_tie $name 1 0.6
        } else {
            ota1_fet $name nfet_01v8 4 1 2 $x $row top
            ota1_strip $name 0 $ota1(rail_vss) 0
            ota1_strip $name 2 $ota1(rail_vss) 0
            ota1_strip $name 1 $ota1($drain)
            ota1_gate_bar $name 0 1
            ota1_gate_tap $name [ota1_finger $name 0] $ota1($gate)
        }
        incr p
    }

    # array channel
    ota1_horizontal m2 $ota1(array_ib) $ota1(left_ib) [expr {[ota1_finger XMNSN0 0] + 0.16}]
    ota1_via1 $ota1(left_ib) $ota1(array_ib)
    ota1_horizontal m2 $ota1(array_vcmfb) [expr {[ota1_finger XMNSP1 0] - 0.16}] $ota1(right_vcmfb)
    ota1_via1 $ota1(right_vcmfb) $ota1(array_vcmfb)
    ota1_bus $ota1(array_tail) XMT0 1 XMT7 1
    ota1_bus $ota1(array_sink) XMNSP1 1 XMNSP2 1
    ota1_bus $ota1(array_sink) XMNSN2 1 XMNSN1 1
    ota1_horizontal m2 $ota1(array_bias) $ota1(left_vbp) [expr {[ota1_column XMB1 1] + 0.16}]
    ota1_via1 $ota1(left_vbp) $ota1(array_bias)
    ota1_horizontal m2 $ota1(array_bias) [expr {[ota1_column XMB2 1] - 0.16}] $ota1(right_vcp)
    ota1_via1 $ota1(right_vcp) $ota1(array_bias)
}

# INPUT ROW
# The LVT pair is one row of abutted nf = 2 units in the order A B B A (A is XM1 on INP, B is
# XM2 on INN) with a dummy finger at each end, so both devices share one centroid. XM1 has its
# gate contacts above the row and XM2 below it. The NMOS cascodes flank the pair.

proc ota1_input_row {} {
    global ota1
    set xc $ota1(xc)
    set row $ota1(input_bottom)

    # input pair
    ota1_fet XM1_0 nfet_01v8_lvt 6 0.3 2 [expr {$xc - 1.77}] $row top
    ota1_fet XM2_0 nfet_01v8_lvt 6 0.3 2 [expr {$xc - 0.59}] $row bottom
    ota1_fet XM2_1 nfet_01v8_lvt 6 0.3 2 [expr {$xc + 0.59}] $row bottom
    ota1_fet XM1_1 nfet_01v8_lvt 6 0.3 2 [expr {$xc + 1.77}] $row top

    # Dummies stand 0.3 um off the pair with every terminal on VSS, because a dummy that
    # shared the TAIL diffusion would stay in the extracted netlist as an extra device.
    ota1_fet XDP0 nfet_01v8_lvt 6 0.3 1 [expr {$xc - 3.245}] $row bottom
    ota1_fet XDP1 nfet_01v8_lvt 6 0.3 1 [expr {$xc + 3.245}] $row bottom
    foreach name {XDP0 XDP1} {
        foreach k {0 1} {
            ota1_strip $name $k $ota1(tap_middle) 0
            ota1_mcon [ota1_column $name $k] $ota1(tap_middle)
        }
    }

    # sources on TAIL, the three middle ones down to the array channel
    ota1_horizontal m2 $ota1(source_track) [expr {$xc - 2.55}] [expr {$xc + 2.55}]
    foreach {name k} {XM1_0 0 XM1_1 2} {
        ota1_strip $name $k $ota1(source_track)
    }
    foreach {name k} {XM2_0 0 XM2_0 2 XM2_1 2} {
        ota1_strip $name $k $ota1(array_tail)
        ota1_via1 [ota1_column $name $k] $ota1(source_track)
    }

    # drains
    ota1_strip XM1_0 1 $ota1(fold_fn)
    ota1_strip XM1_1 1 $ota1(fold_fn)
    ota1_strip XM2_0 1 $ota1(fold_fp)
    ota1_strip XM2_1 1 $ota1(fold_fp)

    # gates
    ota1_gate_span XM1_0 0 XM1_1 1
    ota1_gate_tap XM1_0 $xc $ota1(fold_inp)
    ota1_horizontal m2 $ota1(fold_inp) 0 $xc
    ota1_gate_span XM2_0 0 XM2_1 1
    ota1_gate_tap XM2_0 [ota1_column XM2_0 1] $ota1(inn_track)
    ota1_gate_tap XM2_1 [ota1_column XM2_1 1] $ota1(inn_track)
    ota1_horizontal m2 $ota1(inn_track) 0 [expr {[ota1_column XM2_1 1] + 0.16}]
    ota1_gate_tie XDP0 0 $ota1(tap_middle)
    ota1_gate_tie XDP1 0 $ota1(tap_middle)

    # NMOS cascodes, sources on the sink buses below
    # The cascodes sit 7.795 um off the axis, so that their drains rise between the drain
    # columns that come down from the top sources to the same channel.
    foreach {name sign} {XMNCP -1 XMNCN 1} {
        set x [expr {$xc + $sign * 7.795}]
        ota1_fet $name nfet_01v8 6 1 4 $x $row top
        foreach k {0 2 4} {
            ota1_strip $name $k $ota1(source_track)
        }
        set out [expr {$sign < 0 ? $ota1(fold_outp) : $ota1(fold_outn)}]
        ota1_strip $name 1 $out
        ota1_strip $name 3 $out
        ota1_gate_bar $name 0 3
        ota1_gate_tap $name [ota1_column $name 2] $ota1(fold_vcn)
    }
    # The sink links drop onto shared source columns of the array, where nothing rises.
    set link_left [ota1_column XMNSP2 0]
    set link_right [ota1_column XMNSN2 2]
    ota1_horizontal m2 $ota1(source_track) [expr {$link_left - 0.16}] [expr {[ota1_column XMNCP 4] + 0.16}]
    ota1_horizontal m2 $ota1(source_track) [expr {[ota1_column XMNCN 0] - 0.16}] [expr {$link_right + 0.16}]
    foreach x [list $link_left $link_right] {
        ota1_vertical m1 $x $ota1(array_sink) $ota1(source_track)
        ota1_via1 $x $ota1(array_sink)
        ota1_via1 $x $ota1(source_track)
    }

    # VCN diode, source on a VSS track to the right strap
    ota1_fet XMBND nfet_01v8 1 1.5 1 [expr {$xc + 13.0}] $row top
    ota1_strip XMBND 0 $ota1(inn_track)
    ota1_horizontal m2 $ota1(inn_track) [expr {[ota1_column XMBND 0] - 0.16}] $ota1(W)
    ota1_via1 $ota1(right_strap) $ota1(inn_track)
    ota1_strip XMBND 1 $ota1(fold_vcn)
    ota1_gate_diode XMBND 0 1
}

# PMOS ROW
# The two top sources are interdigitated as single fingers a and b at the ends and abutted
# nf = 2 pairs in between (a BB AA ... BB AA b), so each half mirrors the other with A and B
# exchanged. A is XMPSP on FP and B is XMPSN on FN. Odd columns are drains and even ones VDD.

proc ota1_pmos_row {} {
    global ota1
    set xc $ota1(xc)
    set row $ota1(pmos_bottom)

    # top sources
    set pitch 0.79
    ota1_fet XMPSP_a pfet_01v8 8 0.5 1 [expr {$xc - 12.5 * $pitch}] $row top
    ota1_fet XMPSN_b pfet_01v8 8 0.5 1 [expr {$xc + 12.5 * $pitch}] $row top
    for {set i 0} {$i < 12} {incr i} {
        set device [expr {$i % 2 ? "XMPSP" : "XMPSN"}]
        ota1_fet ${device}_$i pfet_01v8 8 0.5 2 [expr {$xc + (-11 + 2 * $i) * $pitch}] $row top
    }
    set middle [expr {$row + 4.0}]
    for {set k -13} {$k <= 13} {incr k} {
        set x [expr {$xc + $k * $pitch}]
        if {$k % 2 == 0} {
            ota1_vertical m1 $x $middle $ota1(bias_vdd) 0.23
            ota1_via1 $x $ota1(bias_vdd)
        } else {
            set track [expr {(($k + 13) / 2) % 2 ? $ota1(fold_fn) : $ota1(fold_fp)}]
            ota1_vertical m1 $x $track $middle 0.23
            ota1_via1 $x $track
        }
    }
    ota1_gate_span XMPSP_a 0 XMPSN_b 0
    ota1_gate_tap XMPSP_a [expr {$xc - $pitch}] $ota1(bias_vbp)
    ota1_gate_tap XMPSP_a [expr {$xc + $pitch}] $ota1(bias_vbp)

    # dummies, every terminal on VDD
    foreach {name x} [list XDS0 [expr {$xc - 11.255}] XDS1 [expr {$xc + 11.255}]] {
        ota1_fet $name pfet_01v8 8 0.5 1 $x $row bottom
        ota1_strip $name 0 $ota1(bias_vdd)
        ota1_strip $name 1 $ota1(bias_vdd)
        ota1_gate_tie $name 0 $ota1(tap_well)
    }

    # PMOS cascodes, sources on FP and FN, drains on the outputs
    foreach {name sign fold out} {XMPCP -1 fold_fp fold_outp XMPCN 1 fold_fn fold_outn} {
        ota1_fet $name pfet_01v8 7 0.5 4 [expr {$xc + $sign * 14.72}] $row top
        foreach k {0 2 4} {
            ota1_strip $name $k $ota1($fold)
        }
        ota1_strip $name 1 $ota1($out)
        ota1_strip $name 3 $ota1($out)
        ota1_gate_bar $name 0 3
        ota1_gate_tap $name [ota1_finger $name 1] $ota1(bias_vcp)
        ota1_gate_tap $name [ota1_finger $name 2] $ota1(bias_vcp)
    }
    ota1_horizontal m2 $ota1(fold_fp) [expr {[ota1_column XMPCP 0] - 0.16}] [expr {$xc + 11 * $pitch + 0.16}]
    ota1_horizontal m2 $ota1(fold_fn) [expr {$xc - 11 * $pitch - 0.16}] [expr {[ota1_column XMPCN 4] + 0.16}]
    ota1_horizontal m2 $ota1(fold_outp) [expr {[ota1_column XMPCP 1] - 0.16}] $ota1(W)
    ota1_horizontal m2 $ota1(fold_outn) [expr {[ota1_column XMNCN 1] - 0.16}] $ota1(W)

    # bias PMOS on the left
    # XBP shares the height of the OUTN track, which starts right of the axis.
    ota1_fet XMBP1 pfet_01v8 8 0.5 2 10.4 $row top
    ota1_strip XMBP1 0 $ota1(bias_vdd)
    ota1_strip XMBP1 2 $ota1(bias_vdd)
    ota1_strip XMBP1 1 $ota1(fold_outn)
    ota1_gate_bar XMBP1 0 1
    ota1_gate_tap XMBP1 [ota1_column XMBP1 1] $ota1(bias_vbp)

    # The generator draws a 4.665 um finger as 4.67 um, so that is the width asked for.
    ota1_fet XMBP1C pfet_01v8 4.67 0.5 2 12.6 $row top
    ota1_strip XMBP1C 0 $ota1(fold_outn)
    ota1_strip XMBP1C 2 $ota1(fold_outn)
    ota1_strip XMBP1C 1 $ota1(bias_vbp)
    ota1_gate_bar XMBP1C 0 1 0.3
    ota1_gate_tap XMBP1C [ota1_column XMBP1C 0] $ota1(bias_vcp)
    ota1_bus $ota1(fold_outn) XMBP1 1 XMBP1C 2

    ota1_fet XMBPD pfet_01v8 1 0.5 1 14.5 $row top
    ota1_strip XMBPD 0 $ota1(bias_vdd)
    ota1_strip XMBPD 1 $ota1(bias_vcp)
    ota1_gate_diode XMBPD 0 1

    # bias PMOS on the right
    ota1_fet XMBP3C pfet_01v8 4.67 0.5 2 51.4 $row top
    ota1_strip XMBP3C 0 $ota1(bias_xbn)
    ota1_strip XMBP3C 2 $ota1(bias_xbn)
    ota1_strip XMBP3C 1 $ota1(fold_vcn)
    ota1_gate_bar XMBP3C 0 1
    ota1_gate_tap XMBP3C [ota1_column XMBP3C 1] $ota1(bias_vcp)

    ota1_fet XMBP3 pfet_01v8 8 0.5 2 53.6 $row top
    ota1_strip XMBP3 0 $ota1(bias_vdd)
    ota1_strip XMBP3 2 $ota1(bias_vdd)
    ota1_strip XMBP3 1 $ota1(bias_xbn)
    # Every column of XMBP3 rises, so its gate is tapped beyond the device.
    ota1_gate_bar XMBP3 0 1 0 0.8
    ota1_gate_tap XMBP3 [expr {[ota1_column XMBP3 2] + 0.51}] $ota1(bias_vbp)
    ota1_bus $ota1(bias_xbn) XMBP3C 0 XMBP3 1
    ota1_bus $ota1(fold_vcn) XMNCP 2 XMBP3C 1

    # bias channel and the side risers from the array
    ota1_horizontal m2 $ota1(bias_vbp) $ota1(left_vbp) [expr {[ota1_column XMBP3 2] + 0.67}]
    ota1_via1 $ota1(left_vbp) $ota1(bias_vbp)
    ota1_vertical m1 $ota1(left_vbp) $ota1(array_bias) $ota1(bias_vbp)
    ota1_horizontal m2 $ota1(bias_vcp) [expr {[ota1_column XMBP1C 0] - 0.16}] $ota1(right_vcp)
    ota1_via1 $ota1(right_vcp) $ota1(bias_vcp)
    ota1_vertical m1 $ota1(right_vcp) $ota1(array_bias) $ota1(bias_vcp)
}

# CMFB SWITCHES
# Every switch sits in one row with its gate contacts below on the clock channel and both
# columns carried up to the channel under the capacitors. The NMOS switches of each half are
# grouped at the outside and the PMOS ones inside, in their own wells.

proc ota1_cmfb {} {
    global ota1
    set row $ota1(switch_bottom)
    set switches {
        XMSAP  nfet_01v8_lvt 1    0.35 1  4.5 clock_pa   {cmfb_plate_bottom cmfb_outp}
        XMSVP  nfet_01v8_lvt 1    0.35 1  6.5 clock_ps   {cmfb_plate_bottom cmfb_vcm}
        XMSRP  nfet_01v8_lvt 0.42 0.15 1  8.5 clock_ps   {cmfb_ib cmfb_plate_top}
        XMSBP  nfet_01v8_lvt 0.42 0.15 1 10.5 clock_pae  {cmfb_plate_top cmfb_vcmfb}
        XMSAPB pfet_01v8_lvt 2    0.35 1 21.0 clock_pab  {cmfb_plate_bottom cmfb_outp}
        XMSVPB pfet_01v8_lvt 2    0.35 1 23.0 clock_psb  {cmfb_plate_bottom cmfb_vcm}
        XMSRPB pfet_01v8_lvt 0.42 0.35 1 25.0 clock_psb  {cmfb_ib cmfb_plate_top}
        XMSBPB pfet_01v8_lvt 0.42 0.35 1 27.0 clock_paeb {cmfb_plate_top cmfb_vcmfb}
        XMSN   nfet_01v8_lvt 4    0.35 1 29.5 clock_ps   {cmfb_outp cmfb_outn}
        XMSP   pfet_01v8_lvt 4    0.35 2 35.0 clock_psb  {cmfb_outp cmfb_outn cmfb_outp}
        XMSBNB pfet_01v8_lvt 0.42 0.35 1 37.0 clock_paeb {cmfb_vcmfb cmfb_plate_top}
        XMSRNB pfet_01v8_lvt 0.42 0.35 1 39.0 clock_psb  {cmfb_plate_top cmfb_ib}
        XMSVNB pfet_01v8_lvt 2    0.35 1 41.0 clock_psb  {cmfb_vcm cmfb_plate_bottom}
        XMSANB pfet_01v8_lvt 2    0.35 1 43.0 clock_pab  {cmfb_outn cmfb_plate_bottom}
        XMSBN  nfet_01v8_lvt 0.42 0.15 1 53.5 clock_pae  {cmfb_vcmfb cmfb_plate_top}
        XMSRN  nfet_01v8_lvt 0.42 0.15 1 55.5 clock_ps   {cmfb_plate_top cmfb_ib}
        XMSVN  nfet_01v8_lvt 1    0.35 1 57.5 clock_ps   {cmfb_vcm cmfb_plate_bottom}
        XMSAN  nfet_01v8_lvt 1    0.35 1 59.5 clock_pa   {cmfb_outn cmfb_plate_bottom}
    }
    foreach {name type w l nf x gate columns} $switches {
        ota1_fet $name $type $w $l $nf $x $row bottom
        set k 0
        foreach track $columns {
            ota1_strip $name $k $ota1($track)
            incr k
        }
        ota1_gate_bar $name 0 [expr {$nf - 1}]
        for {set f 0} {$f < $nf} {incr f} {
            ota1_gate_tap $name [ota1_finger $name $f] $ota1($gate)
        }
    }

    # wells and taps
    ota1_paint nwell 20.0 39.85 28.0 43.6
    ota1_paint nwell 33.9 39.85 43.8 45.6
    ota1_tap n 20.3 27.7 $ota1(tap_switch)
    ota1_tap n 34.2 43.6 $ota1(tap_switch)
    foreach x {24.1 39.9} {
        ota1_mcon $x $ota1(tap_switch)
        ota1_vertical m1 $x $ota1(bias_vdd) $ota1(tap_switch)
        ota1_via1 $x $ota1(bias_vdd)
    }
    ota1_tap p 3.6 11.4 $ota1(tap_switch)
    ota1_paint li 0.2 [expr {$ota1(tap_switch) - 0.085}] 3.7 [expr {$ota1(tap_switch) + 0.085}]
    ota1_mcon $ota1(left_vss) $ota1(tap_switch)
    ota1_tap p 28.3 30.5 $ota1(tap_switch)
    ota1_tap p 52.6 60.4 $ota1(tap_switch)
    ota1_paint li 60.3 [expr {$ota1(tap_switch) - 0.085}] 61.0 [expr {$ota1(tap_switch) + 0.085}]
    foreach x {28.6 60.8} {
        ota1_mcon $x $ota1(tap_switch)
        ota1_vertical m1 $x $ota1(tap_switch) $ota1(cmfb_vss)
        ota1_via1 $x $ota1(cmfb_vss)
    }

    # clock tracks
    foreach {track x1 x2} {
        clock_ps 6.5 57.5  clock_psb 23.0 41.0  clock_pa 4.5 59.5
        clock_pab 21.0 43.0  clock_pae 10.5 53.5  clock_paeb 27.0 37.0
    } {
        ota1_horizontal m2 $ota1($track) [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
    }

    # signal tracks under the capacitors
    foreach {track x1 x2} {
        cmfb_outp         4.82 35.64
        cmfb_outn         29.82 61.74
        cmfb_plate_bottom 4.18 23.49
        cmfb_plate_bottom 41.32 59.82
        cmfb_plate_top    8.72 26.68
        cmfb_plate_top    37.32 55.28
        cmfb_vcm          6.82 57.18
        cmfb_ib           2.0 55.72
        cmfb_vcmfb        1.4 62.0
        cmfb_vss          0.3 60.8
    } {
        ota1_horizontal m2 $ota1($track) [expr {$x1 - 0.16}] [expr {$x2 + 0.16}]
    }
    ota1_via1 $ota1(left_vss) $ota1(cmfb_vss)

    # outputs up from the folding channel, IB and VCMFB up the sides
    foreach {x track} {19.6 cmfb_outp 44.4 cmfb_outn} {
        set low [expr {$track eq "cmfb_outp" ? $ota1(fold_outp) : $ota1(fold_outn)}]
        ota1_vertical m1 $x $low $ota1($track)
        ota1_via1 $x $low
        ota1_via1 $x $ota1($track)
    }
    ota1_vertical m1 $ota1(left_ib) $ota1(array_ib) $ota1(cmfb_ib)
    ota1_via1 $ota1(left_ib) $ota1(cmfb_ib)
    ota1_vertical m1 $ota1(right_vcmfb) $ota1(array_vcmfb) $ota1(cmfb_vcmfb)
    ota1_via1 $ota1(right_vcmfb) $ota1(cmfb_vcmfb)
}

# CAPACITORS
# One row over the CMFB channel. A bottom plate (metal3) drops through via2 in its own
# contact strip on the right. A top plate (metal4) reaches a metal3 island in the gap on the
# left, 1.34 um from every MIM edge as unrelated metal3 must be. The island stands 0.45 um off
# the plate before it, since the plate is wide metal3.

proc ota1_caps {} {
    global ota1
    set y $ota1(cap_centre)
    set left 1.0
    foreach {name size bottom top} {
        XCCP 8.5 cmfb_outp         cmfb_vcmfb
        XCSP 7   cmfb_plate_bottom cmfb_plate_top
        XCG  10  cmfb_vss          cmfb_vcmfb
        XCSN 7   cmfb_plate_bottom cmfb_plate_top
        XCCN 8.5 cmfb_outn         cmfb_vcmfb
    } {
        set island [expr {$left + 0.4}]
        set cap_left [expr {$left + 0.8 + 1.34}]
        set cap_right [expr {$cap_left + $size}]
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
        box values 0 0 0 0
        # the generator puts its origin 0.73 um right of the MIM centre
        set origin [expr {($cap_left + $cap_right) / 2.0 + 0.73}]
        getcell $cell child 0 0 parent [ota1_unit $origin] [ota1_unit $y]
        identify $name

        # plates down to the channel
        ota1_via2 [expr {$cap_right + 0.6}] $ota1($bottom)
        set upper [expr {$ota1($top) + 0.5}]
        ota1_paint m3 [expr {$island - 0.4}] [expr {$ota1($top) - 0.4}] \
            [expr {$island + 0.4}] [expr {$upper + 0.4}]
        ota1_via2 $island $ota1($top)
        ota1_via3 $island $upper
        ota1_paint m4 [expr {$island - 0.4}] [expr {$upper - 0.4}] \
            [expr {$cap_left + 0.6}] [expr {$upper + 0.4}]
        set left [expr {$cap_right + 1.66 + 0.45}]
    }
}

# PINS

proc ota1_pins {} {
    global ota1
    set W $ota1(W)
    set H $ota1(H)
    ota1_pin VSS m1 0 0 $W $ota1(rail_vss)
    ota1_pin VDD m1 0 $ota1(rail_vdd) $W $H
    ota1_pin INP m2 0 [expr {$ota1(fold_inp) - 0.15}] 0.5 [expr {$ota1(fold_inp) + 0.15}]
    ota1_pin INN m2 0 [expr {$ota1(inn_track) - 0.15}] 0.5 [expr {$ota1(inn_track) + 0.15}]
    ota1_pin OUTP m2 [expr {$W - 0.5}] [expr {$ota1(fold_outp) - 0.15}] $W [expr {$ota1(fold_outp) + 0.15}]
    ota1_pin OUTN m2 [expr {$W - 0.5}] [expr {$ota1(fold_outn) - 0.15}] $W [expr {$ota1(fold_outn) + 0.15}]
    foreach {name x track} {
        VCM  13.0 cmfb_vcm
        IB   13.6 cmfb_ib
        PS   30.3 clock_ps
        PA   30.9 clock_pa
        PAE  31.5 clock_pae
        PSB  32.1 clock_psb
        PAB  32.7 clock_pab
        PAEB 33.3 clock_paeb
    } {
        ota1_vertical m2 $x [expr {$ota1(pin_via) - 0.13}] $H 0.3
        ota1_via1 $x $ota1(pin_via)
        ota1_vertical m1 $x $ota1($track) $ota1(pin_via)
        ota1_via1 $x $ota1($track)
        ota1_pin $name m2 [expr {$x - 0.15}] [expr {$H - 0.5}] [expr {$x + 0.15}] $H
    }
}

# OTA1

proc draw_ota1 {} {
    # Cell ota1 is 64.0 um wide and 53.6 um high, lower-left corner at (0, 0).
    # VSS  met1 rail   y 0 to 1.2, whole width
    # VDD  met1 rail   y 52.4 to 53.6, whole width
    # INP  met2 stub   left edge, x 0 to 0.5, y 19.8 (0.3 wide)
    # INN  met2 stub   left edge, x 0 to 0.5, y 12.0 (0.3 wide)
    # OUTP met2 stub   right edge, x 63.5 to 64.0, y 22.2 (0.3 wide)
    # OUTN met2 stub   right edge, x 63.5 to 64.0, y 23.1 (0.3 wide)
    # top edge, met2 stubs 0.3 wide from y 51.97 to 53.6, labelled over y 53.1 to 53.6:
    # VCM x 13.0, IB x 13.6, PS x 30.3, PA x 30.9, PAE x 31.5, PSB x 32.1, PAB x 32.7,
    # PAEB x 33.3
    # Metal3 and metal4 hold only the MIM row, x 1.0 to 62.8 and y 41.4 to 51.8.
    cellname create ota1
    load ota1

    # Every helper works in internal units, and the caller's settings are restored at the end.
    set saved_snap [snap]
    set saved_units [lindex [units] 0]
    units internal
    snap internal
    ota1_plan
    ota1_supplies
    ota1_array
    ota1_input_row
    ota1_pmos_row
    ota1_cmfb
    ota1_caps
    ota1_pins
    select clear
    snap $saved_snap
    units $saved_units
}
