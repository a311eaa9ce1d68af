# UNITS
# Sizes are given in um and painted in internal units of 5 nm. Units and snap are set once, here,
# because boxes read back, fixed bounding boxes and moves all use these units. The kit's
# generators change the snap while they draw and restore it afterwards.
units internal
snap internal

# SHAPES

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

# Snap to the 5 nm grid, in um
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc box_microns {} {
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc area {x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc square {layer x y size} {
    centred $layer $x $y $size $size
}

# Wires by centre line and width
proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc net_label {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
}

proc port_label {name layer x1 y1 x2 y2} {
    net_label $name $layer $x1 $y1 $x2 $y2
    port make
}

# VIAS AND CONTACTS
# A pad is {width height}, or h or v for the smallest via1 pad, long in x or in y.

proc via {level x y {lower {}} {upper {}}} {
    switch $level {
        1 {set layers {m1 via1 m2}; set cut 0.26; set pads {v h}}
        2 {set layers {m2 via2 m3}; set cut 0.28; set pads {{0.37 0.28} {0.5 0.5}}}
        3 {set layers {m3 via3 m4}; set cut 0.32; set pads {{0.5 0.5} {0.5 0.5}}}
    }
    if {$lower ne {}} {lset pads 0 $lower}
    if {$upper ne {}} {lset pads 1 $upper}
    lassign $layers bottom cut_layer top
    foreach layer [list $bottom $top] pad $pads {
        switch $pad {
            h {set pad {0.32 0.26}}
            v {set pad {0.26 0.32}}
        }
        centred $layer $x $y {*}$pad
    }
    square $cut_layer $x $y $cut
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            1 {via 1 $x $y {0.38 0.38} {0.38 0.38}}
            2 {via 2 $x $y {0.4 0.4} {0.5 0.5}}
            3 {via 3 $x $y}
        }
    }
}

# Local interconnect to metal1
proc local_contact {x y pad} {
    centred m1 $x $y {*}$pad
    square mcon $x $y 0.17
}

# Tap strip centred on y, p for the substrate and n for a well. A strapped tap has a contact
# row up to a metal1 strip.
proc tap {kind x1 x2 y {strapped 0}} {
    set contact [dict get {p psc n nsc} $kind]
    rect [dict get {p psd n nsd} $kind] $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    if {$strapped} {
        rect li $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
        foreach layer [list $contact mcon] {
            rect $layer [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        }
        rect m1 [expr {$x1 + 0.06}] [expr {$y - 0.16}] [expr {$x2 - 0.06}] [expr {$y + 0.16}]
    } else {
        rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
        rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    }
}

# Metal1 rails along the bottom (VSS) and top (VDD) edges, labelled as nets or as ports
proc rails {width height thickness kind} {
    rect m1 0 0 $width $thickness
    rect m1 0 [expr {$height - $thickness}] $width $height
    ${kind}_label VSS m1 0 0 $width $thickness
    ${kind}_label VDD m1 0 [expr {$height - $thickness}] $width $height
}

proc fix_outline {width height} {
    area 0 0 $width $height
    property FIXED_BBOX [box values]
}

# DEVICES
# The kit's generators centre a cell's outline on its origin, which is placed at (x, y).

proc instance {cell name x y {orientation 0}} {
    getcell $cell $orientation child 0 0 parent [internal $x] [internal $y]
    identify $name
}

proc capacitor {name size x y {orientation 0}} {
    instance [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size] \
        $name $x $y $orientation
}

# Extent of a layer in the cell being edited
proc extent {layer} {
    select top cell
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return [lmap value $bbox {expr {$value / 200.0}}]
}

# A transistor is placed by the centre of its diffusion in x and by the bottom edge of its
# diffusion in y, with its gate contacts on the top, the bottom or both sides. Its columns,
# gate contacts, diffusion and outline are kept in the array devices.
proc transistor {name model x bottom w l nf side {options {guard 0 viagate 0}}} {
    global devices
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf \
        topc [expr {$side ne "bottom"}] botc [expr {$side ne "top"}] {*}$options]
    set type [expr {[string match pfet* $model] ? "p" : "n"}]
    set parent [cellname list self]
    load $cell
    lassign [extent ${type}diff] dx1 dy1 dx2 dy2
    lassign [extent ${type}diffc] cx1 - cx2 -
    lassign [extent polycont] - py1 - py2
    select top cell
    lassign [box_microns] left lower right upper
    load $parent
    set ox [on_grid [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [on_grid [expr {$bottom - $dy1}]]
    instance $cell $name $ox $oy

    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [on_grid [expr {$ox + $cx1 + 0.085 + $k * $pitch}]]
    }
    # Short fingers get their gate contacts on alternate sides, whatever was asked.
    set alternate [expr {$py1 < $dy1 && $py2 > $dy2}]
    set fingers {}
    set gates {}
    for {set f 0} {$f < $nf} {incr f} {
        set gx [expr {([lindex $columns $f] + [lindex $columns [expr {$f + 1}]]) / 2.0}]
        if {$alternate} {
            set top [expr {$f % 2 == 1}]
        } else {
            set top [expr {$py1 > $dy2 - 0.01}]
        }
        lappend fingers $gx
        if {$top} {
            lappend gates [list $gx [expr {$oy + $py2 - 0.17}] [expr {$oy + $py2}]]
        } else {
            lappend gates [list $gx [expr {$oy + $py1}] [expr {$oy + $py1 + 0.17}]]
        }
    }
    set low [on_grid [expr {$oy + $dy1}]]
    set high [on_grid [expr {$oy + $dy2}]]
    set devices($name) [dict create x $x l $l columns $columns fingers $fingers gates $gates \
        bottom $low top $high centre [expr {($low + $high) / 2.0}] \
        poly [list [expr {$oy + $py1}] [expr {$oy + $py2}]] \
        outline [list [expr {$ox + $left}] [expr {$oy + $lower}] [expr {$ox + $right}] [expr {$oy + $upper}]]]
}

proc device {name key} {
    global devices
    return [dict get $devices($name) $key]
}

proc column {name k} {
    return [lindex [device $name columns] $k]
}

proc finger {name f} {
    return [lindex [device $name fingers] $f]
}

# Source or drain column k carried on metal1 to y, with a via onto metal2 there if asked
proc strip {name k y {with_via 0}} {
    set x [column $name $k]
    vwire m1 $x [device $name centre] $y 0.23
    if {$with_via} {
        via 1 $x $y
    }
}

# TRACKS
# A track is a straight wire along x whose ends are set by every point that joins it.

proc track {net y {layer m1} {width 0.26} {overhang 0.2}} {
    global tracks
    set tracks($net) [dict create y $y layer $layer width $width overhang $overhang points {}]
}

proc track_y {net} {
    global tracks
    return [dict get $tracks($net) y]
}

proc reach {net x} {
    global tracks
    dict lappend tracks($net) points $x
}

proc draw_tracks {} {
    global tracks
    foreach net [array names tracks] {
        dict with tracks($net) {
            if {[llength $points] > 0} {
                hwire $layer $y [expr {[tcl::mathfunc::min {*}$points] - $overhang}] \
                    [expr {[tcl::mathfunc::max {*}$points] + $overhang}] $width
            }
        }
    }
    array unset tracks
}

# LOGIC WIRING
# The small cells carry their nets on metal1 tracks across the cell, reached from the devices
# by metal2 risers and by gate strips in local interconnect.

# Contact column k up or down to a track
proc riser {name k net} {
    set x [column $name $k]
    set pad [device $name centre]
    set y [track_y $net]
    via 1 $x $pad v v
    via 1 $x $y h v
    rect m2 [expr {$x - 0.13}] [expr {min($y, $pad) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $pad) + 0.16}]
    reach $net $x
}

# Gate contacts, of every finger or of the fingers listed, to a track
proc gate {name net {fingers {}}} {
    set gates [device $name gates]
    if {$fingers ne {}} {
        set gates [lmap f $fingers {lindex $gates $f}]
    }
    lassign [lindex $gates 0] x1 y1 y2
    set x2 [lindex $gates end 0]
    if {[llength $gates] > 1} {
        rect li [expr {$x1 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
    }
    set x [expr {($x1 + $x2) / 2.0}]
    set y [track_y $net]
    rect li [expr {$x - 0.085}] [expr {min($y - 0.085, $y1)}] [expr {$x + 0.085}] [expr {max($y + 0.085, $y2)}]
    local_contact $x $y {0.29 0.26}
    reach $net $x
}

# Two fingers with their gate contacts on opposite sides, joined by a loop of local
# interconnect around one end of the device
proc gate_loop {name side} {
    lassign [lindex [device $name gates] 0] xb yb1 yb2
    lassign [lindex [device $name gates] 1] xt yt1 yt2
    if {$side eq "right"} {
        set xl [expr {[column $name end] + 0.255}]
        set xr [expr {$xl + 0.17}]
        rect li [expr {$xb - 0.085}] $yb1 $xr $yb2
        rect li [expr {$xt - 0.085}] $yt1 $xr $yt2
    } else {
        set xr [expr {[column $name 0] - 0.255}]
        set xl [expr {$xr - 0.17}]
        rect li $xl $yb1 [expr {$xb + 0.085}] $yb2
        rect li $xl $yt1 [expr {$xt + 0.085}] $yt2
    }
    rect li $xl $yb1 $xr $yt2
}

# Metal1 strap between neighbouring contacts
proc strap {first k1 second k2} {
    set y1 [expr {max([device $first bottom], [device $second bottom])}]
    set y2 [expr {min([device $first top], [device $second top])}]
    hwire m1 [expr {($y1 + $y2) / 2.0}] [column $first $k1] [column $second $k2] 0.23
}

# Metal2 pin on the left or right edge, onto its track
proc side_pin {net side width} {
    set y [track_y $net]
    if {$side eq "left"} {
        lassign {0.0 0.8 0.55} x1 x2 xv
    } else {
        lassign [list [expr {$width - 0.8}] $width [expr {$width - 0.55}]] x1 x2 xv
    }
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    via 1 $xv $y h h
    reach $net $xv
    port_label $net m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# CMOS COLUMNS
# Logic gates are built from columns, an n device on the lower row and a p device on the upper
# row with one gate strip of local interconnect between them. The p row stops 0.2 um under the
# VDD rail, which starts at y = rail.

proc cmos_column {name x wn wp net rail} {
    transistor ${name}N nfet_01v8 $x 1.4 $wn 0.15 1 top
    transistor ${name}P pfet_01v8 $x [expr {$rail - 0.2 - $wp}] $wp 0.15 1 bottom
    column_gate ${name}N ${name}P $net
}

proc column_gate {nmos pmos net} {
    lassign [lindex [device $nmos gates] 0] x y1
    set y2 [lindex [device $pmos gates] 0 2]
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    local_contact $x [track_y $net] {0.29 0.26}
    reach $net $x
}

# Drains of both devices of a column, joined on metal2 and taken to a track
proc column_riser {nmos pmos k net} {
    set x [column $nmos $k]
    set y1 [device $nmos centre]
    set y2 [device $pmos centre]
    via 1 $x $y1 v v
    via 1 $x $y2 v v
    via 1 $x [track_y $net] h v
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    reach $net $x
}

proc inverter {name x wn wp in out rail} {
    cmos_column $name $x $wn $wp $in $rail
    strip ${name}N 0 1.0
    strip ${name}P 0 $rail
    column_riser ${name}N ${name}P 1 $out
}

# NAND with its n devices in series from the output down to VSS and its p devices in parallel,
# alternately flipped so that neighbouring drains share one strap
proc nand {name x pitch wn wp out inputs rail} {
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        cmos_column $name$i [expr {$x + $i * $pitch}] $wn $wp [lindex $inputs $i] $rail
    }
    riser ${name}0N 0 $out
    for {set i 1} {$i < $count} {incr i} {
        strap ${name}[expr {$i - 1}]N 1 ${name}${i}N 0
    }
    strip ${name}[expr {$count - 1}]N 1 1.0
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            strip ${name}${i}P 0 $rail
            riser ${name}${i}P 1 $out
        } else {
            strap ${name}[expr {$i - 1}]P 1 ${name}${i}P 0
            strip ${name}${i}P 1 $rail
        }
    }
}

