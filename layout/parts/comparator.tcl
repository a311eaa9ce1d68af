# GEOMETRY HELPERS

proc comparator_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Snap to the 5 nm grid
proc comparator_round {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Via1 needs 0.03 um more metal on one axis, which is painted along each wire.
proc comparator_via1 {x y {m1dir v} {m2dir v}} {
    comparator_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} dir [list $m1dir $m2dir] {
        set dx [expr {$dir eq "h" ? 0.16 : 0.13}]
        set dy [expr {$dir eq "h" ? 0.13 : 0.16}]
        comparator_rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
}

proc comparator_mcon {x y} {
    comparator_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    comparator_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.13}] [expr {$x + 0.145}] [expr {$y + 0.13}]
}

# DEVICES

# Layer extent in a device cell
proc comparator_measure {cell layer} {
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
proc comparator_device {parent name model x ybot w l nf gate} {
    global comparator_devices
    set type [expr {[string match *pfet* $model] ? "p" : "n"}]
    set top [expr {$gate ne "bottom"}]
    set bottom [expr {$gate ne "top"}]
    set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 \
        topc $top botc $bottom viagate 0]
    lassign [comparator_measure $cell ${type}diff] dx1 dy1 dx2 dy2
    lassign [comparator_measure $cell ${type}diffc] cx1 cy1 cx2 cy2
    lassign [comparator_measure $cell polycont] px1 py1 px2 py2
    load $parent
    set ox [comparator_round [expr {$x - ($dx1 + $dx2) / 2.0}]]
    set oy [comparator_round [expr {$ybot - $dy1}]]
    box ${ox}um ${oy}um ${ox}um ${oy}um
    getcell $cell child 0 0 parent ${ox}um ${oy}um
    identify $name

    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set sd {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend sd [comparator_round [expr {$ox + $cx1 + 0.085 + $i * $pitch}]]
    }
    set ylo [comparator_round [expr {$oy + $dy1}]]
    set yhi [comparator_round [expr {$oy + $dy2}]]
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
    set comparator_devices($name,sd) $sd
    set comparator_devices($name,ylo) $ylo
    set comparator_devices($name,yhi) $yhi
    set comparator_devices($name,ymid) [expr {($ylo + $yhi) / 2.0}]
    set comparator_devices($name,gates) $gates
}

proc comparator_sdx {name index} {
    global comparator_devices
    return [lindex $comparator_devices($name,sd) $index]
}

# WIRING HELPERS

proc comparator_track {net y} {
    global comparator_tracks comparator_spans
    set comparator_tracks($net) $y
    set comparator_spans($net) {}
}

proc comparator_reach {net x} {
    global comparator_spans
    lappend comparator_spans($net) $x
}

