set stage1_root [file dirname [file dirname [file normalize [info script]]]]
foreach part [lsort [glob [file join $stage1_root layout parts *.tcl]]] {
    source $part
}

# DRAWING HELPERS
# Coordinates are passed in um with their unit, as in the parts.

proc stage1_um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc stage1_box {x1 y1 x2 y2} {
    box [stage1_um [expr {min($x1, $x2)}]] [stage1_um [expr {min($y1, $y2)}]] \
        [stage1_um [expr {max($x1, $x2)}]] [stage1_um [expr {max($y1, $y2)}]]
}

proc stage1_paint {layer x1 y1 x2 y2} {
    stage1_box $x1 $y1 $x2 $y2
    paint $layer
}

proc stage1_label {name layer x1 y1 x2 y2} {
    stage1_box $x1 $y1 $x2 $y2
    label $name c $layer
}

# Wires by centre line and width
proc stage1_hwire {layer y x1 x2 {width 0.4}} {
    stage1_paint $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

proc stage1_vwire {layer x y1 y2 {width 0.4}} {
    stage1_paint $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

# Via with pads on both metals. The default lower pad is wider than tall, to clear pin stubs
# 0.42 um apart.
proc stage1_via {level x y {lower {}} {upper {}}} {
    switch $level {
        1 {set names {m1 via1 m2}; set cut 0.26; set pads {{0.32 0.26} {0.32 0.32}}}
        2 {set names {m2 via2 m3}; set cut 0.28; set pads {{0.37 0.28} {0.5 0.5}}}
        3 {set names {m3 via3 m4}; set cut 0.32; set pads {{0.5 0.5} {0.5 0.5}}}
    }
    if {$lower ne {}} {lset pads 0 $lower}
    if {$upper ne {}} {lset pads 1 $upper}
    lassign $names bottom via top
    foreach layer [list $bottom $top] size $pads {
        lassign $size w h
        stage1_paint $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    set half [expr {$cut / 2}]
    stage1_paint $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack
proc stage1_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 1} {
            stage1_via 1 $x $y {0.38 0.38} {0.38 0.38}
        } elseif {$level == 2} {
            stage1_via 2 $x $y {0.4 0.4} {0.5 0.5}
        } else {
            stage1_via 3 $x $y
        }
    }
}

# PLACEMENT
# Placements are kept, so that pins can be found in stage coordinates.

proc stage1_place {cell name x y {flip 0}} {
    global stage1_at
    load $cell
    set saved [lindex [units] 0]
    units microns
    select top cell
    lassign [box values] x1 y1 x2 y2
    units $saved
    load stage1
    box 0um 0um 0um 0um
    getcell $cell
    identify $name
    if {$flip} {
        select cell $name
        upsidedown
    }
    set stage1_at($name) [list $cell $x $y $x1 $y1 $x2 $y2 $flip]
    stage1_move $name $x $y
}

proc stage1_move {name x y} {
    global stage1_at
    select cell $name
    move to [stage1_um $x] [stage1_um $y]
    select clear
    lset stage1_at($name) 1 $x
    lset stage1_at($name) 2 $y
}

# Pin rectangle in stage coordinates
proc stage1_pin {name pin} {
    global stage1_at
    lassign $stage1_at($name) cell x y left bottom right top flip
    load $cell
    set saved [lindex [units] 0]
    units microns
    select top cell
    box 0um 0um 0um 0um
    findlabel $pin
    lassign [box values] x1 y1 x2 y2
    units $saved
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

# Pad up to a metal4 track
proc stage1_up {x y} {
    stage1_via 2 $x $y {0.4 0.28} {0.5 0.5}
    stage1_via 3 $x $y
}

# Drop from an edge pin to a bus line
proc stage1_drop {name pin y_line} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set width [expr {max($x2 - $x1, 0.3)}]
    if {$y_line > $y2} {
        stage1_vwire m2 $x $y1 [expr {$y_line + 0.2}] $width
    } else {
        stage1_vwire m2 $x [expr {$y_line - 0.2}] $y2 $width
    }
    stage1_via 2 $x $y_line {0.3 0.4} {0.5 0.5}
    return $x
}

# Entry from a side pin to a track
proc stage1_entry {name pin x_track} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set width [expr {$y2 - $y1}]
    if {$x_track > $x2} {
        stage1_hwire m2 $y $x1 [expr {$x_track + 0.2}] $width
    } else {
        stage1_hwire m2 $y [expr {$x_track - 0.2}] $x2 $width
    }
    stage1_up $x_track $y
    return $y
}