# OTA1
# Rows from the bottom: VSS rail, NMOS unit array and its channel, substrate tap, input row,
# folding channel, well tap, PMOS row, bias channel, CMFB clocks, CMFB switches, the channel
# under the capacitors, VDD rail. Metal2 runs in x in the channels and metal1 in y.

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

# Gate contacts from finger f1 of one device to finger f2 of another on the same row, run on
# past the end fingers if asked so that a tap can sit clear of the device
proc ota1_gate_bar {first f1 last f2 {left 0} {right 0}} {
    set half [expr {max([device $first l] / 2.0, 0.165)}]
    lassign [lindex [device $first gates] 0] - y1 y2
    rect li [expr {[finger $first $f1] - $half - $left}] $y1 [expr {[finger $last $f2] + $half + $right}] $y2
}

proc ota1_gate_centre {name} {
    lassign [lindex [device $name gates] 0] - y1 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Gate bar tapped at x and carried on metal1 to a metal2 track at y
proc ota1_gate_tap {name x y {with_via 1}} {
    set centre [ota1_gate_centre $name]
    local_contact $x $centre {0.29 0.23}
    if {$y > $centre} {
        vwire m1 $x [expr {$centre - 0.115}] $y 0.23
    } else {
        vwire m1 $x $y [expr {$centre + 0.115}] 0.23
    }
    if {$with_via} {
        via 1 $x $y
    }
}

# Gate of a diode, with its bar run over column k and dropped onto that metal1 strip
proc ota1_gate_diode {name f k} {
    lassign [lindex [device $name gates] 0] - y1 y2
    set xf [finger $name $f]
    set xk [column $name $k]
    rect li $xf $y1 [expr {$xk + ($xk > $xf ? 0.1 : -0.1)}] $y2
    set pad [ota1_gate_centre $name]
    set centre [device $name centre]
    square mcon $xk $pad 0.17
    vwire m1 $xk $centre [expr {$pad + ($pad > $centre ? 0.175 : -0.175)}] 0.23
}

# Gate of a dummy finger tied in local interconnect to a tap strip at y
proc ota1_gate_tie {name f y} {
    set x [finger $name $f]
    ota1_gate_bar $name $f $name $f
    rect li [expr {$x - 0.115}] [ota1_gate_centre $name] [expr {$x + 0.115}] $y
}

# Metal2 track at y from column k1 of one device to column k2 of another
proc ota1_bus {y first k1 last k2} {
    hwire m2 $y [expr {[column $first $k1] - 0.16}] [expr {[column $last $k2] + 0.16}] 0.3
}

# SUPPLIES
# VSS rises on the left edge to the CMFB channel and VDD falls on the left edge to the well
# tap. The right edge carries VSS up to the input row and VDD from the well tap up.

proc ota1_supplies {} {
    global ota1
    set W $ota1(W)
    set H $ota1(H)
    rails $W $H 1.2 net
    tap p 0.3 [expr {$W - 0.3}] 0.6
    for {set x 0.6} {$x < $W - 0.5} {set x [expr {$x + 0.6}]} {
        square mcon $x 0.6 0.17
    }

    # edge straps
    rect m1 0 0 0.6 [expr {$ota1(cmfb_vss) + 0.15}]
    rect m1 0.8 $ota1(well_bottom) 1.4 $H
    rect m1 [expr {$W - 0.6}] 0 $W 12.3
    rect m1 [expr {$W - 0.6}] $ota1(well_bottom) $W $H

    # substrate tap between the array channel and the input row
    tap p 0.2 [expr {$W - 0.2}] $ota1(tap_middle)
    local_contact $ota1(left_vss) $ota1(tap_middle) {0.29 0.23}
    local_contact $ota1(right_strap) $ota1(tap_middle) {0.29 0.23}

    # well tap under the PMOS row
    # The well stops 0.7 um inside the cell, so a neighbour's well at the same margin keeps
    # the well spacing.
    rect nwell 0.7 $ota1(well_bottom) [expr {$W - 0.7}] $ota1(well_top)
    tap n 0.9 [expr {$W - 0.9}] $ota1(tap_well)
    hwire li $ota1(tap_well) 0.9 [expr {$W - 0.2}] 0.17
    local_contact $ota1(left_vdd) $ota1(tap_well) {0.29 0.23}
    local_contact $ota1(right_strap) $ota1(tap_well) {0.29 0.23}

    # VDD track over the PMOS row
    hwire m2 $ota1(bias_vdd) 0.8 $W 0.6
    via 1 $ota1(left_vdd) $ota1(bias_vdd)
    via 1 $ota1(right_strap) $ota1(bias_vdd)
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
    set p 0
    foreach {name drain gate} $units {
        set x [expr {$ota1(xc) + ($p - 9) * 2.58}]
        if {$drain eq "dummy"} {
            transistor $name nfet_01v8 $x $row 4 1 2 bottom
            foreach k {0 1 2} {
                strip $name $k $ota1(rail_vss)
            }
            ota1_gate_bar $name 0 $name 1
            ota1_gate_tie $name 0 0.6
            ota1_gate_tie $name 1 0.6
        } else {
            transistor $name nfet_01v8 $x $row 4 1 2 top
            strip $name 0 $ota1(rail_vss)
            strip $name 2 $ota1(rail_vss)
            strip $name 1 $ota1($drain) 1
            ota1_gate_bar $name 0 $name 1
            ota1_gate_tap $name [finger $name 0] $ota1($gate)
        }
        incr p
    }

    # array channel
    hwire m2 $ota1(array_ib) $ota1(left_ib) [expr {[finger XMNSN0 0] + 0.16}] 0.3
    via 1 $ota1(left_ib) $ota1(array_ib)
    hwire m2 $ota1(array_vcmfb) [expr {[finger XMNSP1 0] - 0.16}] $ota1(right_vcmfb) 0.3
    via 1 $ota1(right_vcmfb) $ota1(array_vcmfb)
    ota1_bus $ota1(array_tail) XMT0 1 XMT7 1
    ota1_bus $ota1(array_sink) XMNSP1 1 XMNSP2 1
    ota1_bus $ota1(array_sink) XMNSN2 1 XMNSN1 1
    hwire m2 $ota1(array_bias) $ota1(left_vbp) [expr {[column XMB1 1] + 0.16}] 0.3
    via 1 $ota1(left_vbp) $ota1(array_bias)
    hwire m2 $ota1(array_bias) [expr {[column XMB2 1] - 0.16}] $ota1(right_vcp) 0.3
    via 1 $ota1(right_vcp) $ota1(array_bias)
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
    transistor XM1_0 nfet_01v8_lvt [expr {$xc - 1.77}] $row 6 0.3 2 top
    transistor XM2_0 nfet_01v8_lvt [expr {$xc - 0.59}] $row 6 0.3 2 bottom
    transistor XM2_1 nfet_01v8_lvt [expr {$xc + 0.59}] $row 6 0.3 2 bottom
    transistor XM1_1 nfet_01v8_lvt [expr {$xc + 1.77}] $row 6 0.3 2 top

    # Dummies stand 0.3 um off the pair with every terminal on VSS, because a dummy that
    # shared the TAIL diffusion would stay in the extracted netlist as an extra device.
    transistor XDP0 nfet_01v8_lvt [expr {$xc - 3.245}] $row 6 0.3 1 bottom
    transistor XDP1 nfet_01v8_lvt [expr {$xc + 3.245}] $row 6 0.3 1 bottom
    foreach name {XDP0 XDP1} {
        foreach k {0 1} {
            strip $name $k $ota1(tap_middle)
            local_contact [column $name $k] $ota1(tap_middle) {0.29 0.23}
        }
    }

    # sources on TAIL, the three middle ones down to the array channel
    hwire m2 $ota1(source_track) [expr {$xc - 2.55}] [expr {$xc + 2.55}] 0.3
    foreach {name k} {XM1_0 0 XM1_1 2} {
        strip $name $k $ota1(source_track) 1
    }
    foreach {name k} {XM2_0 0 XM2_0 2 XM2_1 2} {
        strip $name $k $ota1(array_tail) 1
        via 1 [column $name $k] $ota1(source_track)
    }

    # drains
    strip XM1_0 1 $ota1(fold_fn) 1
    strip XM1_1 1 $ota1(fold_fn) 1
    strip XM2_0 1 $ota1(fold_fp) 1
    strip XM2_1 1 $ota1(fold_fp) 1

    # gates
    ota1_gate_bar XM1_0 0 XM1_1 1
    ota1_gate_tap XM1_0 $xc $ota1(fold_inp)
    ota1_gate_bar XM2_0 0 XM2_1 1
    ota1_gate_tap XM2_0 [column XM2_0 1] $ota1(inn_track)
    ota1_gate_tap XM2_1 [column XM2_1 1] $ota1(inn_track)
    hwire m2 $ota1(inn_track) [expr {[column XM2_0 1] - 0.16}] [expr {[column XM2_1 1] + 0.16}] 0.3
    ota1_gate_tie XDP0 0 $ota1(tap_middle)
    ota1_gate_tie XDP1 0 $ota1(tap_middle)

    # input wires
    # Both inputs pass the drains of XMNCP (OUTP) on their way in from the left edge. From
    # x = 15 they run on metal3 between two VSS lines, and past XMNCP over a VSS plate on metal2,
    # which keeps every output wire off them. The shields are tied to the VSS column of XDP0.
    foreach {track run plate} {fold_inp 18.7 17.3 inn_track 13.1 11.7} {
        set y $ota1($track)
        hwire m2 $y 0 15.05 0.3
        foreach x [list 14.9 $xc] {
            vwire m2 $x [expr {min($y, $run) - 0.15}] [expr {max($y, $run) + 0.15}] 0.3
            via 2 $x $run
        }
        hwire m3 $run 14.9 $xc 0.3
        rect m2 20.9 $plate 29.3 [expr {$plate + 2.8}]
        strip XDP0 0 $run 1
        foreach shield [list [expr {$run - 1.0}] [expr {$run + 1.0}]] {
            hwire m3 $shield 15.5 31.4 0.3
            via 2 21.2 $shield
            via 2 29.0 $shield
        }
    }

    # NMOS cascodes, sources on the sink buses below
    # The cascodes sit 7.795 um off the axis, so that their drains rise between the drain
    # columns that come down from the top sources to the same channel.
    foreach {name sign} {XMNCP -1 XMNCN 1} {
        transistor $name nfet_01v8 [expr {$xc + $sign * 7.795}] $row 6 1 4 top
        foreach k {0 2 4} {
            strip $name $k $ota1(source_track) 1
        }
        set out [expr {$sign < 0 ? $ota1(fold_outp) : $ota1(fold_outn)}]
        strip $name 1 $out 1
        strip $name 3 $out 1
        ota1_gate_bar $name 0 $name 3
        ota1_gate_tap $name [column $name 2] $ota1(fold_vcn)
    }
    # The sink links drop onto shared source columns of the array, where nothing rises.
    set link_left [column XMNSP2 0]
    set link_right [column XMNSN2 2]
    hwire m2 $ota1(source_track) [expr {$link_left - 0.16}] [expr {[column XMNCP 4] + 0.16}] 0.3
    hwire m2 $ota1(source_track) [expr {[column XMNCN 0] - 0.16}] [expr {$link_right + 0.16}] 0.3
    foreach x [list $link_left $link_right] {
        vwire m1 $x $ota1(array_sink) $ota1(source_track) 0.26
        via 1 $x $ota1(array_sink)
        via 1 $x $ota1(source_track)
    }

    # VCN diode, source on a VSS track to the right strap
    transistor XMBND nfet_01v8 [expr {$xc + 13.0}] $row 1 0.6 1 top
    strip XMBND 0 $ota1(inn_track) 1
    hwire m2 $ota1(inn_track) [expr {[column XMBND 0] - 0.16}] $ota1(W) 0.3
    via 1 $ota1(right_strap) $ota1(inn_track)
    strip XMBND 1 $ota1(fold_vcn) 1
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
    transistor XMPSP_a pfet_01v8 [expr {$xc - 12.5 * $pitch}] $row 7.8 0.5 1 top
    transistor XMPSN_b pfet_01v8 [expr {$xc + 12.5 * $pitch}] $row 7.8 0.5 1 top
    for {set i 0} {$i < 12} {incr i} {
        set device [expr {$i % 2 ? "XMPSP" : "XMPSN"}]
        transistor ${device}_$i pfet_01v8 [expr {$xc + (-11 + 2 * $i) * $pitch}] $row 7.8 0.5 2 top
    }
    set middle [expr {$row + 4.0}]
    for {set k -13} {$k <= 13} {incr k} {
        set x [expr {$xc + $k * $pitch}]
        if {$k % 2 == 0} {
            vwire m1 $x $middle $ota1(bias_vdd) 0.23
            via 1 $x $ota1(bias_vdd)
        } else {
            set track [expr {(($k + 13) / 2) % 2 ? $ota1(fold_fn) : $ota1(fold_fp)}]
            vwire m1 $x $track $middle 0.23
            via 1 $x $track
        }
    }
    ota1_gate_bar XMPSP_a 0 XMPSN_b 0
    ota1_gate_tap XMPSP_a [expr {$xc - $pitch}] $ota1(bias_vbp)
    ota1_gate_tap XMPSP_a [expr {$xc + $pitch}] $ota1(bias_vbp)

    # dummies, every terminal on VDD
    foreach {name x} [list XDS0 [expr {$xc - 11.255}] XDS1 [expr {$xc + 11.255}]] {
        transistor $name pfet_01v8 $x $row 8 0.5 1 bottom
        strip $name 0 $ota1(bias_vdd) 1
        strip $name 1 $ota1(bias_vdd) 1
        ota1_gate_tie $name 0 $ota1(tap_well)
    }

    # PMOS cascodes, sources on FP and FN, drains on the outputs
    foreach {name sign fold out} {XMPCP -1 fold_fp fold_outp XMPCN 1 fold_fn fold_outn} {
        transistor $name pfet_01v8 [expr {$xc + $sign * 14.72}] $row 7 0.5 4 top
        foreach k {0 2 4} {
            strip $name $k $ota1($fold) 1
        }
        strip $name 1 $ota1($out) 1
        strip $name 3 $ota1($out) 1
        ota1_gate_bar $name 0 $name 3
        ota1_gate_tap $name [finger $name 1] $ota1(bias_vcp)
        ota1_gate_tap $name [finger $name 2] $ota1(bias_vcp)
    }
    hwire m2 $ota1(fold_fp) [expr {[column XMPCP 0] - 0.16}] [expr {$xc + 11 * $pitch + 0.16}] 0.3
    hwire m2 $ota1(fold_fn) [expr {$xc - 11 * $pitch - 0.16}] [expr {[column XMPCN 4] + 0.16}] 0.3
    hwire m2 $ota1(fold_outp) [expr {[column XMPCP 1] - 0.16}] $ota1(W) 0.3
    hwire m2 $ota1(fold_outn) [expr {[column XMNCN 1] - 0.16}] $ota1(W) 0.3

    # bias PMOS
    # Two fingers each, the outer columns on one net and the middle one on another. The
    # generator draws a 4.665 um finger as 4.67 um, so that is the width asked for. XMBP1 shares
    # the height of the OUTN track, which starts right of the axis.
    foreach {name x w outer middle} {
        XMBP1  10.4 8    bias_vdd  fold_outn
        XMBP1C 12.6 4.67 fold_outn bias_vbp
        XMBP3C 51.4 4.67 bias_xbn  fold_vcn
        XMBP3  53.6 8    bias_vdd  bias_xbn
    } {
        transistor $name pfet_01v8 $x $row $w 0.5 2 top
        strip $name 0 $ota1($outer) 1
        strip $name 2 $ota1($outer) 1
        strip $name 1 $ota1($middle) 1
    }
    ota1_gate_bar XMBP1 0 XMBP1 1
    ota1_gate_tap XMBP1 [column XMBP1 1] $ota1(bias_vbp)
    ota1_gate_bar XMBP1C 0 XMBP1C 1 0.3
    ota1_gate_tap XMBP1C [column XMBP1C 0] $ota1(bias_vcp)
    ota1_bus $ota1(fold_outn) XMBP1 1 XMBP1C 2
    ota1_gate_bar XMBP3C 0 XMBP3C 1
    ota1_gate_tap XMBP3C [column XMBP3C 1] $ota1(bias_vcp)
    # Every column of XMBP3 rises, so its gate is tapped beyond the device.
    ota1_gate_bar XMBP3 0 XMBP3 1 0 0.8
    ota1_gate_tap XMBP3 [expr {[column XMBP3 2] + 0.51}] $ota1(bias_vbp)
    ota1_bus $ota1(bias_xbn) XMBP3C 0 XMBP3 1
    ota1_bus $ota1(fold_vcn) XMNCP 2 XMBP3C 1

    transistor XMBPD pfet_01v8 14.5 $row 1.5 0.5 1 top
    strip XMBPD 0 $ota1(bias_vdd) 1
    strip XMBPD 1 $ota1(bias_vcp) 1
    ota1_gate_diode XMBPD 0 1

    # bias channel and the side risers from the array
    hwire m2 $ota1(bias_vbp) $ota1(left_vbp) [expr {[column XMBP3 2] + 0.67}] 0.3
    via 1 $ota1(left_vbp) $ota1(bias_vbp)
    vwire m1 $ota1(left_vbp) $ota1(array_bias) $ota1(bias_vbp) 0.26
    hwire m2 $ota1(bias_vcp) [expr {[column XMBP1C 0] - 0.16}] $ota1(right_vcp) 0.3
    via 1 $ota1(right_vcp) $ota1(bias_vcp)
    vwire m1 $ota1(right_vcp) $ota1(array_bias) $ota1(bias_vcp) 0.26
}

# CMFB SWITCHES
# Every switch sits in one row with its gate contacts below on the clock channel and both
# columns carried up to the channel under the capacitors. The NMOS switches of each half are
# grouped at the outside and the PMOS ones inside, in their own wells.

proc ota1_cmfb {} {
    global ota1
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
        transistor $name $type $x $ota1(switch_bottom) $w $l $nf bottom
        set k 0
        foreach track $columns {
            strip $name $k $ota1($track) 1
            incr k
        }
        ota1_gate_bar $name 0 $name [expr {$nf - 1}]
        for {set f 0} {$f < $nf} {incr f} {
            ota1_gate_tap $name [finger $name $f] $ota1($gate)
        }
    }

    # wells and taps
    rect nwell 20.0 39.85 28.0 43.6
    rect nwell 33.9 39.85 43.8 45.6
    tap n 20.3 27.7 $ota1(tap_switch)
    tap n 34.2 43.6 $ota1(tap_switch)
    foreach x {24.1 39.9} {
        local_contact $x $ota1(tap_switch) {0.29 0.23}
        vwire m1 $x $ota1(bias_vdd) $ota1(tap_switch) 0.26
        via 1 $x $ota1(bias_vdd)
    }
    tap p 3.6 11.4 $ota1(tap_switch)
    hwire li $ota1(tap_switch) 0.2 3.7 0.17
    local_contact $ota1(left_vss) $ota1(tap_switch) {0.29 0.23}
    tap p 28.3 30.5 $ota1(tap_switch)
    tap p 52.6 60.4 $ota1(tap_switch)
    hwire li $ota1(tap_switch) 60.3 61.0 0.17
    foreach x {28.6 60.8} {
        local_contact $x $ota1(tap_switch) {0.29 0.23}
        vwire m1 $x $ota1(tap_switch) $ota1(cmfb_vss) 0.26
        via 1 $x $ota1(cmfb_vss)
    }

    # clock tracks, and the signal tracks under the capacitors
    foreach {track x1 x2} {
        clock_ps 6.5 57.5  clock_psb 23.0 41.0  clock_pa 4.5 59.5
        clock_pab 21.0 43.0  clock_pae 10.5 53.5  clock_paeb 27.0 37.0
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
        hwire m2 $ota1($track) [expr {$x1 - 0.16}] [expr {$x2 + 0.16}] 0.3
    }
    via 1 $ota1(left_vss) $ota1(cmfb_vss)

    # outputs up from the folding channel, IB and VCMFB up the sides
    foreach {x low track} {19.6 fold_outp cmfb_outp 44.4 fold_outn cmfb_outn} {
        vwire m1 $x $ota1($low) $ota1($track) 0.26
        via 1 $x $ota1($low)
        via 1 $x $ota1($track)
    }
    vwire m1 $ota1(left_ib) $ota1(array_ib) $ota1(cmfb_ib) 0.26
    via 1 $ota1(left_ib) $ota1(cmfb_ib)
    vwire m1 $ota1(right_vcmfb) $ota1(array_vcmfb) $ota1(cmfb_vcmfb) 0.26
    via 1 $ota1(right_vcmfb) $ota1(cmfb_vcmfb)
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
        # The generator puts its origin 0.73 um right of the MIM centre.
        capacitor $name $size [expr {($cap_left + $cap_right) / 2.0 + 0.73}] $y

        # plates down to the channel
        via 2 [expr {$cap_right + 0.6}] $ota1($bottom) {0.37 0.28} {0.6 0.6}
        set upper [expr {$ota1($top) + 0.5}]
        rect m3 [expr {$island - 0.4}] [expr {$ota1($top) - 0.4}] [expr {$island + 0.4}] [expr {$upper + 0.4}]
        via 2 $island $ota1($top) {0.37 0.28} {0.6 0.6}
        via 3 $island $upper {0.6 0.6} {0.6 0.6}
        rect m4 [expr {$island - 0.4}] [expr {$upper - 0.4}] [expr {$cap_left + 0.6}] [expr {$upper + 0.4}]
        set left [expr {$cap_right + 1.66 + 0.45}]
    }
}