proc comparator_draw_tracks {} {
    global comparator_tracks comparator_spans
    foreach net [array names comparator_tracks] {
        if {[llength $comparator_spans($net)] == 0} continue
        set x1 [expr {[tcl::mathfunc::min {*}$comparator_spans($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$comparator_spans($net)] + 0.2}]
        set y $comparator_tracks($net)
        comparator_rect metal1 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    }
}

# Contact to track on metal2
proc comparator_riser {name index net} {
    global comparator_devices comparator_tracks
    set x [comparator_sdx $name $index]
    set ypad $comparator_devices($name,ymid)
    set y $comparator_tracks($net)
    comparator_via1 $x $ypad v v
    comparator_via1 $x $y h v
    comparator_rect metal2 [expr {$x - 0.13}] [expr {min($y, $ypad) - 0.16}] \
        [expr {$x + 0.13}] [expr {max($y, $ypad) + 0.16}]
    comparator_reach $net $x
}

# Contact to rail on metal1
proc comparator_drop {name index y} {
    global comparator_devices
    set x [comparator_sdx $name $index]
    set ymid $comparator_devices($name,ymid)
    comparator_rect metal1 [expr {$x - 0.115}] [expr {min($y, $ymid)}] [expr {$x + 0.115}] \
        [expr {max($y, $ymid)}]
}

# Gate to track on local interconnect
proc comparator_gate {name net {fingers ""}} {
    global comparator_devices comparator_tracks
    set gates $comparator_devices($name,gates)
    if {$fingers ne ""} {
        set gates [lmap i $fingers {lindex $gates $i}]
    }
    lassign [lindex $gates 0] gx1 gy1 gy2
    lassign [lindex $gates end] gx2
    if {[llength $gates] > 1} {
        comparator_rect locali [expr {$gx1 - 0.085}] $gy1 [expr {$gx2 + 0.085}] $gy2
    }
    set x [expr {($gx1 + $gx2) / 2.0}]
    set y $comparator_tracks($net)
    comparator_rect locali [expr {$x - 0.085}] [expr {min($y - 0.085, $gy1)}] \
        [expr {$x + 0.085}] [expr {max($y + 0.085, $gy2)}]
    comparator_mcon $x $y
    comparator_reach $net $x
}

# Short fingers have their gate contacts on alternate sides, so a loop of local
# interconnect around one end of the device joins them.
proc comparator_gate_loop {name side} {
    global comparator_devices
    lassign [lindex $comparator_devices($name,gates) 0] xb yb1 yb2
    lassign [lindex $comparator_devices($name,gates) 1] xt yt1 yt2
    if {$side eq "right"} {
        set xl [expr {[lindex $comparator_devices($name,sd) end] + 0.255}]
        set xr [expr {$xl + 0.17}]
        comparator_rect locali [expr {$xb - 0.085}] $yb1 $xr $yb2
        comparator_rect locali [expr {$xt - 0.085}] $yt1 $xr $yt2
    } else {
        set xr [expr {[lindex $comparator_devices($name,sd) 0] - 0.255}]
        set xl [expr {$xr - 0.17}]
        comparator_rect locali $xl $yb1 [expr {$xb + 0.085}] $yb2
        comparator_rect locali $xl $yt1 [expr {$xt + 0.085}] $yt2
    }
    comparator_rect locali $xl $yb1 $xr $yt2
}

# Strap between neighbouring contacts
proc comparator_strap {nameA indexA nameB indexB} {
    global comparator_devices
    set xa [comparator_sdx $nameA $indexA]
    set xb [comparator_sdx $nameB $indexB]
    set y1 [expr {max($comparator_devices($nameA,ylo), $comparator_devices($nameB,ylo))}]
    set y2 [expr {min($comparator_devices($nameA,yhi), $comparator_devices($nameB,yhi))}]
    set y [expr {($y1 + $y2) / 2.0}]
    comparator_rect metal1 [expr {min($xa, $xb)}] [expr {$y - 0.115}] [expr {max($xa, $xb)}] \
        [expr {$y + 0.115}]
}

# PINS

proc comparator_label {net layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $net c $layer
    port make
}

# Side pin onto its track
proc comparator_side_pin {net side width} {
    global comparator_tracks
    set y $comparator_tracks($net)
    if {$side eq "left"} {
        set x1 0.0
        set x2 0.8
        set xv 0.55
    } else {
        set x1 [expr {$width - 0.8}]
        set x2 $width
        set xv [expr {$width - 0.55}]
    }
    comparator_rect metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
    comparator_via1 $xv $y h h
    comparator_reach $net $xv
    comparator_label $net metal2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

# RAILS AND TAPS

proc comparator_rails {width height {ntap 1}} {
    comparator_rect metal1 0 0 $width 1.0
    comparator_rect metal1 0 [expr {$height - 1.0}] $width $height
    comparator_tap psubdiff psubdiffcont 0.3 0.5 [expr {$width - 0.3}]
    if {$ntap} {
        comparator_tap nsubdiff nsubdiffcont 0.3 [expr {$height - 0.5}] [expr {$width - 0.3}]
    }
    comparator_label VSS metal1 0 0 $width 1.0
    comparator_label VDD metal1 0 [expr {$height - 1.0}] $width $height
}

proc comparator_tap {diff contact x1 y x2} {
    comparator_rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    comparator_rect $contact [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] \
        [expr {$y + 0.085}]
    comparator_rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    comparator_rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    comparator_rect metal1 [expr {$x1 + 0.06}] [expr {$y - 0.16}] [expr {$x2 - 0.06}] [expr {$y + 0.16}]
}

# CMOS COLUMNS
# The output logic is built from columns, an n device on the lower row and a p device
# on the upper row with one gate strip of local interconnect between them.
proc comparator_inverter {name x wn wp in out} {
    comparator_device comparator ${name}N sky130_fd_pr__nfet_01v8 $x 1.4 $wn 0.15 1 top
    comparator_device comparator ${name}P sky130_fd_pr__pfet_01v8 $x [expr {9.8 - $wp}] $wp 0.15 1 bottom
    comparator_drop ${name}N 0 1.0
    comparator_drop ${name}P 0 10.0
    comparator_column_riser ${name}N ${name}P 1 $out
    comparator_column_gate ${name}N ${name}P $in
}

# Drain riser of a column
proc comparator_column_riser {nmos pmos index net} {
    global comparator_devices comparator_tracks
    set x [comparator_sdx $nmos $index]
    set y1 $comparator_devices($nmos,ymid)
    set y2 $comparator_devices($pmos,ymid)
    comparator_via1 $x $y1 v v
    comparator_via1 $x $y2 v v
    comparator_via1 $x $comparator_tracks($net) h v
    comparator_rect metal2 [expr {$x - 0.13}] [expr {$y1 - 0.16}] [expr {$x + 0.13}] [expr {$y2 + 0.16}]
    comparator_reach $net $x
}

# Gate strip of a column
proc comparator_column_gate {nmos pmos net} {
    global comparator_devices comparator_tracks
    lassign [lindex $comparator_devices($nmos,gates) 0] x y1
    set y2 [lindex $comparator_devices($pmos,gates) 0 2]
    comparator_rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    comparator_mcon $x $comparator_tracks($net)
    comparator_reach $net $x
}

# NAND of two columns, input a on the left
proc comparator_nand {name x wn wp a b out} {
    set xb [expr {$x + 1.1}]
    foreach side {A B} xc [list $x $xb] {
        comparator_device comparator ${name}N$side sky130_fd_pr__nfet_01v8 $xc 1.4 $wn 0.15 1 top
        comparator_device comparator ${name}P$side sky130_fd_pr__pfet_01v8 $xc \
            [expr {9.8 - $wp}] $wp 0.15 1 bottom
    }
    comparator_riser ${name}NA 0 $out
    comparator_strap ${name}NA 1 ${name}NB 0
    comparator_drop ${name}NB 1 1.0
    comparator_drop ${name}PA 0 10.0
    comparator_riser ${name}PA 1 $out
    comparator_strap ${name}PA 1 ${name}PB 0
    comparator_drop ${name}PB 1 10.0
    comparator_column_gate ${name}NA ${name}PA $a
    comparator_column_gate ${name}NB ${name}PB $b
}

proc draw_comparator {} {
    # Cell comparator, 38.1 um wide and 11.0 um high, lower-left corner at (0, 0).
    # Pins (x, y in um, layer):
    #   REFN   left edge,   x 0.0 to 0.8,    y 1.40   met2
    #   INP    left edge,   x 0.0 to 0.8,    y 1.82   met2
    #   INN    left edge,   x 0.0 to 0.8,    y 2.24   met2
    #   REFP   left edge,   x 0.0 to 0.8,    y 2.66   met2
    #   CK     top edge,    x 11.175,        y 11.0   met2
    #   Q      right edge,  x 37.3 to 38.1,  y 3.20   met2
    #   QB     right edge,  x 37.3 to 38.1,  y 3.62   met2
    #   VALID  right edge,  x 37.3 to 38.1,  y 4.04   met2
    #   VSS    bottom rail, y 0.0 to 1.0              met1
    #   VDD    top rail,    y 10.0 to 11.0            met1
    # The input pairs and the latch are mirrored about x = 11.175.
    global comparator_tracks comparator_spans comparator_devices
    array unset comparator_tracks
    array unset comparator_spans
    array unset comparator_devices
    set width 38.1
    set height 11.0
    set axis 11.175
    cellname create comparator
    load comparator
    comparator_rails $width $height

    # WELL
    # The well edge steps up beside the output buffers to keep it off the latch tracks.
    comparator_rect nwell 0 7.6 19.5 $height
    comparator_rect nwell 19.5 8.3 $width $height
    comparator_rect nwell 27.4 7.2 $width 8.3

    # TRACKS
    # Nets that never overlap in x share a track height.
    foreach {net y} {REFN 1.40 INP 1.82 INN 2.24 REFP 2.66
            TAIL 5.55 CK 5.97 XL 6.39 XR 6.39 OUTLW 6.81 OUTRE 6.81 OUTRW 7.23 OUTLE 7.23
            DL 3.20 Q 3.20 DR 3.62 QB 3.62 SL 4.04 VALID 4.04 SR 4.46
            QI 4.88 VN 4.88 VI2 4.88 QBI 5.30 VI1 5.30 VI3 5.30} {
        comparator_track $net $y
    }

    # INPUT ROW
    # Every pair sits at mirrored x in one orientation, with dummies of the input
    # size at both ends of the input row.
    set yin 3.2
    foreach {left right offset w l nf gate} {XM5 XM6 7.575 2 0.2 1 top
            DUML DUMR 5.8 2 0.5 2 bottom XM2 XM4 3.48 2 0.5 2 bottom XM1 XM3 1.16 2 0.5 2 bottom} {
        comparator_device comparator $left sky130_fd_pr__nfet_01v8 [expr {$axis - $offset}] $yin \
            $w $l $nf $gate
        comparator_device comparator $right sky130_fd_pr__nfet_01v8 [expr {$axis + $offset}] \
            $yin $w $l $nf $gate
    }

    # The tail switch sits at the far left, so that its clock stays clear of the
    # latch tracks that run on to the output logic at the right.
    comparator_device comparator XM0 sky130_fd_pr__nfet_01v8 1.7 $yin 2 0.15 2 top
    comparator_gate_loop XM0 left

    # Substrate ties on metal2, under the input tracks
    foreach {name indices} {DUML {0 1 2} DUMR {0 1 2} XM0 {0 2}} {
        foreach index $indices {
            set x [comparator_sdx $name $index]
            set y $comparator_devices($name,ymid)
            comparator_via1 $x $y v v
            comparator_via1 $x 0.5 h v
            comparator_rect metal2 [expr {$x - 0.13}] 0.34 [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
    foreach name {DUML DUMR} {
        lassign [lindex $comparator_devices($name,gates) 0] x1 y1 y2
        lassign [lindex $comparator_devices($name,gates) 1] x2
        comparator_rect locali [expr {$x1 - 0.085}] $y1 [expr {$x2 + 0.085}] $y2
        set x [comparator_sdx $name 1]
        comparator_rect locali [expr {$x - 0.085}] 0.4 [expr {$x + 0.085}] $y2
    }

    # Inputs enter from below, clear of the clock and the latch outputs above the row.
    foreach {name gate drain} {XM1 INP XL XM2 REFN XL XM3 INN XR XM4 REFP XR} {
        comparator_gate $name $gate
        comparator_drop $name 0 $comparator_tracks(TAIL)
        comparator_drop $name 2 $comparator_tracks(TAIL)
        comparator_riser $name 1 $drain
        comparator_reach TAIL [comparator_sdx $name 0]
    }

    # The tail track runs on to the mirror of the tail switch.
    set xtail [comparator_sdx XM0 1]
    comparator_drop XM0 1 $comparator_tracks(TAIL)
    comparator_reach TAIL $xtail
    comparator_reach TAIL [expr {2 * $axis - $xtail}]

    # LATCH
    set yp 9.8
    foreach {left right offset w l} {XM7 XM8 7.575 1.5 0.2 XM9 XM10 6.275 0.5 0.15
            XM11 XM12 5.175 0.42 0.15} {
        comparator_device comparator $left sky130_fd_pr__pfet_01v8 [expr {$axis - $offset}] \
            [expr {$yp - $w}] $w $l 1 bottom
        comparator_device comparator $right sky130_fd_pr__pfet_01v8 [expr {$axis + $offset}] \
            [expr {$yp - $w}] $w $l 1 bottom
    }
    comparator_riser XM5 0 XL
    comparator_column_riser XM5 XM7 1 OUTLW
    comparator_column_gate XM5 XM7 OUTRW
    comparator_drop XM7 0 $height
    comparator_riser XM6 1 XR
    comparator_column_riser XM6 XM8 0 OUTRE
    comparator_column_gate XM6 XM8 OUTLE
    comparator_drop XM8 1 $height
    comparator_riser XM9 0 OUTLW
    comparator_drop XM9 1 $height
    comparator_riser XM10 1 OUTRE
    comparator_drop XM10 0 $height
    comparator_riser XM11 0 XL
    comparator_drop XM11 1 $height
    comparator_riser XM12 1 XR
    comparator_drop XM12 0 $height
    foreach name {XM9 XM10 XM11 XM12} {
        comparator_gate $name CK
    }

    # The latch outputs change tracks at the axis, so that each side carries its
    # drains on the lower track and its cross-coupled gates on the upper one.
    # OUTL crosses under OUTR in local interconnect.
    set low $comparator_tracks(OUTLW)
    set high $comparator_tracks(OUTRW)
    set west [expr {$axis - 0.6}]
    set east [expr {$axis + 0.6}]
    comparator_mcon $west $low
    comparator_mcon $east $high
    comparator_rect locali [expr {$west - 0.085}] [expr {$low - 0.085}] [expr {$east + 0.085}] \
        [expr {$low + 0.085}]
    comparator_rect locali [expr {$east - 0.085}] [expr {$low - 0.085}] [expr {$east + 0.085}] \
        [expr {$high + 0.085}]
    comparator_reach OUTLW $west
    comparator_reach OUTLE $east
    comparator_rect metal1 [expr {$axis - 0.13}] [expr {$low - 0.13}] [expr {$axis + 0.13}] \
        [expr {$high + 0.13}]
    comparator_reach OUTRW [expr {$axis - 0.07}]
    comparator_reach OUTRE [expr {$axis + 0.07}]

    # Both latch tracks start as far left as XL, which mirrors the end of XR.
    foreach net {OUTLW OUTRW} {
        comparator_reach $net [comparator_sdx XM5 0]
    }

    # OUTPUT LOGIC
    # The second right-hand buffer comes first, so that DL and DR each cross the
    # other side's first buffer and the latch outputs see mirrored loads.
    comparator_inverter XMBR2 19.9 0.5 1 DR SR
    comparator_inverter XMBL1 21.0 1 0.42 OUTLE DL
    comparator_inverter XMBR1 22.1 1 0.42 OUTRE DR
    comparator_reach OUTLE 22.1
    comparator_inverter XMBL2 23.2 0.5 1 DL SL
    comparator_nand XMSRL 24.3 1 1 SL QBI QI
    comparator_nand XMSRR 26.5 1 1 SR QI QBI
    comparator_inverter XMOQ 28.7 1 2 QBI Q
    comparator_inverter XMOQB 29.8 1 2 QI QB
    comparator_nand XMVLD 30.9 0.5 0.5 SL SR VN
    comparator_inverter XMVB1 33.1 0.42 0.42 VN VI1
    comparator_inverter XMVB2 34.2 0.42 0.42 VI1 VI2
    comparator_inverter XMVB3 35.3 0.42 0.84 VI2 VI3
    comparator_inverter XMVB4 36.4 1 2 VI3 VALID

    # CLOCK
    # The clock runs over the top rail and drops to its track at two mirrored points,
    # so that it stays away from the inputs and crosses both latch halves alike.
    set ybranch 10.5
    set xloop [expr {[comparator_sdx XM0 0] - 0.34}]
    comparator_rect metal2 [expr {$xloop - 0.13}] [expr {$ybranch - 0.13}] \
        [expr {2 * $axis - $xloop + 0.13}] [expr {$ybranch + 0.13}]
    foreach x [list [expr {$axis - 4.275}] [expr {$axis + 4.275}]] {
        comparator_via1 $x $comparator_tracks(CK) h v
        comparator_rect metal2 [expr {$x - 0.13}] [expr {$comparator_tracks(CK) - 0.16}] \
            [expr {$x + 0.13}] [expr {$ybranch + 0.13}]
        comparator_reach CK $x
    }

    # The tail switch takes its clock on its gate loop, left of the tail track.
    lassign [lindex $comparator_devices(XM0,gates) 1] x y1 y2
    set y [expr {($y1 + $y2) / 2.0}]
    comparator_mcon $xloop $y
    comparator_via1 $xloop $y h v
    comparator_rect metal2 [expr {$xloop - 0.13}] [expr {$y - 0.16}] [expr {$xloop + 0.13}] \
        [expr {$ybranch + 0.13}]

    # PINS
    foreach net {REFN INP INN REFP} {
        comparator_side_pin $net left $width
    }
    foreach net {Q QB VALID} {
        comparator_side_pin $net right $width
    }
    comparator_rect metal2 [expr {$axis - 0.13}] [expr {$ybranch - 0.13}] [expr {$axis + 0.13}] $height
    comparator_label CK metal2 [expr {$axis - 0.13}] [expr {$height - 0.6}] [expr {$axis + 0.13}] $height

    comparator_draw_tracks
    box 0 0 ${width}um ${height}um
    property FIXED_BBOX [box values]
}