# Rail extension tied to a strap
proc stage1_rail {name pin x_to x_strap} {
    lassign [stage1_pin $name $pin] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$x_to > $x2} {
        stage1_paint m1 $x1 $y1 $x_to $y2
    } else {
        stage1_paint m1 $x_to $y1 $x2 $y2
    }
    stage1_stack $x_strap $y 1 4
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
set mdac_y 17.0
stage1_place boot_switch xbootp $boot_x 0
stage1_place boot_switch xbootn $boot_x 0 1
set boot_right [lindex [stage1_pin xbootp VOUT] 2]
set mdac_x [expr {$boot_right + 4.4}]
stage1_place mdac1 xmdac $mdac_x $mdac_y
set mdac_right [lindex [stage1_pin xmdac VGP] 2]
set mdac_top [lindex [stage1_pin xmdac VDD] 3]
foreach {name t1} {xbootp T1P xbootn T1N} {
    set y [expr {[stage1_pin_y xmdac $t1] - [stage1_pin_y $name VOUT1]}]
    stage1_move $name $boot_x $y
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
lassign [lrange $stage1_at(xcmphi) 3 6] left bottom right top
set comparator_height [expr {$top - $bottom}]
stage1_place comparator xcmplo $comparator_x [expr {$out_mid - 3.0 - $comparator_height}] 1
set comparator_right [lindex [stage1_pin xcmphi Q] 2]
set dac_x [expr {$comparator_right + 9.5}]
stage1_place dac_logic xdac $dac_x 0
lassign [lrange $stage1_at(xdac) 3 6] left bottom right top
set y [expr {$out_mid - ($top - $bottom) / 2.0}]
stage1_move xdac $dac_x $y
set dac_right [lindex [stage1_pin xdac A] 2]
set width [expr {$dac_right + 9.2}]
set height [expr {$mdac_top + 16.0}]

# SUPPLY GRID
# Metal3 rails run along both long edges and a metal4 strap pair stands in every channel. The
# parts' metal1 rails are extended into the channels beside them.
stage1_paint m3 0 0 $width 1.4
stage1_paint m3 0 1.7 $width 3.1
stage1_paint m3 0 [expr {$height - 3.1}] $width [expr {$height - 1.7}]
stage1_paint m3 0 [expr {$height - 1.4}] $width $height
stage1_label VSS m3 0 0 $width 1.4
stage1_label VDD m3 0 [expr {$height - 1.4}] $width $height
set straps [list 1.6 2.8 [expr {$boot_right + 1.0}] [expr {$boot_right + 3.4}] \
    [expr {$mdac_right + 3.7}] [expr {$mdac_right + 4.9}] [expr {$ota_right + 4.9}] [expr {$ota_right + 6.2}] \
    [expr {$comparator_right + 7.6}] [expr {$comparator_right + 8.8}] \
    [expr {$dac_right + 6.5}] [expr {$dac_right + 7.7}]]
foreach {vss vdd} $straps {
    stage1_vwire m4 $vss 0 $height 0.8
    stage1_vwire m4 $vdd 0 $height 0.8
    foreach y [list 0.7 [expr {$height - 2.4}]] {
        stage1_via 3 $vss $y {0.6 0.6} {0.6 0.6}
    }
    foreach y [list 2.4 [expr {$height - 0.7}]] {
        stage1_via 3 $vdd $y {0.6 0.6} {0.6 0.6}
    }
}
foreach {name channel} {
    xbootp 0 xbootn 0 xbootp 1 xbootn 1 xmdac 1 xmdac 2 xota 2 xota 3
    xcmphi 3 xcmplo 3 xdac 4 xdac 5
} {
    set vss [lindex $straps [expr {2 * $channel}]]
    set vdd [lindex $straps [expr {2 * $channel + 1}]]
    set left [expr {$vss < [lindex [stage1_pin $name VSS] 0]}]
    if {$left} {
        stage1_rail $name VSS [expr {$vss - 0.4}] $vss
        stage1_rail $name VDD [expr {$vss - 0.4}] $vdd
    } else {
        stage1_rail $name VSS [expr {$vdd + 0.4}] $vss
        stage1_rail $name VDD [expr {$vdd + 0.4}] $vdd
    }
}

# INPUTS
foreach {name port} {xbootp VINP xbootn VINN} {
    lassign [stage1_pin $name VIN] x1 y1 x2 y2
    stage1_paint m2 0 $y1 $x1 $y2
    stage1_label $port m2 0 $y1 0.8 $y2
}

# BOOT SWITCHES TO MDAC
# VOUT1 straight to T1, VOUT jogged to C2's plate
set jog_x [expr {$boot_right + 2.2}]
foreach {name t1 tp} {xbootp T1P TPP xbootn T1N TPN} {
    lassign [stage1_pin $name VOUT1] x1 y1 x2 y2
    stage1_paint m2 $x2 $y1 [lindex [stage1_pin xmdac $t1] 0] $y2
    lassign [stage1_pin $name VOUT] x1 y1 x2 y2
    lassign [stage1_pin xmdac $tp] mx1 my1 mx2 my2
    set y_out [expr {($y1 + $y2) / 2.0}]
    set y_tp [expr {($my1 + $my2) / 2.0}]
    stage1_paint m2 $x2 $y1 [expr {$jog_x + 0.15}] $y2
    stage1_vwire m2 $jog_x [expr {min($y_out, $y_tp) - 0.13}] [expr {max($y_out, $y_tp) + 0.13}] 0.3
    stage1_paint m2 [expr {$jog_x - 0.15}] $my1 $mx1 $my2
}

# SUMMING NODES
# Each runs alone on metal2 between the MDAC and the OTA. The output wires reach the MDAC 16 um
# above and below them.
set vg_x [expr {$mdac_right + 1.5}]
foreach {vg input} {VGP INN VGN INP} {
    lassign [stage1_pin xmdac $vg] x1 y1 x2 y2
    set y_mdac [expr {($y1 + $y2) / 2.0}]
    set y_ota [stage1_pin_y xota $input]
    stage1_paint m2 $x2 $y1 [expr {$vg_x + 0.2}] $y2
    stage1_vwire m2 $vg_x [expr {min($y_mdac, $y_ota) - 0.15}] [expr {max($y_mdac, $y_ota) + 0.15}]
    stage1_hwire m2 $y_ota [expr {$vg_x - 0.2}] [lindex [stage1_pin xota $input] 0] 0.3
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
stage1_vwire m4 $track_outp [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$y_outp + 0.25}]
stage1_via 3 $track_outp $y_outp
stage1_hwire m3 $y_outp $outp_x $track_outp
stage1_via 2 $outp_x $y_outp {0.4 0.4} {0.5 0.5}
stage1_paint m2 [lindex [stage1_pin xmdac OUTP] 2] [expr {$y_outp - 0.2}] [expr {$outp_x + 0.2}] [expr {$y_outp + 0.2}]
stage1_label OUTP m4 [expr {$track_outp - 0.2}] [expr {$y_outp - 10.0}] [expr {$track_outp + 0.2}] [expr {$y_outp - 9.0}]

set ys [list [stage1_entry xota OUTN $track_outn] [stage1_entry xcmphi INN $track_outn] \
    [stage1_entry xcmplo INN $track_outn]]
stage1_vwire m4 $track_outn [expr {$y_outn_return - 0.25}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
stage1_via 3 $track_outn $y_outn_return
stage1_hwire m3 $y_outn_return $outn_x $track_outn
stage1_via 2 $outn_x $y_outn_return {0.4 0.4} {0.5 0.5}
lassign [stage1_pin xmdac OUTN] x1 y1 x2 y2
set y_pin [expr {($y1 + $y2) / 2.0}]
stage1_vwire m2 $outn_x [expr {$y_outn_return - 0.2}] [expr {$y_pin + 0.2}]
stage1_paint m2 $x2 $y1 [expr {$outn_x + 0.2}] $y2
stage1_label OUTN m4 [expr {$track_outn - 0.2}] [expr {$y_outn_return + 9.0}] [expr {$track_outn + 0.2}] [expr {$y_outn_return + 10.0}]

foreach y [list [expr {$y_outp + 1.0}] [expr {$y_outn_return - 1.0}]] {
    stage1_hwire m3 $y $outp_x [expr {$shield_east + 0.4}]
    stage1_via 3 $shield_west $y
    stage1_via 3 $shield_east $y
}

# REFERENCES
# The comparators take the taps crossed, so each tap feeds REFN of one and REFP of the other.
foreach {port track hi lo} [list TAP3 $track_tap3 REFN REFP TAP5 $track_tap5 REFP REFN] {
    set ys [list [stage1_entry xcmphi $hi $track] [stage1_entry xcmplo $lo $track]]
    stage1_vwire m4 $track [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] $height
    stage1_label $port m4 [expr {$track - 0.2}] [expr {$height - 0.8}] [expr {$track + 0.2}] $height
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
    set ys [list [stage1_entry $source $pin $decision($net)] [stage1_entry xdac $sink $decision($net)]]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$edge eq "top"} {
        set y2 $height
        stage1_label $net m4 [expr {$decision($net) - 0.2}] [expr {$height - 0.8}] [expr {$decision($net) + 0.2}] $height
    } elseif {$edge eq "bottom"} {
        set y1 0
        stage1_label $net m4 [expr {$decision($net) - 0.2}] 0 [expr {$decision($net) + 0.2}] 0.8
    }
    stage1_vwire m4 $decision($net) $y1 $y2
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
    set line_up($net) [expr {$mdac_top + 1.0 + [lsearch $upper $net]}]
    set reach_up($net) {}
}
foreach net $lower {
    set line_down($net) [expr {4.2 + [lsearch $lower $net]}]
    set reach_down($net) {}
}
foreach {name pin net} {
    xmdac P2B P2B xmdac P2 P2 xmdac P1E P1E xmdac M M xmdac VCM VCM xmdac VREFN VREFN
    xmdac VREFP VREFP xmdac AB AB xmdac B B xbootp CK P1 xbootp CKB P1B xcmphi CK P2D
} {
    lappend reach_up($net) [stage1_drop $name $pin $line_up($net)]
}
foreach {name pin net} {
    xmdac A A xmdac BB BB xbootn CK P1 xbootn CKB P1B xota VCM VCM xota IB IB
    xota PS P1 xota PA P2 xota PAE P2E xota PSB P1B xota PAB P2B xota PAEB P2EB xcmplo CK P2D
} {
    lappend reach_down($net) [stage1_drop $name $pin $line_down($net)]
}

set links {P2B 4.2 P2 5.1 VCM 6.0 P1 6.9 P1B 7.8}
foreach {net x} $links {
    stage1_vwire m4 $x [expr {$line_down($net) - 0.25}] [expr {$line_up($net) + 0.25}]
    stage1_via 3 $x $line_up($net)
    stage1_via 3 $x $line_down($net)
    lappend reach_up($net) $x
    lappend reach_down($net) $x
}
stage1_vwire m4 $control(P2D) [expr {$line_down(P2D) - 0.25}] [expr {$line_up(P2D) + 0.25}]
foreach net {AB B M} {
    stage1_vwire m4 $control($net) [expr {$control_y($net) - 0.25}] [expr {$line_up($net) + 0.25}]
    lappend reach_up($net) $control($net)
}
foreach net {A BB} {
    stage1_vwire m4 $control($net) [expr {$line_down($net) - 0.25}] [expr {$control_y($net) + 0.25}]
    lappend reach_down($net) $control($net)
}
foreach net {AB B M P2D} {
    stage1_via 3 $control($net) $line_up($net)
}
foreach net {A BB P2D} {
    stage1_via 3 $control($net) $line_down($net)
}
lappend reach_up(P2D) $control(P2D)
lappend reach_down(P2D) $control(P2D)
stage1_vwire m4 $decision(PH) [expr {[stage1_entry xdac PH $decision(PH)] - 0.25}] [expr {$line_up(P2) + 0.25}]
stage1_via 3 $decision(PH) $line_up(P2)
lappend reach_up(P2) $decision(PH)

# Port labels at the west edge
foreach net {P2B P2 P1E VCM VREFN VREFP P1 P1B P2D} {
    lappend reach_up($net) 0.5
    stage1_label $net m3 0.3 [expr {$line_up($net) - 0.2}] 1.3 [expr {$line_up($net) + 0.2}]
}
foreach net {IB P2EB P2E} {
    lappend reach_down($net) 0.5
    stage1_label $net m3 0.3 [expr {$line_down($net) - 0.2}] 1.3 [expr {$line_down($net) + 0.2}]
}
foreach net $upper {
    set xs $reach_up($net)
    stage1_hwire m3 $line_up($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}
foreach net $lower {
    set xs $reach_down($net)
    stage1_hwire m3 $line_down($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
}

# OUTPUT FILES
load ota1
gds write ota1.gds
load stage1
gds write stage1.gds
quit -noprompt