# PINS
# Inputs on the left edge, outputs on the right, controls on metal2 stubs at the top edge

proc ota1_pins {} {
    global ota1
    set W $ota1(W)
    set H $ota1(H)
    foreach {name x1 x2 track} [list INP 0 0.5 fold_inp INN 0 0.5 inn_track \
        OUTP [expr {$W - 0.5}] $W fold_outp OUTN [expr {$W - 0.5}] $W fold_outn] {
        net_label $name m2 $x1 [expr {$ota1($track) - 0.15}] $x2 [expr {$ota1($track) + 0.15}]
    }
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
        vwire m2 $x [expr {$ota1(pin_via) - 0.13}] $H 0.3
        via 1 $x $ota1(pin_via)
        vwire m1 $x $ota1($track) $ota1(pin_via) 0.26
        via 1 $x $ota1($track)
        net_label $name m2 [expr {$x - 0.15}] [expr {$H - 0.5}] [expr {$x + 0.15}] $H
    }
}

proc draw_ota1 {} {
    cellname create ota1
    load ota1
    ota1_supplies
    ota1_array
    ota1_input_row
    ota1_pmos_row
    ota1_cmfb
    ota1_caps
    ota1_pins
    select clear
}

# BOOT SWITCH

proc draw_boot_switch {} {
    set width 13.6
    set height 13.8
    cellname create boot_switch
    load boot_switch
    rails $width $height 1.0 port
    tap p 0.3 [expr {$width - 0.3}] 0.5 1

    # NMOS ROW
    set ybot 1.4
    foreach {name x w l} {MON 1.5 0.84 0.15 MOFF 2.7 1.5 0.15 MPROT 3.9 3 0.15 MIN 6.3 3 0.15
            MS1 9.3 2 0.15 MBOT 10.65 3 0.5 MDN 12.2 0.42 0.5} {
        transistor $name nfet_01v8 $x $ybot $w $l 1 top
    }
    transistor MS nfet_01v8 7.8 $ybot 3 0.15 2 top

    # PMOS ROW
    # These bodies sit on TOP, so the row has a well of its own, tapped to TOP and kept 1.3 um
    # inside the left cell edge to stay clear of any neighbouring well.
    set ytop 11.5
    transistor MTOP pfet_01v8 6.3 [expr {$ytop - 1}] 1 0.15 1 bottom
    transistor MPASS pfet_01v8 7.6 [expr {$ytop - 2}] 2 0.15 1 bottom
    transistor MHOLD pfet_01v8 8.9 [expr {$ytop - 1}] 1 0.15 1 bottom
    transistor MVDD pfet_01v8 10.2 [expr {$ytop - 1}] 1 0.15 1 bottom
    transistor MDP pfet_01v8 11.8 [expr {$ytop - 0.42}] 0.42 0.5 1 bottom
    rect nwell 5.7 9.0 12.9 12.5
    tap n 7.0 9.6 12.05 1
    strip MPASS 0 12.05
    strip MHOLD 0 12.05

    # DELAY CAPACITOR
    # MDC has a well of its own on VDD, left of the TOP well and 1.3 um clear of it and of the
    # left cell edge.
    transistor MDC pfet_01v8 2.85 9.85 1.9 2 1 bottom
    rect nwell 1.3 9.3 4.4 12.75
    tap n 1.6 4.1 12.3 1
    rect m1 1.66 12.3 4.04 [expr {$height - 1.0}]
    strip MDC 0 [expr {$height - 1.0}]
    strip MDC 1 [expr {$height - 1.0}]

    # TRACKS
    foreach {net y} {VOUT1 5.10 VOUT 5.52 VIN 5.94 BOT 6.36 CKB 6.78 CK 7.20 GATE 7.62 NPASS 8.04
            TOP 8.46 VDDTIE 8.88 BOTG 9.30} {
        track $net $y
    }

    # CLOCKED DEVICES
    riser MON 0 NPASS
    riser MON 1 BOT
    strip MOFF 0 1.0
    strap MOFF 1 MPROT 0
    riser MPROT 1 GATE
    gate MON CK
    gate MOFF CKB

    # The protection device holds its gate at VDD through a metal2 tie to the top rail.
    gate MPROT VDDTIE
    via 1 5.5 8.88 h v
    reach VDDTIE 5.5
    via 1 5.5 13.3 h v
    rect m2 5.37 8.72 5.63 13.46

    # DELAYED BOTTOM-PLATE PHASE
    riser MBOT 0 BOT
    strip MBOT 1 1.0
    gate MBOT BOTG
    riser MDN 0 BOTG
    strip MDN 1 1.0
    gate MDN CK
    riser MDP 0 BOTG
    strip MDP 1 [expr {$height - 1.0}]
    gate MDP CK

    # MDC's gate joins the BOTG track on metal1, which drops to y = 8.88 under MPASS because
    # the contacts of MPASS start at y = 9.5.
    lassign [lindex [device MDC gates] 0] x y1 y2
    set y [track_y BOTG]
    rect li [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $y2
    local_contact $x $y {0.29 0.26}
    hwire m1 $y [expr {$x - 0.13}] 7.03 0.26
    vwire m1 6.9 8.75 [expr {$y + 0.13}] 0.26
    hwire m1 8.88 6.77 8.43 0.26
    vwire m1 8.3 8.75 [expr {$y + 0.13}] 0.26
    reach BOTG 8.3

    # SWITCHES
    riser MIN 0 BOT
    strap MIN 1 MS 0
    riser MIN 1 VIN
    riser MS1 0 VIN
    riser MS 1 VOUT
    strap MS 2 MS1 0
    riser MS1 1 VOUT1
    gate MIN GATE
    gate_loop MS right
    gate MS GATE 1
    gate MS1 GATE

    # BOOST DEVICES
    strip MTOP 0 [expr {$height - 1.0}]
    riser MTOP 1 TOP
    riser MPASS 0 TOP
    riser MPASS 1 GATE
    riser MHOLD 1 NPASS
    strip MVDD 0 [expr {$height - 1.0}]
    riser MVDD 1 NPASS
    gate MTOP GATE
    gate MPASS NPASS
    gate MHOLD GATE
    gate MVDD CK

    # BOOTSTRAP CAPACITOR
    # Rotated so that the generator's bottom-plate strip lies along the lower edge. The
    # capacitor stays 1.34 um inside the right edge, so that metal3 of the neighbour on that
    # side cannot come within the capm.11 spacing of it.
    set cx 7.3
    capacitor CB 9.85 $cx 7.0 90

    # Bottom plate down onto the BOT riser of MBOT, between the capacitor and the generator's
    # plate contact, with the riser run down to meet it.
    set xbot [column MBOT 0]
    rect via2 [expr {$xbot - 0.14}] 1.95 [expr {$xbot + 0.14}] 2.23
    rect m2 [expr {$xbot - 0.14}] 1.9 [expr {$xbot + 0.14}] [device MBOT centre]

    # Top plate out on metal4 to a metal3 landing 1.34 um clear of the capacitor.
    rect m4 0.4 8.7 [expr {$cx - 4.5}] 9.3
    rect m3 0.4 7.7 1.0 9.3
    square via3 0.7 9.0 0.32
    square via2 0.7 8.0 0.28
    rect m2 0.56 7.81 0.84 8.62
    via 1 0.7 8.46 h v
    reach TOP 0.7

    # PINS
    side_pin VIN left $width
    side_pin VOUT right $width
    side_pin VOUT1 right $width
    foreach {net x} {CK 2.0 CKB 3.3} {
        set y [track_y $net]
        via 1 $x $y h v
        rect m2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $height
        reach $net $x
        port_label $net m2 [expr {$x - 0.13}] [expr {$height - 0.6}] [expr {$x + 0.13}] $height
    }
    draw_tracks
    fix_outline $width $height
}

# COMPARATOR
# The input pairs and the latch are mirrored about x = 11.175.

proc draw_comparator {} {
    set width 38.1
    set height 11.0
    set axis 11.175
    cellname create comparator
    load comparator
    rails $width $height 1.0 port
    tap p 0.3 [expr {$width - 0.3}] 0.5 1
    tap n 0.3 [expr {$width - 0.3}] [expr {$height - 0.5}] 1

    # WELL
    # The well edge steps up beside the output buffers to keep it off the latch tracks.
    rect nwell 0 7.6 19.5 $height
    rect nwell 19.5 8.3 $width $height
    rect nwell 27.4 7.2 $width 8.3

    # TRACKS
    # Nets that never overlap in x share a track height.
    foreach {net y} {REFN 1.40 INP 1.82 INN 2.24 REFP 2.66
            TAIL 5.55 CK 5.97 XL 6.39 XR 6.39 OUTLW 6.81 OUTRE 6.81 OUTRW 7.23 OUTLE 7.23
            DL 3.20 Q 3.20 DR 3.62 QB 3.62 SL 4.04 VALID 4.04 SR 4.46
            QI 4.88 VN 4.88 VI2 4.88 QBI 5.30 VI1 5.30 VI3 5.30} {
        track $net $y
    }

    # INPUT ROW
    # Every pair sits at mirrored x in one orientation, with dummies of the input size at both
    # ends of the input row.
    set yin 3.2
    foreach {left right offset w l nf side} {XM5 XM6 7.575 2 0.2 1 top
            DUML DUMR 5.8 2 0.5 2 bottom XM2 XM4 3.48 2 0.5 2 bottom XM1 XM3 1.16 2 0.5 2 bottom} {
        transistor $left nfet_01v8 [expr {$axis - $offset}] $yin $w $l $nf $side
        transistor $right nfet_01v8 [expr {$axis + $offset}] $yin $w $l $nf $side
    }

    # The tail switch sits at the far left, so that its clock stays clear of the latch tracks
    # that run on to the output logic at the right.
    transistor XM0 nfet_01v8 1.7 $yin 2 0.15 2 top
    gate_loop XM0 left

    # Substrate ties on metal2, under the input tracks
    foreach {name columns} {DUML {0 1 2} DUMR {0 1 2} XM0 {0 2}} {
        foreach k $columns {
            set x [column $name $k]
            set y [device $name centre]
            via 1 $x $y v v
            via 1 $x 0.5 h v
            rect m2 [expr {$x - 0.13}] 0.34 [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
    foreach name {DUML DUMR} {
        lassign [lindex [device $name gates] 0] x1 y1 y2
        set x2 [finger $name 1]
        rect li [expr {$x1 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
        set x [column $name 1]
        rect li [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] $y2
    }

    # Inputs enter from below, clear of the clock and the latch outputs above the row.
    foreach {name input drain} {XM1 INP XL XM2 REFN XL XM3 INN XR XM4 REFP XR} {
        gate $name $input
        strip $name 0 [track_y TAIL]
        strip $name 2 [track_y TAIL]
        riser $name 1 $drain
        reach TAIL [column $name 0]
    }

    # The tail track runs on to the mirror of the tail switch.
    set xtail [column XM0 1]
    strip XM0 1 [track_y TAIL]
    reach TAIL $xtail
    reach TAIL [expr {2 * $axis - $xtail}]

    # LATCH
    foreach {left right offset w l} {XM7 XM8 7.575 1.5 0.2 XM9 XM10 6.275 0.5 0.15
            XM11 XM12 5.175 0.42 0.15} {
        transistor $left pfet_01v8 [expr {$axis - $offset}] [expr {9.8 - $w}] $w $l 1 bottom
        transistor $right pfet_01v8 [expr {$axis + $offset}] [expr {9.8 - $w}] $w $l 1 bottom
    }
    riser XM5 0 XL
    column_riser XM5 XM7 1 OUTLW
    column_gate XM5 XM7 OUTRW
    strip XM7 0 $height
    riser XM6 1 XR
    column_riser XM6 XM8 0 OUTRE
    column_gate XM6 XM8 OUTLE
    strip XM8 1 $height
    riser XM9 0 OUTLW
    strip XM9 1 $height
    riser XM10 1 OUTRE
    strip XM10 0 $height
    riser XM11 0 XL
    strip XM11 1 $height
    riser XM12 1 XR
    strip XM12 0 $height
    foreach name {XM9 XM10 XM11 XM12} {
        gate $name CK
    }

    # The latch outputs change tracks at the axis, so that each side carries its drains on the
    # lower track and its cross-coupled gates on the upper one. OUTL crosses under OUTR in local
    # interconnect.
    set low [track_y OUTLW]
    set high [track_y OUTRW]
    set west [expr {$axis - 0.6}]
    set east [expr {$axis + 0.6}]
    local_contact $west $low {0.29 0.26}
    local_contact $east $high {0.29 0.26}
    hwire li $low [expr {$west - 0.085}] [expr {$east + 0.085}] 0.17
    vwire li $east [expr {$low - 0.085}] [expr {$high + 0.085}] 0.17
    reach OUTLW $west
    reach OUTLE $east
    vwire m1 $axis [expr {$low - 0.13}] [expr {$high + 0.13}] 0.26
    reach OUTRW [expr {$axis - 0.07}]
    reach OUTRE [expr {$axis + 0.07}]

    # Both latch tracks start as far left as XL, which mirrors the end of XR.
    foreach net {OUTLW OUTRW} {
        reach $net [column XM5 0]
    }

    # OUTPUT LOGIC
    # The second right-hand buffer comes first, so that DL and DR each cross the other side's
    # first buffer and the latch outputs see mirrored loads.
    set rail [expr {$height - 1.0}]
    inverter XMBR2 19.9 0.5 1 DR SR $rail
    inverter XMBL1 21.0 1 0.42 OUTLE DL $rail
    inverter XMBR1 22.1 1 0.42 OUTRE DR $rail
    reach OUTLE 22.1
    inverter XMBL2 23.2 0.5 1 DL SL $rail
    nand XMSRL 24.3 1.1 1 1 QI {SL QBI} $rail
    nand XMSRR 26.5 1.1 1 1 QBI {SR QI} $rail
    inverter XMOQ 28.7 1 2 QBI Q $rail
    inverter XMOQB 29.8 1 2 QI QB $rail
    nand XMVLD 30.9 1.1 0.5 0.5 VN {SL SR} $rail
    inverter XMVB1 33.1 0.42 0.42 VN VI1 $rail
    inverter XMVB2 34.2 0.42 0.42 VI1 VI2 $rail
    inverter XMVB3 35.3 0.42 0.84 VI2 VI3 $rail
    inverter XMVB4 36.4 1 2 VI3 VALID $rail

    # CLOCK
    # The clock runs over the top rail and drops to its track at two mirrored points, so that it
    # stays away from the inputs and crosses both latch halves alike.
    set ybranch 10.5
    set xloop [expr {[column XM0 0] - 0.34}]
    hwire m2 $ybranch [expr {$xloop - 0.13}] [expr {2 * $axis - $xloop + 0.13}] 0.26
    foreach x [list [expr {$axis - 4.275}] [expr {$axis + 4.275}]] {
        via 1 $x [track_y CK] h v
        vwire m2 $x [expr {[track_y CK] - 0.16}] [expr {$ybranch + 0.13}] 0.26
        reach CK $x
    }

    # The tail switch takes its clock on its gate loop, left of the tail track.
    lassign [lindex [device XM0 gates] 1] - y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    local_contact $xloop $y {0.29 0.26}
    via 1 $xloop $y h v
    vwire m2 $xloop [expr {$y - 0.16}] [expr {$ybranch + 0.13}] 0.26

    # PINS
    foreach net {REFN INP INN REFP} {
        side_pin $net left $width
    }
    foreach net {Q QB VALID} {
        side_pin $net right $width
    }
    vwire m2 $axis [expr {$ybranch - 0.13}] $height 0.26
    port_label CK m2 [expr {$axis - 0.13}] [expr {$height - 0.6}] [expr {$axis + 0.13}] $height

    draw_tracks
    fix_outline $width $height
}

# DAC LOGIC

proc draw_dac_logic {} {
    set width 16.3
    set height 10.2
    set rail [expr {$height - 1.0}]
    set pitch 1.05
    cellname create dac_logic
    load dac_logic
    rails $width $height 1.0 port
    tap p 0.3 [expr {$width - 0.3}] 0.5 1
    tap n 0.3 [expr {$width - 0.3}] [expr {$height - 0.5}] 1
    rect nwell 0 6.7 $width $height

    # TRACKS
    # Inputs that stop early share their track with an output that starts later.
    foreach {net y} {VH 3.30 A 3.30 VL 3.72 B 3.72 PH 4.14 M 4.14 HI 4.56 BB 4.56
            LOB 4.98 MB 4.98 LO 5.40 HIB 5.82 ENB 6.24 AB 6.24 EN 6.66} {
        track $net $y
    }

    # ENABLE
    set x 1.3
    nand XMEN $x $pitch 1.26 0.84 ENB {VH VL PH} $rail
    inverter XMEI [expr {$x + 3 * $pitch}] 0.84 1.68 ENB EN $rail

    # DECODE
    set x [expr {$x + 4 * $pitch}]
    nand XMA $x $pitch 0.84 0.84 AB {HI EN} $rail
    inverter XMAI [expr {$x + 2 * $pitch}] 0.84 1.68 AB A $rail
    set x [expr {$x + 3 * $pitch}]
    nand XMB $x $pitch 0.84 0.84 BB {LOB EN} $rail
    inverter XMBI [expr {$x + 2 * $pitch}] 0.84 1.68 BB B $rail
    set x [expr {$x + 3 * $pitch}]
    nand XMM $x $pitch 1.26 0.84 MB {LO HIB EN} $rail
    inverter XMMI [expr {$x + 3 * $pitch}] 0.84 1.68 MB M $rail

    # PINS
    foreach net {VH VL PH HI LOB LO HIB} {
        side_pin $net left $width
    }
    foreach net {A B M BB AB} {
        side_pin $net right $width
    }
    draw_tracks
    fix_outline $width $height
}

# MDAC1
# The N side mirrors the P side about the array, so every level of a side is given as a distance
# from its array edge.

proc mdac1_y {side distance} {
    return [expr {[dict get $side edge] + [dict get $side sign] * $distance}]
}

proc mdac1_rect {side layer x1 d1 x2 d2} {
    rect $layer $x1 [mdac1_y $side $d1] $x2 [mdac1_y $side $d2]
}

proc mdac1_via {side level x distance args} {
    via $level $x [mdac1_y $side $distance] {*}$args
}

proc mdac1_label {side name layer x1 d1 x2 d2} {
    net_label $name $layer $x1 [mdac1_y $side $d1] $x2 [mdac1_y $side $d2]
}

# Guard-ringed transistor, its ring tied to the rail or the supply line of its body net
proc mdac1_fet {side name model w l nf x distance {tie 1}} {
    set y [mdac1_y $side $distance]
    transistor $name $model $x [expr {$y - $w / 2.0}] $w $l $nf both \
        {guard 1 viagb 100 viagt 100 viagl 50 viagr 50}

    # The generator's gate pads alone fail the metal1 area rule, so both ends get a bar.
    set reach [expr {max(($nf / 2.0 - 0.5) * ($l + 0.29) + 0.155, 0.19)}]
    lassign [device $name poly] y1 y2
    foreach y_pad [list [expr {$y1 + 0.085}] [expr {$y2 - 0.085}]] {
        hwire m1 $y_pad [expr {$x - $reach}] [expr {$x + $reach}] 0.23
    }
    if {!$tie} {
        return
    }
    lassign [device $name outline] left bottom right top
    set ring_x [expr {($right - $left) / 2.0 - 0.265}]
    set ring_y [expr {($top - $bottom) / 2.0 - 0.265}]
    set body [expr {[string match pfet* $model] ? "VDD" : "VSS"}]
    if {$body eq [dict get $side rail_net]} {
        mdac1_rect $side m1 [expr {$x - $ring_x}] [expr {$distance + $ring_y - 0.1}] \
            [expr {$x + $ring_x}] [expr {[dict get $side rail] + 0.1}]
    } elseif {$body eq [dict get $side line_net]} {
        mdac1_rect $side m1 [expr {$x - $ring_x}] [expr {[dict get $side line] - 0.1}] \
            [expr {$x + $ring_x}] [expr {$distance - $ring_y + 0.1}]
    }
}

# Column via with a metal2 run
proc mdac1_tap {side name k distance x_to} {
    set x [column $name $k]
    mdac1_via $side 1 $x $distance {0.32 0.38} {0.38 0.38}
    mdac1_rect $side m2 $x [expr {$distance - 0.2}] $x_to [expr {$distance + 0.2}]
}

# Gate via at the end away from the array (1) or towards it (-1), returned as a distance
proc mdac1_gate {side name end} {
    set sign [dict get $side sign]
    lassign [device $name poly] y1 y2
    set y [expr {$end * $sign > 0 ? $y2 - 0.085 : $y1 + 0.085}]
    set distance [expr {($y - [dict get $side edge]) * $sign}]
    mdac1_via $side 1 [device $name x] $distance {0.38 0.26} {0.38 0.38}
    return $distance
}

proc mdac1_side {side} {
    set width [dict get $side width]
    set line [dict get $side line]
    set rail [dict get $side rail]
    set row 16.3

    # SHIELDS AND BUSES
    # The inner VSS shield keeps the summing-node wire apart from the bottom-plate buses.
    foreach {d1 d2} {1.8 2.3 5.2 5.7} {
        mdac1_rect $side m1 1.6 $d1 72.7 $d2
        mdac1_via $side 1 2.1 [expr {($d1 + $d2) / 2}] {0.38 0.38} {0.38 0.38}
    }
    mdac1_rect $side m1 0.5 2.9 [dict get $side t1_end] 3.4
    mdac1_rect $side m1 0.5 4.1 56.5 4.6
    foreach {net d1 d2} [list [dict get $side t1] 2.9 3.4 [dict get $side tp] 4.1 4.6] {
        mdac1_rect $side m2 0 $d1 1.2 $d2
        mdac1_via $side 1 0.85 [expr {($d1 + $d2) / 2}] {0.38 0.38} {0.38 0.38}
        mdac1_label $side $net m2 0 $d1 1.2 $d2
    }

    # CONTROL LINES
    foreach {net d1 x_end} [dict get $side lines] {
        set trunk [dict get $side trunks $net]
        mdac1_rect $side m1 [expr {$trunk - 0.2}] $d1 $x_end [expr {$d1 + 0.4}]
        mdac1_via $side 1 $trunk [expr {$d1 + 0.2}] {0.38 0.38} {0.38 0.38}
        set centre($net) [expr {$d1 + 0.2}]
    }

    # SUPPLY LINE
    set line_trunk [expr {[dict get $side line_net] eq "VSS" ? 2.1 : 3.5}]
    mdac1_rect $side m1 [expr {$line_trunk - 0.5}] $line 65.0 [expr {$line + 0.5}]
    mdac1_via $side 1 $line_trunk [expr {$line + 0.25}] {0.38 0.38} {0.38 0.38}

    # DAC SWITCHES
    # Reference left, T1 right
    set dac [list \
        [dict get $side rp_name] pfet_01v8_lvt 5 0.35 19.5 VREFP [dict get $side rp_gate] \
        [dict get $side rn_name] nfet_01v8 2 0.15 24.0 VREFN [dict get $side rn_gate] \
        [dict get $side rc_name] nfet_01v8_lvt 2.5 0.35 28.5 VCM M]
    foreach {name model w l x ref gate} $dac {
        mdac1_fet $side $name $model $w $l 1 $x $row
        lassign [device $name outline] left - right
        set x_ref [expr {$left + 0.265 - 0.6}]
        set x_t1 [expr {$right - 0.265 + 0.6}]
        set d_outer [expr {$row + $w / 4.0}]
        set d_inner [expr {$row - $w / 4.0}]
        mdac1_tap $side $name 0 $d_outer [expr {$x_ref - 0.2}]
        mdac1_rect $side m2 [expr {$x_ref - 0.2}] $centre($ref) [expr {$x_ref + 0.2}] [expr {$d_outer + 0.2}]
        mdac1_via $side 1 $x_ref $centre($ref) {0.38 0.38} {0.38 0.38}
        mdac1_tap $side $name 1 $d_inner [expr {$x_t1 + 0.2}]
        mdac1_rect $side m2 [expr {$x_t1 - 0.2}] 3.15 [expr {$x_t1 + 0.2}] [expr {$d_inner + 0.2}]
        mdac1_via $side 1 $x_t1 3.15 {0.38 0.38} {0.38 0.38}
        if {$gate eq "M"} {
            set pad [mdac1_gate $side $name -1]
            mdac1_rect $side m2 [expr {$x - 0.19}] $centre(M) [expr {$x + 0.19}] $pad
            mdac1_via $side 1 $x $centre(M) {0.38 0.38} {0.38 0.38}
        } else {
            set pad [mdac1_gate $side $name 1]
            mdac1_rect $side m2 [expr {$x - 0.19}] $pad [expr {$x + 0.19}] [expr {$rail + 1.2}]
            mdac1_label $side $gate m2 [expr {$x - 0.19}] [expr {$rail + 0.7}] [expr {$x + 0.19}] [expr {$rail + 1.2}]
        }
    }

    # FLIP SWITCH
    # C2 plate on even columns, output on odd
    set fn [dict get $side fn_name]
    set fp [dict get $side fp_name]
    mdac1_fet $side $fn nfet_01v8_lvt 5 0.35 2 58.0 $row
    mdac1_fet $side $fp pfet_01v8_lvt 5 0.35 4 63.0 $row
    set d_tp [expr {$row - 1.25}]
    set d_out [expr {$row + 1.25}]
    mdac1_rect $side m2 56.0 [expr {$d_tp - 0.2}] [expr {[column $fp 4] + 0.19}] [expr {$d_tp + 0.2}]
    mdac1_rect $side m2 [expr {[column $fn 1] - 0.19}] [expr {$d_out - 0.2}] $width [expr {$d_out + 0.2}]
    foreach {name columns} [list $fn {0 1 2} $fp {0 1 2 3 4}] {
        foreach k $columns {
            set distance [expr {$k % 2 == 0 ? $d_tp : $d_out}]
            mdac1_via $side 1 [column $name $k] $distance {0.32 0.38} {0.38 0.38}
        }
    }
    mdac1_rect $side m2 56.0 4.1 56.5 [expr {$d_tp + 0.2}]
    mdac1_via $side 1 56.25 4.35 {0.38 0.38} {0.38 0.38}
    foreach {name net} [list $fn P2 $fp P2B] {
        set x [device $name x]
        set pad [mdac1_gate $side $name -1]
        mdac1_rect $side m2 [expr {$x - 0.19}] $centre($net) [expr {$x + 0.19}] $pad
        mdac1_via $side 1 $x $centre($net) {0.38 0.38} {0.38 0.38}
    }
    mdac1_label $side [dict get $side out] m2 [expr {$width - 1.2}] [expr {$d_out - 0.2}] $width [expr {$d_out + 0.2}]

    # BOTTOM-PLATE SWITCH
    # Placed beside the array, so that the summing node reaches it on metal2 without crossing a
    # bus. Its ring is tied by the outer shield.
    set bot [dict get $side bot_name]
    mdac1_fet $side $bot nfet_01v8_lvt 5 0.35 1 73.5 4.6 0
    set x_vg [column $bot 0]
    mdac1_via $side 1 $x_vg 3.35 {0.32 0.38} {0.38 0.38}
    mdac1_rect $side m2 [expr {$x_vg - 0.19}] 0.8 [expr {$x_vg + 0.19}] 3.54
    mdac1_rect $side m2 71.3 0.8 $width 1.4
    mdac1_label $side [dict get $side vg] m2 [expr {$width - 1.2}] 0.8 $width 1.4
    mdac1_tap $side $bot 1 5.85 75.4
    mdac1_rect $side m2 75.0 5.65 75.4 10.0
    mdac1_rect $side m2 71.3 9.6 75.4 10.0
    mdac1_via $side 1 71.5 $centre(VCM) {0.38 0.38} {0.38 0.38}
    set pad [mdac1_gate $side $bot 1]
    mdac1_rect $side m2 73.31 [expr {$pad - 0.19}] 73.69 8.4
    mdac1_rect $side m2 71.3 8.0 73.69 8.4
    mdac1_via $side 1 71.5 $centre(P1E) {0.38 0.38} {0.38 0.38}
}

proc draw_mdac1 {} {
    cellname create mdac1
    load mdac1
    set width 77.0
    set x0 16.0
    set y0 21.6
    set pitch_x 9.3
    set pitch_y 10.76
    set array_top [expr {$y0 + 3 * $pitch_y + 8.76}]
    set height [expr {$array_top + $y0}]
    rails $width $height 1.2 net

    # ARRAY
    # Four columns of two units: N P P N, with C1 and C2 crossed in each column pair so that both
    # sides and both capacitors share one centroid. A ring of dummies surrounds them. Units are
    # rotated to put the bottom-plate contact strip north, which leaves the channels between
    # columns to the top-plate tracks.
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
        set centre_x($column) [expr {$x0 + 3.65 + $column * $pitch_x}]
    }
    for {set row 0} {$row < 4} {incr row} {
        set centre_y($row) [expr {$y0 + 4.38 + $row * $pitch_y}]
    }
    for {set column 0} {$column < 6} {incr column} {
        for {set row 0} {$row < 4} {incr row} {
            set x $centre_x($column)
            set y $centre_y($row)
            if {[info exists unit($column,$row)]} {
                set name [lindex $unit($column,$row) 0]
            } else {
                set name dummy_${column}_${row}
            }
            capacitor $name 6.9 $x $y 270

            # Every unit has the same top-plate stub west into its channel.
            if {[info exists unit($column,$row)]} {
                rect m4 [expr {$x - 4.95}] [expr {$y - 1.23}] [expr {$x - 2.955}] [expr {$y - 0.23}]
            } else {
                rect m4 [expr {$x - 1.5}] [expr {$y + 2.4}] [expr {$x + 1.5}] [expr {$y + 4.0}]
            }

            # Core bottom plates run on their own lane to the buses, P plates north and N plates
            # south. Dummy plates go down to a VSS line in the contact band.
            rect m2 [expr {$x - 3.05}] [expr {$y + 2.85}] [expr {$x - 2.45}] [expr {$y + 3.75}]
            via 2 [expr {$x - 2.75}] [expr {$y + 3.49}] {0.4 0.4} {0.4 0.4}
            if {![info exists unit($column,$row)]} {
                via 1 [expr {$x - 2.75}] [expr {$y + 3.05}] {0.38 0.38} {0.38 0.38}
                continue
            }
            lassign $unit($column,$row) name top bottom lane
            set lane_centre [expr {$x + [dict get $lane_x $lane]}]
            rect m2 [expr {$x - 2.45}] [expr {$y + 3.0}] [expr {$lane_centre + 0.25}] [expr {$y + 3.5}]
            if {$top eq "VGP"} {
                set end [expr {$array_top + ($bottom eq "T1P" ? 3.15 : 4.35)}]
                rect m2 [expr {$lane_centre - 0.25}] [expr {$y + 3.0}] [expr {$lane_centre + 0.25}] [expr {$end + 0.25}]
            } else {
                set end [expr {$y0 - ($bottom eq "T1N" ? 3.15 : 4.35)}]
                rect m2 [expr {$lane_centre - 0.25}] [expr {$end - 0.25}] [expr {$lane_centre + 0.25}] [expr {$y + 3.5}]
            }
            via 1 $lane_centre $end {0.38 0.38} {0.38 0.38}
        }
    }
    for {set row 0} {$row < 4} {incr row} {
        set y $centre_y($row)
        rect m1 1.6 [expr {$y + 2.85}] [expr {$centre_x(5) + 3.65}] [expr {$y + 3.25}]
        via 1 2.1 [expr {$y + 3.05}] {0.38 0.38} {0.38 0.38}
    }

    # TOP-PLATE TRACKS
    # P tracks leave the array upwards and N tracks downwards.
    set track_p [list [expr {$centre_x(2) - 4.95}] [expr {$centre_x(3) - 4.95}]]
    set track_n [list [expr {$centre_x(1) - 4.95}] [expr {$centre_x(4) - 4.95}]]
    foreach x $track_p {
        rect m4 $x [expr {$centre_y(1) - 1.23}] [expr {$x + 0.6}] [expr {$array_top + 1.4}]
    }
    foreach x $track_n {
        rect m4 $x [expr {$y0 - 1.4}] [expr {$x + 0.6}] [expr {$centre_y(2) - 0.23}]
    }
    rect m4 [lindex $track_p 0] [expr {$array_top + 0.8}] 71.75 [expr {$array_top + 1.4}]
    rect m4 [lindex $track_n 0] [expr {$y0 - 1.4}] 71.75 [expr {$y0 - 0.8}]
    stack 71.5 [expr {$array_top + 1.1}] 2 4
    stack 71.5 [expr {$y0 - 1.1}] 2 4

    # SWITCHES
    set trunks {P2B 4.8 P2 5.7 P1E 6.6 M 7.5 VCM 8.4 VREFN 9.3 VREFP 10.2}
    set lines {P2B 6.4 63.19 P2 7.2 58.19 P1E 8.0 71.7 M 8.8 28.69 VCM 9.6 71.7 VREFN 10.4 22.81 VREFP 11.2 18.41}
    set common [dict create width $width rail 20.4 line 12.0 trunks $trunks lines $lines]
    mdac1_side [dict merge $common [dict create edge $array_top sign 1 vg VGP t1 T1P tp TPP \
        out OUTP t1_end 47.2 rail_net VDD line_net VSS rp_name XMRPP rp_gate AB rn_name XMRNP \
        rn_gate B rc_name XMRCP fn_name XMFNP fp_name XMFPP bot_name XMBOTP]]
    mdac1_side [dict merge $common [dict create edge $y0 sign -1 vg VGN t1 T1N tp TPN \
        out OUTN t1_end 55.5 rail_net VSS line_net VDD rp_name XMRPN rp_gate BB rn_name XMRNN \
        rn_gate A rc_name XMRCN fn_name XMFNN fp_name XMFPN bot_name XMBOTN]]

    # TRUNKS
    # West trunks between the sides
    set y_lines [expr {$y0 - 11.6}]
    foreach {net x} $trunks {
        rect m2 [expr {$x - 0.2}] $y_lines [expr {$x + 0.2}] $height
        net_label $net m2 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }
    rect m2 1.6 0 2.6 [expr {$array_top + 12.5}]
    via 1 2.1 0.6 {0.38 0.38} {0.38 0.38}
    rect m2 3.0 [expr {$y0 - 12.5}] 4.0 $height
    via 1 3.5 [expr {$height - 0.6}] {0.38 0.38} {0.38 0.38}
}

# STAGE 1 ASSEMBLY
# Placements are kept, so that pins can be found in stage coordinates.

proc stage1_place {cell name x y {flip 0}} {
    global parts
    load $cell
    select top cell
    lassign [box_microns] x1 y1 x2 y2
    load stage1
    box values 0 0 0 0
    getcell $cell
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
    }
    set parts($name) [list $cell $x $y $x1 $y1 $x2 $y2 $flip]
    stage1_move $name $x $y
}

proc stage1_move {name x y} {
    global parts
    select cell $name
    move to [internal $x] [internal $y]
    select clear
    lset parts($name) 1 $x
    lset parts($name) 2 $y
}

proc stage1_size {name} {
    global parts
    lassign [lrange $parts($name) 3 6] left bottom right top
    return [list [expr {$right - $left}] [expr {$top - $bottom}]]
}

# Pin rectangle in stage coordinates
proc stage1_pin {name pin} {
    global parts
    lassign $parts($name) cell x y left bottom right top flip
    load $cell
    select top cell
    box values 0 0 0 0
    findlabel $pin
    lassign [box_microns] x1 y1 x2 y2
    load stage1
    if {$x1 == $x2} {
        error "no pin $pin in cell $cell"
    }
    if {$flip} {
        lassign [list [expr {$top - $y2}] [expr {$top - $y1}]] y1 y2
    } else {
        lassign [list [expr {$y1 - $bottom}] [expr {$y2 - $bottom}]] y1 y2
    }
    return [list [expr {$x + $x1 - $left}] [expr {$y + $y1}] [expr {$x + $x2 - $left}] [expr {$y + $y2}]]
}

proc stage1_pin_y {name pin} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Drop from an edge pin to a bus line
proc stage1_drop {name pin y_line} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set width [expr {max($x2 - $x1, 0.3)}]
    if {$y_line > $y2} {
        vwire m2 $x $y1 [expr {$y_line + 0.2}] $width
    } else {
        vwire m2 $x [expr {$y_line - 0.2}] $y2 $width
    }
    via 2 $x $y_line {0.3 0.4} {0.5 0.5}
    return $x
}

# Entry from a side pin up to a metal4 track
proc stage1_entry {name pin x_track} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$x_track > $x2} {
        hwire m2 $y $x1 [expr {$x_track + 0.2}] [expr {$y2 - $y1}]
    } else {
        hwire m2 $y [expr {$x_track - 0.2}] $x2 [expr {$y2 - $y1}]
    }
    via 2 $x_track $y {0.4 0.28} {0.5 0.5}
    via 3 $x_track $y
    return $y
}

# Metal4 wire over the span of a list of points
proc stage1_span {x points {below 0.25} {above 0.25}} {
    vwire m4 $x [expr {[tcl::mathfunc::min {*}$points] - $below}] [expr {[tcl::mathfunc::max {*}$points] + $above}] 0.4
}

# Rail extension tied to a strap
proc stage1_rail {name pin x_to x_strap} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    if {$x_to > $x2} {
        rect m1 $x1 $y1 $x_to $y2
    } else {
        rect m1 $x_to $y1 $x2 $y2
    }
    stack $x_strap [expr {($y1 + $y2) / 2.0}] 1 4
}

