# GEOMETRY HELPERS

proc dac_logic_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Snap to the 5 nm grid
proc dac_logic_round {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Via1 needs 0.03 um more metal on one axis, which is painted along each wire.
proc dac_logic_via1 {x y {m1dir v} {m2dir v}} {
    dac_logic_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} dir [list $m1dir $m2dir] {
        set dx [expr {$dir eq "h" ? 0.16 : 0.13}]
        set dy [expr {$dir eq "h" ? 0.13 : 0.16}]
        dac_logic_rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc dac_logic_mcon {x y} {
    dac_logic_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dac_logic_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# DEVICES

# Layer extent in a device cell
proc dac_logic_measure {cell layer} {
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
proc dac_logic_device {parent name model x ybot w l nf gate} {
    global dac_logic_devices
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set top [expr {$gate ne "bottom"}]
    set bottom [expr {$gate ne "top"}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 \
        topc $top botc $bottom viagate 0]
    lassign [dac_logic_measure $cell ${type}diff] dx1 dy1 dx2 dy2
    lassign [dac_logic_measure $cell ${type}diffc] cx1 cy1 cx2 cy2
    lassign [dac_logic_measure $cell polycont] px1 py1 px2 py2
    load $parent
    set ox [dac_logic_round [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [dac_logic_round [expr {$ybot - $dy1}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    identify $name

    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [dac_logic_round [expr {$ox + $cx1 + 0.085 + $i * $pitch}]]
    }
    set ylo [dac_logic_round [expr {$oy + $dy1}]]
    set yhi [dac_logic_round [expr {$oy + $dy2}]]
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
    set dac_logic_devices($name,sd) $sd
    set dac_logic_devices($name,ylo) $ylo
    set dac_logic_devices($name,yhi) $yhi
    set dac_logic_devices($name,ymid) [expr {($ylo + $yhi) / 2.0}]
    set dac_logic_devices($name,gates) $gates
}

proc dac_logic_sdx {name index} {
    global dac_logic_devices
    return [lindex $dac_logic_devices($name,sd) $index]
}

# WIRING HELPERS

proc dac_logic_track {net y} {
    global dac_logic_tracks dac_logic_spans
    set dac_logic_tracks($net) $y
    set dac_logic_spans($net) {}
}

proc dac_logic_reach {net x} {
    global dac_logic_spans
    lappend dac_logic_spans($net) $x
}

proc dac_logic_draw_tracks {} {
    global dac_logic_tracks dac_logic_spans
    foreach net [array names dac_logic_tracks] {
        if {[llength $dac_logic_spans($net)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$dac_logic_spans($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$dac_logic_spans($net)] + 0.2}]
        set y $dac_logic_tracks($net)
        dac_logic_rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}

# Contact to track on metal2
proc dac_logic_riser {name index net} {
    global dac_logic_devices dac_logic_tracks
    set x [dac_logic_sdx $name $index]
    set ypad $dac_logic_devices($name,ymid)
    set y $dac_logic_tracks($net)
    dac_logic_via1 $x $ypad v v
    dac_logic_via1 $x $y h v
    dac_logic_rect metal2 [expr {$x - 0.13}] [expr {min($y, $ypad) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y, $ypad) + 0.16}]
    dac_logic_reach $net $x
}

# Contact to rail on metal1
proc dac_logic_drop {name index y} {
    global dac_logic_devices
    set x [dac_logic_sdx $name $index]
    set ymid $dac_logic_devices($name,ymid)
    dac_logic_rect metal1 [expr {$x - 0.115}] [expr {min($y, $ymid)}] [expr {$x + 0.115}] \
        [expr {max($y, $ymid)}]
}

# Strap between neighbouring contacts
proc dac_logic_strap {nameA indexA nameB indexB} {
    global dac_logic_devices
    set xa [dac_logic_sdx $nameA $indexA]
    set xb [dac_logic_sdx $nameB $indexB]
    set y1 [expr {max($dac_logic_devices($nameA,ylo), $dac_logic_devices($nameB,ylo))}]
    set y2 [expr {min($dac_logic_devices($nameA,yhi), $dac_logic_devices($nameB,yhi))}]
    set y [expr {($y1 + $y2) / 2.0}]
    dac_logic_rect metal1 [expr {min($xa, $xb)}] [expr {$y - 0.115}] [expr {max($xa, $xb)}] \
        [expr {$y + 0.115}]
}

# PINS

proc dac_logic_label {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# Side pin onto its track
proc dac_logic_side_pin {net side width} {
    global dac_logic_tracks
    set y $dac_logic_tracks($net)
    if {$side eq "left"} {
        set x1 0.0
        set x2 0.8
        set xv 0.55
    } else {
        set x1 [expr {$width - 0.8}]
        set x2 $width
        set xv [expr {$width - 0.55}]
    }
    dac_logic_rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    dac_logic_via1 $xv $y h h
    dac_logic_reach $net $xv
    dac_logic_label $net metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# RAILS AND TAPS

proc dac_logic_rails {width height {ntap 1}} {
    dac_logic_rect metal1 0 0 $width 1.0
    dac_logic_rect metal1 0 [expr {$height - 1.0}] $width $height
    dac_logic_tap psubdiff psubdiffcont 0.3 0.5 [expr {$width - 0.3}]
    if {$ntap} {
        dac_logic_tap nsubdiff nsubdiffcont 0.3 [expr {$height - 0.5}] [expr {$width - 0.3}]
    }
    dac_logic_label VSS metal1 0 0 $width 1.0
    dac_logic_label VDD metal1 0 [expr {$height - 1.0}] $width $height
}

proc dac_logic_tap {diff contact x1 y x2} {
    dac_logic_rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    dac_logic_rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] \
        [expr {$y + 0.085}]
    dac_logic_rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    dac_logic_rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    dac_logic_rect metal1 [expr {$x1 + 0.06}] [expr {$y - 0.16}] [expr {$x2 - 0.06}] [expr {$y + 0.16}]
}

# CMOS COLUMNS
# Every gate is built from columns, an n device on the lower row and a p device
# on the upper row with one gate strip of local interconnect between them.
proc dac_logic_column {name x wn wp net} {
    global dac_logic_devices dac_logic_tracks
    dac_logic_device dac_logic ${name}N sky130_fd_pr__nfet_01v8 $x 1.4 $wn 0.15 1 top
    dac_logic_device dac_logic ${name}P sky130_fd_pr__pfet_01v8 $x [expr {9.0 - $wp}] $wp 0.15 1 bottom
    set y1 [lindex $dac_logic_devices(${name}N,gates) 0 1]
    set y2 [lindex $dac_logic_devices(${name}P,gates) 0 2]
    dac_logic_rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    dac_logic_mcon $x $dac_logic_tracks($net)
    dac_logic_reach $net $x
}

proc dac_logic_inverter {name x wn wp in out} {
    global dac_logic_devices dac_logic_tracks
    dac_logic_column $name $x $wn $wp $in
    dac_logic_drop ${name}N 0 1.0
    dac_logic_drop ${name}P 0 9.2
    set xo [dac_logic_sdx ${name}N 1]
    set y1 $dac_logic_devices(${name}N,ymid)
    set y2 $dac_logic_devices(${name}P,ymid)
    dac_logic_via1 $xo $y1 v v
    dac_logic_via1 $xo $y2 v v
    dac_logic_via1 $xo $dac_logic_tracks($out) h v
    dac_logic_rect metal2 [expr {$xo - 0.13}] [expr {$y1 - 0.16}] [expr {$xo + 0.13}] [expr {$y2 + 0.16}]
    dac_logic_reach $out $xo
}

# NAND with its n devices in series from the output down to VSS and its p devices
# in parallel, alternately flipped so that neighbouring drains share one strap.
proc dac_logic_nand {name x pitch wn wp out inputs} {
    set count [llength $inputs]
    for {set i 0} {$i < $count} {incr i} {
        dac_logic_column $name$i [expr {$x + $i * $pitch}] $wn $wp [lindex $inputs $i]
    }
    dac_logic_riser ${name}0N 0 $out
    for {set i 1} {$i < $count} {incr i} {
        dac_logic_strap ${name}[expr {$i - 1}]N 1 ${name}${i}N 0
    }
    dac_logic_drop ${name}[expr {$count - 1}]N 1 1.0
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} {
            dac_logic_drop ${name}${i}P 0 9.2
            dac_logic_riser ${name}${i}P 1 $out
        } else {
            dac_logic_strap ${name}[expr {$i - 1}]P 1 ${name}${i}P 0
            dac_logic_drop ${name}${i}P 1 9.2
        }
    }
}

proc draw_dac_logic {} {
    # Cell dac_logic, 16.3 um wide and 10.2 um high, lower-left corner at (0, 0).
    # Pins (x, y in um, layer):
    #   VH    left edge,   x 0.0 to 0.8,    y 3.30   met2
    #   VL    left edge,   x 0.0 to 0.8,    y 3.72   met2
    #   PH    left edge,   x 0.0 to 0.8,    y 4.14   met2
    #   HI    left edge,   x 0.0 to 0.8,    y 4.56   met2
    #   LOB   left edge,   x 0.0 to 0.8,    y 4.98   met2
    #   LO    left edge,   x 0.0 to 0.8,    y 5.40   met2
    #   HIB   left edge,   x 0.0 to 0.8,    y 5.82   met2
    #   A     right edge,  x 15.5 to 16.3,  y 3.30   met2
    #   B     right edge,  x 15.5 to 16.3,  y 3.72   met2
    #   M     right edge,  x 15.5 to 16.3,  y 4.14   met2
    #   BB    right edge,  x 15.5 to 16.3,  y 4.56   met2
    #   AB    right edge,  x 15.5 to 16.3,  y 6.24   met2
    #   VSS   bottom rail, y 0.0 to 1.0              met1
    #   VDD   top rail,    y 9.2 to 10.2             met1
    global dac_logic_tracks dac_logic_spans dac_logic_devices
    array unset dac_logic_tracks
    array unset dac_logic_spans
    array unset dac_logic_devices
    set width 16.3
    set height 10.2
    set pitch 1.05
    cellname create dac_logic
    load dac_logic
    dac_logic_rails $width $height
    dac_logic_rect nwell 0 6.7 $width $height

    # TRACKS
    # Inputs that stop early share their track with an output that starts later.
    foreach {net y} {VH 3.30 A 3.30 VL 3.72 B 3.72 PH 4.14 M 4.14 HI 4.56 BB 4.56
            LOB 4.98 MB 4.98 LO 5.40 HIB 5.82 ENB 6.24 AB 6.24 EN 6.66} {
        dac_logic_track $net $y
    }

    # ENABLE
    set x 1.3
    dac_logic_nand XMEN $x $pitch 1.26 0.84 ENB {VH VL PH}
    dac_logic_inverter XMEI [expr {$x + 3 * $pitch}] 0.84 1.68 ENB EN

    # DECODE
    set x [expr {$x + 4 * $pitch}]
    dac_logic_nand XMA $x $pitch 0.84 0.84 AB {HI EN}
    dac_logic_inverter XMAI [expr {$x + 2 * $pitch}] 0.84 1.68 AB A
    set x [expr {$x + 3 * $pitch}]
    dac_logic_nand XMB $x $pitch 0.84 0.84 BB {LOB EN}
    dac_logic_inverter XMBI [expr {$x + 2 * $pitch}] 0.84 1.68 BB B
    set x [expr {$x + 3 * $pitch}]
    dac_logic_nand XMM $x $pitch 1.26 0.84 MB {LO HIB EN}
    dac_logic_inverter XMMI [expr {$x + 3 * $pitch}] 0.84 1.68 MB M

    # PINS
    foreach net {VH VL PH HI LOB LO HIB} {
        dac_logic_side_pin $net left $width
    }
    foreach net {A B M BB AB} {
        dac_logic_side_pin $net right $width
    }
    dac_logic_draw_tracks
    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
}
