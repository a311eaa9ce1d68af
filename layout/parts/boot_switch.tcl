# GEOMETRY HELPERS

proc boot_switch_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Snap to the 5 nm grid
proc boot_switch_round {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Via1 needs 0.03 um more metal on one axis, which is painted along each wire.
proc boot_switch_via1 {x y {m1dir v} {m2dir v}} {
    boot_switch_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} dir [list $m1dir $m2dir] {
        set dx [expr {$dir eq "h" ? 0.16 : 0.13}]
        set dy [expr {$dir eq "h" ? 0.13 : 0.16}]
        boot_switch_rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc boot_switch_mcon {x y} {
    boot_switch_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    boot_switch_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# DEVICES

# Layer extent in a device cell
proc boot_switch_measure {cell layer} {
    load $cell
    select top cell
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    set scale [cif scale out]
    set result {}
    foreach value $bbox {
        lappend result [expr {$value * $scale}]
    }
    return $result
}

# Kit transistor placed by its diffusion
# The generator takes w as the width of one finger, so a device of total width W
# with nf fingers is drawn with w = W / nf.
proc boot_switch_device {parent name model x ybot w l nf gate} {
    global boot_switch_devices
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set top [expr {$gate ne "bottom"}]
    set bottom [expr {$gate ne "top"}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 \
        topc $top botc $bottom viagate 0]
    lassign [boot_switch_measure $cell ${type}diff] dx1 dy1 dx2 dy2
    lassign [boot_switch_measure $cell ${type}diffc] cx1 cy1 cx2 cy2
    lassign [boot_switch_measure $cell polycont] px1 py1 px2 py2
    load $parent
    set ox [boot_switch_round [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [boot_switch_round [expr {$ybot - $dy1}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    identify $name

    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [boot_switch_round [expr {$ox + $cx1 + 0.085 + $i * $pitch}]]
    }
    set ylo [boot_switch_round [expr {$oy + $dy1}]]
    set yhi [boot_switch_round [expr {$oy + $dy2}]]
    # Short fingers get their poly contacts on alternate sides, whatever was asked.
    set alternate [expr {$py1 < $dy1 && $py2 > $dy2}]
    set gates {}
    for {set i 0} {$i < $nf} {incr i} {
        set gx [expr {([lindex $sd $i] + [lindex $sd [expr {$i + 1}]]) / 2.0}]
        if {$alternate} {
            set side [expr {$i % 2 == 0 ? "bottom" : "top"}]
        } else {
            set side [expr {$py1 > $dy2 - 0.01 ? "top" : "bottom"}]
        }
        if {$side eq "top"} {
            lappend gates [list $gx [expr {$oy + $py2 - 0.17}] [expr {$oy + $py2}]]
        } else {
            lappend gates [list $gx [expr {$oy + $py1}] [expr {$oy + $py1 + 0.17}]]
        }
    }
    set boot_switch_devices($name,sd) $sd
    set boot_switch_devices($name,ylo) $ylo
    set boot_switch_devices($name,yhi) $yhi
    set boot_switch_devices($name,ymid) [expr {($ylo + $yhi) / 2.0}]
    set boot_switch_devices($name,gates) $gates
}

proc boot_switch_sdx {name index} {
    global boot_switch_devices
    return [lindex $boot_switch_devices($name,sd) $index]
}

# WIRING HELPERS

proc boot_switch_track {net y} {
    global boot_switch_tracks boot_switch_spans
    set boot_switch_tracks($net) $y
    set boot_switch_spans($net) {}
}

proc boot_switch_reach {net x} {
    global boot_switch_spans
    lappend boot_switch_spans($net) $x
}

proc boot_switch_draw_tracks {} {
    global boot_switch_tracks boot_switch_spans
    foreach net [array names boot_switch_tracks] {
        if {[llength $boot_switch_spans($net)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$boot_switch_spans($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$boot_switch_spans($net)] + 0.2}]
        set y $boot_switch_tracks($net)
        boot_switch_rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}

# Contact to track on metal2
proc boot_switch_riser {name index net} {
    global boot_switch_devices boot_switch_tracks
    set x [boot_switch_sdx $name $index]
    set ypad $boot_switch_devices($name,ymid)
    set y $boot_switch_tracks($net)
    boot_switch_via1 $x $ypad v v
    boot_switch_via1 $x $y h v
    boot_switch_rect metal2 [expr {$x - 0.13}] [expr {min($y, $ypad) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y, $ypad) + 0.16}]
    boot_switch_reach $net $x
}

# Contact to rail on metal1
proc boot_switch_drop {name index y} {
    global boot_switch_devices
    set x [boot_switch_sdx $name $index]
    set ymid $boot_switch_devices($name,ymid)
    boot_switch_rect metal1 [expr {$x - 0.115}] [expr {min($y, $ymid)}] [expr {$x + 0.115}] \
        [expr {max($y, $ymid)}]
}

# Gate to track on local interconnect
proc boot_switch_gate {name net {fingers ""}} {
    global boot_switch_devices boot_switch_tracks
    set gates $boot_switch_devices($name,gates)
    if {$fingers ne ""} {
        set gates [lmap i $fingers {lindex $gates $i}]
    }
    lassign [lindex $gates 0] gx1 gy1 gy2
    lassign [lindex $gates end] gx2
    if {[llength $gates] > 1} {
        boot_switch_rect locali [expr {$gx1 - 0.085}] $gy1 [expr {$gx2 + 0.085}] $gy2
    }
    set x [expr {($gx1 + $gx2) / 2.0}]
    set y $boot_switch_tracks($net)
    boot_switch_rect locali [expr {$x - 0.085}] [expr {min($y - 0.085, $gy1)}] \
        [expr {$x + 0.085}] [expr {max($y + 0.085, $gy2)}]
    boot_switch_mcon $x $y
    boot_switch_reach $net $x
}

# Short fingers have their gate contacts on alternate sides, so a loop of local
# interconnect around one end of the device joins them.
proc boot_switch_gate_loop {name side} {
    global boot_switch_devices
    lassign [lindex $boot_switch_devices($name,gates) 0] xb yb1 yb2
    lassign [lindex $boot_switch_devices($name,gates) 1] xt yt1 yt2
    if {$side eq "right"} {
        set xl [expr {[lindex $boot_switch_devices($name,sd) end] + 0.255}]
        set xr [expr {$xl + 0.17}]
        boot_switch_rect locali [expr {$xb - 0.085}] $yb1 $xr $yb2
        boot_switch_rect locali [expr {$xt - 0.085}] $yt1 $xr $yt2
    } else {
        set xr [expr {[lindex $boot_switch_devices($name,sd) 0] - 0.255}]
        set xl [expr {$xr - 0.17}]
        boot_switch_rect locali $xl $yb1 [expr {$xb + 0.085}] $yb2
        boot_switch_rect locali $xl $yt1 [expr {$xt + 0.085}] $yt2
    }
    boot_switch_rect locali $xl $yb1 $xr $yt2
}

# Strap between neighbouring contacts
proc boot_switch_strap {nameA indexA nameB indexB} {
    global boot_switch_devices
    set xa [boot_switch_sdx $nameA $indexA]
    set xb [boot_switch_sdx $nameB $indexB]
    set y1 [expr {max($boot_switch_devices($nameA,ylo), $boot_switch_devices($nameB,ylo))}]
    set y2 [expr {min($boot_switch_devices($nameA,yhi), $boot_switch_devices($nameB,yhi))}]
    set y [expr {($y1 + $y2) / 2.0}]
    boot_switch_rect metal1 [expr {min($xa, $xb)}] [expr {$y - 0.115}] [expr {max($xa, $xb)}] \
        [expr {$y + 0.115}]
}

# PINS

proc boot_switch_label {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# Side pin onto its track
proc boot_switch_side_pin {net side width} {
    global boot_switch_tracks
    set y $boot_switch_tracks($net)
    if {$side eq "left"} {
        set x1 0.0
        set x2 0.8
        set xv 0.55
    } else {
        set x1 [expr {$width - 0.8}]
        set x2 $width
        set xv [expr {$width - 0.55}]
    }
    boot_switch_rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    boot_switch_via1 $xv $y h h
    boot_switch_reach $net $xv
    boot_switch_label $net metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# Top or bottom pin onto its track
proc boot_switch_edge_pin {net side x height} {
    global boot_switch_tracks
    set y $boot_switch_tracks($net)
    set yedge [expr {$side eq "top" ? $height : 0.0}]
    boot_switch_via1 $x $y h v
    boot_switch_rect metal2 [expr {$x - 0.13}] [expr {min($y, $yedge)}] [expr {$x + 0.13}] \
        [expr {max($y, $yedge)}]
    boot_switch_reach $net $x
    if {$side eq "top"} {
        boot_switch_label $net metal2 [expr {$x - 0.13}] [expr {$height - 0.6}] \
            [expr {$x + 0.13}] $height
    } else {
        boot_switch_label $net metal2 [expr {$x - 0.13}] 0.0 [expr {$x + 0.13}] 0.6
    }
}

# RAILS AND TAPS

proc boot_switch_rails {width height {ntap 1}} {
    boot_switch_rect metal1 0 0 $width 1.0
    boot_switch_rect metal1 0 [expr {$height - 1.0}] $width $height
    boot_switch_tap psubdiff psubdiffcont 0.3 0.5 [expr {$width - 0.3}]
    if {$ntap} {
        boot_switch_tap nsubdiff nsubdiffcont 0.3 [expr {$height - 0.5}] [expr {$width - 0.3}]
    }
    boot_switch_label VSS metal1 0 0 $width 1.0
    boot_switch_label VDD metal1 0 [expr {$height - 1.0}] $width $height
}

proc boot_switch_tap {diff contact x1 y x2} {
    boot_switch_rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    boot_switch_rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] \
        [expr {$y + 0.085}]
    boot_switch_rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    boot_switch_rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    boot_switch_rect metal1 [expr {$x1 + 0.06}] [expr {$y - 0.16}] [expr {$x2 - 0.06}] [expr {$y + 0.16}]
}

proc draw_boot_switch {} {
    # Cell boot_switch, 13.6 um wide and 13.8 um high, lower-left corner at (0, 0).
    # Pins (x, y in um, layer):
    #   VIN    left edge,   x 0.0 to 0.8,    y 5.94   met2
    #   VOUT   right edge,  x 12.8 to 13.6,  y 5.52   met2
    #   VOUT1  right edge,  x 12.8 to 13.6,  y 5.10   met2
    #   CK     top edge,    x 2.0,           y 13.8   met2
    #   CKB    top edge,    x 3.3,           y 13.8   met2
    #   VSS    bottom rail, y 0.0 to 1.0              met1
    #   VDD    top rail,    y 12.8 to 13.8            met1
    # Metal3 and metal4 hold only the bootstrap capacitor (x 2.2 to 12.4, y 1.1 to 12.9)
    # and its top-plate connection (x 0.4 to 2.8, y 7.7 to 9.3).
    global boot_switch_tracks boot_switch_spans boot_switch_devices
    array unset boot_switch_tracks
    array unset boot_switch_spans
    array unset boot_switch_devices
    set width 13.6
    set height 13.8
    cellname create boot_switch
    load boot_switch
    boot_switch_rails $width $height 0

    # NMOS ROW
    set ybot 1.4
    boot_switch_device boot_switch MON sky130_fd_pr__nfet_01v8 1.5 $ybot 0.84 0.15 1 top
    boot_switch_device boot_switch MBOT sky130_fd_pr__nfet_01v8 2.7 $ybot 1 0.15 1 top
    boot_switch_device boot_switch MOFF sky130_fd_pr__nfet_01v8 3.9 $ybot 1 0.15 1 top
    boot_switch_device boot_switch MPROT sky130_fd_pr__nfet_01v8 5.1 $ybot 1 0.15 1 top
    boot_switch_device boot_switch MIN sky130_fd_pr__nfet_01v8 6.3 $ybot 1 0.15 1 top
    boot_switch_device boot_switch MS sky130_fd_pr__nfet_01v8 7.8 $ybot 3 0.15 2 top
    boot_switch_device boot_switch MS1 sky130_fd_pr__nfet_01v8 9.3 $ybot 2 0.15 1 top

    # PMOS ROW
    # These bodies sit on TOP, so the row has a well of its own, tapped to TOP and
    # kept 1.3 um inside the cell edges to stay clear of any neighbouring well.
    set ytop 11.5
    boot_switch_device boot_switch MTOP sky130_fd_pr__pfet_01v8 6.3 [expr {$ytop - 1}] 1 0.15 1 bottom
    boot_switch_device boot_switch MPASS sky130_fd_pr__pfet_01v8 7.6 [expr {$ytop - 2}] 2 0.15 1 bottom
    boot_switch_device boot_switch MHOLD sky130_fd_pr__pfet_01v8 8.9 \
        [expr {$ytop - 0.42}] 0.42 0.3 1 bottom
    boot_switch_rect nwell 5.7 9.0 9.8 12.5
    boot_switch_tap nsubdiff nsubdiffcont 7.0 12.05 9.6
    boot_switch_drop MPASS 0 12.05
    boot_switch_drop MHOLD 0 12.05

    # TRACKS
    foreach {net y} {VOUT1 5.10 VOUT 5.52 VIN 5.94 BOT 6.36 CKB 6.78 CK 7.20 GATE 7.62 NPASS 8.04
            TOP 8.46 VDDTIE 8.88} {
        boot_switch_track $net $y
    }

    # CLOCKED DEVICES
    boot_switch_riser MON 0 NPASS
    boot_switch_strap MON 1 MBOT 0
    boot_switch_riser MBOT 0 BOT
    boot_switch_drop MBOT 1 1.0
    boot_switch_drop MOFF 0 1.0
    boot_switch_strap MOFF 1 MPROT 0
    boot_switch_riser MPROT 1 GATE
    boot_switch_gate MON CK
    boot_switch_gate MBOT CKB
    boot_switch_gate MOFF CKB

    # The protection device holds its gate at VDD through a metal2 tie to the top rail.
    boot_switch_gate MPROT VDDTIE
    boot_switch_via1 5.5 8.88 h v
    boot_switch_reach VDDTIE 5.5
    boot_switch_via1 5.5 13.3 h v
    boot_switch_rect metal2 5.37 8.72 5.63 13.46

    # SWITCHES
    boot_switch_riser MIN 0 BOT
    boot_switch_strap MIN 1 MS 0
    boot_switch_riser MIN 1 VIN
    boot_switch_riser MS1 0 VIN
    boot_switch_riser MS 1 VOUT
    boot_switch_strap MS 2 MS1 0
    boot_switch_riser MS1 1 VOUT1
    boot_switch_gate MIN GATE
    boot_switch_gate_loop MS right
    boot_switch_gate MS GATE 1
    boot_switch_gate MS1 GATE

    # BOOST DEVICES
    boot_switch_drop MTOP 0 [expr {$height - 1.0}]
    boot_switch_riser MTOP 1 TOP
    boot_switch_riser MPASS 0 TOP
    boot_switch_riser MPASS 1 GATE
    boot_switch_riser MHOLD 1 NPASS
    boot_switch_gate MTOP GATE
    boot_switch_gate MPASS NPASS
    boot_switch_gate MHOLD GATE

    # BOOTSTRAP CAPACITOR
    # Rotated so that the generator's bottom-plate strip lies along the lower edge. The
    # capacitor stays 1.34 um inside the right edge, so that metal3 of the neighbour on
    # that side cannot come within the capm.11 spacing of it.
    set cx 7.3
    set cy 7.0
    set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 9.85 l 9.85]
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cap 90 child 0 0 parent ${cx}um ${cy}um
    identify CB

    # Bottom plate down onto the BOT riser of MBOT, between the capacitor and the
    # generator's plate contact.
    set xbot [boot_switch_sdx MBOT 0]
    boot_switch_rect via2 [expr {$xbot - 0.14}] 1.95 [expr {$xbot + 0.14}] 2.23
    boot_switch_rect metal2 [expr {$xbot - 0.14}] 1.9 [expr {$xbot + 0.14}] 2.28

    # Top plate out on metal4 to a metal3 landing 1.34 um clear of the capacitor.
    boot_switch_rect metal4 0.4 8.7 [expr {$cx - 4.5}] 9.3
    boot_switch_rect metal3 0.4 7.7 1.0 9.3
    boot_switch_rect via3 0.54 8.84 0.86 9.16
    boot_switch_rect via2 0.56 7.86 0.84 8.14
    boot_switch_rect metal2 0.56 7.81 0.84 8.62
    boot_switch_via1 0.7 8.46 h v
    boot_switch_reach TOP 0.7

    # PINS
    boot_switch_side_pin VIN left $width
    boot_switch_side_pin VOUT right $width
    boot_switch_side_pin VOUT1 right $width
    boot_switch_edge_pin CK top 2.0 $height
    boot_switch_edge_pin CKB top 3.3 $height
    boot_switch_draw_tracks
    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
}