# PARTS
draw_ota1
draw_boot_switch
draw_comparator
draw_dac_logic
draw_mdac1
cellname create stage1
load stage1

# FLOORPLAN
# The MDAC sets the height. The N-side boot switch, the OTA and the lower comparator are mirrored
# top to bottom, so that every P net lies above its N partner and no pair has to cross. Each
# boot switch is moved until VOUT1 lines up with its T1 pin, and the OTA's input pair is centred
# between the MDAC's summing-node pins, which makes both summing-node wires equally long.
set boot_x 9.0
stage1_place boot_switch xbootp $boot_x 0
stage1_place boot_switch xbootn $boot_x 0 1
set boot_right [lindex [stage1_pin xbootp VOUT] 2]
set mdac_x [expr {$boot_right + 4.4}]
stage1_place mdac1 xmdac $mdac_x 17.0
set mdac_right [lindex [stage1_pin xmdac VGP] 2]
set mdac_top [lindex [stage1_pin xmdac VDD] 3]
foreach {name t1} {xbootp T1P xbootn T1N} {
    stage1_move $name $boot_x [expr {[stage1_pin_y xmdac $t1] - [stage1_pin_y $name VOUT1]}]
}

set ota_x [expr {$mdac_right + 6.0}]
stage1_place ota1 xota $ota_x 0 1
set y [expr {([stage1_pin_y xmdac VGP] + [stage1_pin_y xmdac VGN] - [stage1_pin_y xota INN] - [stage1_pin_y xota INP]) / 2.0}]
stage1_move xota $ota_x $y
set ota_right [lindex [stage1_pin xota OUTP] 2]

# Comparators 3 um either side of the outputs
set comparator_x [expr {$ota_right + 8.0}]
set out_mid [expr {([stage1_pin_y xota OUTP] + [stage1_pin_y xota OUTN]) / 2.0}]
stage1_place comparator xcmphi $comparator_x [expr {$out_mid + 3.0}]
set comparator_height [lindex [stage1_size xcmphi] 1]
stage1_place comparator xcmplo $comparator_x [expr {$out_mid - 3.0 - $comparator_height}] 1
set comparator_right [lindex [stage1_pin xcmphi Q] 2]
set dac_x [expr {$comparator_right + 9.5}]
stage1_place dac_logic xdac $dac_x 0
stage1_move xdac $dac_x [expr {$out_mid - [lindex [stage1_size xdac] 1] / 2.0}]
set dac_right [lindex [stage1_pin xdac A] 2]
set width [expr {$dac_right + 9.2}]
set height [expr {$mdac_top + 16.0}]

# SUPPLY GRID
# Metal3 rails run along both long edges and a metal4 strap pair stands in every channel. The
# parts' metal1 rails are extended into the channels beside them.
rect m3 0 0 $width 1.4
rect m3 0 1.7 $width 3.1
rect m3 0 [expr {$height - 3.1}] $width [expr {$height - 1.7}]
rect m3 0 [expr {$height - 1.4}] $width $height
net_label VSS m3 0 0 $width 1.4
net_label VDD m3 0 [expr {$height - 1.4}] $width $height
set straps [list 1.6 2.8 [expr {$boot_right + 1.0}] [expr {$boot_right + 3.4}] \
    [expr {$mdac_right + 3.7}] [expr {$mdac_right + 4.9}] [expr {$ota_right + 4.9}] [expr {$ota_right + 6.2}] \
    [expr {$comparator_right + 7.6}] [expr {$comparator_right + 8.8}] \
    [expr {$dac_right + 6.5}] [expr {$dac_right + 7.7}]]
foreach {vss vdd} $straps {
    vwire m4 $vss 0 $height 0.8
    vwire m4 $vdd 0 $height 0.8
    foreach y [list 0.7 [expr {$height - 2.4}]] {
        via 3 $vss $y {0.6 0.6} {0.6 0.6}
    }
    foreach y [list 2.4 [expr {$height - 0.7}]] {
        via 3 $vdd $y {0.6 0.6} {0.6 0.6}
    }
}
foreach {name channel} {
    xbootp 0 xbootn 0 xbootp 1 xbootn 1 xmdac 1 xmdac 2 xota 2 xota 3
    xcmphi 3 xcmplo 3 xdac 4 xdac 5
} {
    set vss [lindex $straps [expr {2 * $channel}]]
    set vdd [lindex $straps [expr {2 * $channel + 1}]]
    if {$vss < [lindex [stage1_pin $name VSS] 0]} {
        set x_to [expr {$vss - 0.4}]
    } else {
        set x_to [expr {$vdd + 0.4}]
    }
    stage1_rail $name VSS $x_to $vss
    stage1_rail $name VDD $x_to $vdd
}

# INPUTS
foreach {name port} {xbootp VINP xbootn VINN} {
    lassign [stage1_pin $name VIN] x1 y1 x2 y2
    rect m2 0 $y1 $x1 $y2
    net_label $port m2 0 $y1 0.8 $y2
}

# BOOT SWITCHES TO MDAC
# VOUT1 straight to T1, VOUT jogged to C2's plate
set jog_x [expr {$boot_right + 2.2}]
foreach {name t1 tp} {xbootp T1P TPP xbootn T1N TPN} {
    lassign [stage1_pin $name VOUT1] x1 y1 x2 y2
    rect m2 $x2 $y1 [lindex [stage1_pin xmdac $t1] 0] $y2
    lassign [stage1_pin $name VOUT] x1 y1 x2 y2
    lassign [stage1_pin xmdac $tp] mx1 my1 mx2 my2
    set y_out [expr {($y1 + $y2) / 2.0}]
    set y_tp [expr {($my1 + $my2) / 2.0}]
    rect m2 $x2 $y1 [expr {$jog_x + 0.15}] $y2
    vwire m2 $jog_x [expr {min($y_out, $y_tp) - 0.13}] [expr {max($y_out, $y_tp) + 0.13}] 0.3
    rect m2 [expr {$jog_x - 0.15}] $my1 $mx1 $my2
}

# SUMMING NODES
# Each runs alone on metal2 between the MDAC and the OTA. The output wires reach the MDAC 16 um
# above and below them.
set vg_x [expr {$mdac_right + 1.5}]
foreach {vg input} {VGP INN VGN INP} {
    lassign [stage1_pin xmdac $vg] x1 y1 x2 y2
    set y_mdac [expr {($y1 + $y2) / 2.0}]
    set y_ota [stage1_pin_y xota $input]
    rect m2 $x2 $y1 [expr {$vg_x + 0.2}] $y2
    vwire m2 $vg_x [expr {min($y_mdac, $y_ota) - 0.15}] [expr {max($y_mdac, $y_ota) + 0.15}] 0.4
    hwire m2 $y_ota [expr {$vg_x - 0.2}] [lindex [stage1_pin xota $input] 0] 0.3
}

# OUTPUTS
# Metal4 tracks beside the OTA carry the outputs to both comparators. OUTP returns to the MDAC
# over the OTA and OUTN under it, each with a VSS shield between it and the control lines.
set track_outn [expr {$ota_right + 1.0}]
set track_outp [expr {$ota_right + 1.9}]
set track_tap3 [expr {$ota_right + 2.8}]
set track_tap5 [expr {$ota_right + 3.7}]
set outp_x [expr {$mdac_right + 1.0}]
set outn_x [expr {$mdac_right + 2.5}]
set shield_west [lindex $straps 4]
set shield_east [lindex $straps 6]
set y_outp [stage1_pin_y xmdac OUTP]
set y_outn_return 16.2
set ys [list [stage1_entry xota OUTP $track_outp] [stage1_entry xcmphi INP $track_outp] \
    [stage1_entry xcmplo INP $track_outp]]
vwire m4 $track_outp [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$y_outp + 0.25}] 0.4
via 3 $track_outp $y_outp
hwire m3 $y_outp $outp_x $track_outp 0.4
via 2 $outp_x $y_outp {0.4 0.4} {0.5 0.5}
rect m2 [lindex [stage1_pin xmdac OUTP] 2] [expr {$y_outp - 0.2}] [expr {$outp_x + 0.2}] [expr {$y_outp + 0.2}]
net_label OUTP m4 [expr {$track_outp - 0.2}] [expr {$y_outp - 10.0}] [expr {$track_outp + 0.2}] [expr {$y_outp - 9.0}]

set ys [list [stage1_entry xota OUTN $track_outn] [stage1_entry xcmphi INN $track_outn] \
    [stage1_entry xcmplo INN $track_outn]]
vwire m4 $track_outn [expr {$y_outn_return - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.4
via 3 $track_outn $y_outn_return
hwire m3 $y_outn_return $outn_x $track_outn 0.4
via 2 $outn_x $y_outn_return {0.4 0.4} {0.5 0.5}
lassign [stage1_pin xmdac OUTN] x1 y1 x2 y2
vwire m2 $outn_x [expr {$y_outn_return - 0.2}] [expr {($y1 + $y2) / 2.0 + 0.2}] 0.4
rect m2 $x2 $y1 [expr {$outn_x + 0.2}] $y2
net_label OUTN m4 [expr {$track_outn - 0.2}] [expr {$y_outn_return + 9.0}] [expr {$track_outn + 0.2}] [expr {$y_outn_return + 10.0}]

foreach y [list [expr {$y_outp + 1.0}] [expr {$y_outn_return - 1.0}]] {
    hwire m3 $y $outp_x [expr {$shield_east + 0.4}] 0.4
    via 3 $shield_west $y
    via 3 $shield_east $y
}

# REFERENCES
# The comparators take the taps crossed, so each tap feeds REFN of one and REFP of the other.
foreach {port track hi lo} [list TAP3 $track_tap3 REFN REFP TAP5 $track_tap5 REFP REFN] {
    set ys [list [stage1_entry xcmphi $hi $track] [stage1_entry xcmplo $lo $track]]
    vwire m4 $track [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] $height 0.4
    net_label $port m4 [expr {$track - 0.2}] [expr {$height - 0.8}] [expr {$track + 0.2}] $height
}

# COMPARATORS TO DAC LOGIC
# One metal4 track per net. The decisions continue to the nearer long edge as stage outputs.
set order {VH D1H D1HB PH VL D1L D1LB}
foreach net $order {
    set decision($net) [expr {$comparator_right + 1.0 + 0.9 * [lsearch $order $net]}]
}
foreach {net source pin sink edge} {
    VH xcmphi VALID VH {}   D1H xcmphi Q HI top   D1HB xcmphi QB HIB top
    VL xcmplo VALID VL {}   D1L xcmplo Q LO bottom   D1LB xcmplo QB LOB bottom
} {
    set x $decision($net)
    set ys [list [stage1_entry $source $pin $x] [stage1_entry xdac $sink $x]]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$edge eq "top"} {
        set y2 $height
        net_label $net m4 [expr {$x - 0.2}] [expr {$height - 0.8}] [expr {$x + 0.2}] $height
    } elseif {$edge eq "bottom"} {
        set y1 0
        net_label $net m4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.8
    }
    vwire m4 $x $y1 $y2 0.4
}

# DAC CONTROLS
# AB, B and M go to the upper bus, A and BB to the lower one
set controls {AB B M A BB P2D}
foreach net $controls {
    set control($net) [expr {$dac_right + 1.0 + 0.9 * [lsearch $controls $net]}]
}
foreach net {AB B M A BB} {
    set control_y($net) [stage1_entry xdac $net $control($net)]
}

# CONTROL BUSES
# Metal3 lines above and below the parts, with metal2 drops to the pins. Nets on both buses are
# linked at the west edge, and P2D at the east edge.
set upper {P2B P2 P1E M VCM VREFN VREFP AB B P1 P1B P2D}
set lower {P2D IB VCM P2EB P2E P2B P2 P1B P1 BB A}
foreach net $upper {
    track upper,$net [expr {$mdac_top + 1.0 + [lsearch $upper $net]}] m3 0.4 0.25
}
foreach net $lower {
    track lower,$net [expr {4.2 + [lsearch $lower $net]}] m3 0.4 0.25
}
foreach {name pin net} {
    xmdac P2B P2B xmdac P2 P2 xmdac P1E P1E xmdac M M xmdac VCM VCM xmdac VREFN VREFN
    xmdac VREFP VREFP xmdac AB AB xmdac B B xbootp CK P1 xbootp CKB P1B xcmphi CK P2D
} {
    reach upper,$net [stage1_drop $name $pin [track_y upper,$net]]
}
foreach {name pin net} {
    xmdac A A xmdac BB BB xbootn CK P1 xbootn CKB P1B xota VCM VCM xota IB IB
    xota PS P1 xota PA P2 xota PAE P2E xota PSB P1B xota PAB P2B xota PAEB P2EB xcmplo CK P2D
} {
    reach lower,$net [stage1_drop $name $pin [track_y lower,$net]]
}

foreach {net x} [list P2B 4.2 P2 5.1 VCM 6.0 P1 6.9 P1B 7.8 P2D $control(P2D)] {
    stage1_span $x [list [track_y lower,$net] [track_y upper,$net]]
    foreach bus {upper lower} {
        via 3 $x [track_y $bus,$net]
        reach $bus,$net $x
    }
}
foreach net {AB B M} {
    stage1_span $control($net) [list $control_y($net) [track_y upper,$net]]
    via 3 $control($net) [track_y upper,$net]
    reach upper,$net $control($net)
}
foreach net {A BB} {
    stage1_span $control($net) [list [track_y lower,$net] $control_y($net)]
    via 3 $control($net) [track_y lower,$net]
    reach lower,$net $control($net)
}
stage1_span $decision(PH) [list [stage1_entry xdac PH $decision(PH)] [track_y upper,P2]]
via 3 $decision(PH) [track_y upper,P2]
reach upper,P2 $decision(PH)

# Port labels at the west edge
foreach {bus nets} {upper {P2B P2 P1E VCM VREFN VREFP P1 P1B P2D} lower {IB P2EB P2E}} {
    foreach net $nets {
        set y [track_y $bus,$net]
        reach $bus,$net 0.5
        net_label $net m3 0.3 [expr {$y - 0.2}] 1.3 [expr {$y + 0.2}]
    }
}
draw_tracks

# OUTPUT FILES
load ota1
gds write ota1.gds
load stage1
gds write stage1.gds
quit -noprompt
