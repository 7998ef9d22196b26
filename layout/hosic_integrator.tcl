# HOSIC integrator core layout

# List the amplifier half: model, total width, length, fingers, copies, drain gate source, row
# Drain and source may be given in either order, since LVS permutes them.
set amp_devices {
    M5  pfet_01v8_lvt 24   0.5  4 1  mirror_gate VBPC        mirror_a    top
    M7  pfet_01v8_lvt 7    1    1 1  mirror_a    mirror_gate VDD         top
    M8  pfet_01v8_lvt 7    1    1 1  mirror_b    mirror_gate VDD         top
    M6  pfet_01v8_lvt 24   0.5  4 1  stage1      VBPC        mirror_b    top
    M9  pfet_01v8     64   0.35 8 1  OUT         stage1      VDD         top
    M1  nfet_01v8_lvt 48   1    4 1  cascode_a   IN          VSS         bottom
    M3  nfet_01v8_lvt 6.4  0.5  1 1  mirror_gate VBNC        cascode_a   bottom
    M4  nfet_01v8     6.4  0.5  1 1  stage1      VBNC        cascode_b   bottom
    M2  nfet_01v8     1.5  4    1 8  cascode_b   VBN         VSS         bottom
    M10 nfet_01v8     1.5  4    1 30 OUT         VBN         VSS         bottom
}

# List its nulling resistor (width, length, ends) and MIM capacitors (side, units, plates)
set amp_resistors {
    R1 0.35 1.2 zero stage1
}
set amp_capacitors {
    C1 12.1 7 zero OUT
    C2 12.1 3 OUT  VSS
}

# Size the integrator's capacitor units, side in um
set unit_side {c1 5.97 c2 5.97 c3 5.97 ch 6.92 cm 3.39 dummy 5.97}

# Clear the output
set root [pwd]
set work $root/build/layout
set gds_file $root/build/gds/hosic_integrator.gds
file delete -force $work $gds_file
file mkdir $work [file dirname $gds_file]
cd $work
snap internal
drc off

# Convert um to internal units of 5 nm
proc u {um} {
    expr {int(round($um * 200.0))}
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Draw a via centred on a point, with the enclosures of the kit's via procs
# Its pads suit horizontal m1 and m3 and vertical m2 and m4.
proc via {level x y} {
    switch $level {
        1 {
            rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
            rect m1 [expr {$x - 36}] [expr {$y - 26}] [expr {$x + 36}] [expr {$y + 26}]
            rect m2 [expr {$x - 26}] [expr {$y - 36}] [expr {$x + 26}] [expr {$y + 36}]
        }
        2 {
            rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
            rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
            rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
        }
        3 {
            rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
            rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
            rect m4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
        }
    }
}

# Stack vias from one metal to another
# A passing m3 pad is 0.42 by 0.6 um, for the 0.24 um2 minimum area of met3.6.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    if {$from < 3 && $to > 3} {
        rect m3 [expr {$x - 42}] [expr {$y - 60}] [expr {$x + 42}] [expr {$y + 60}]
    }
}

# Draw wires along one axis
proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Measure one layer inside a window of the edit cell
proc measure {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set bbox [select bbox]
    select clear
    return $bbox
}

# Map a cell point into its parent: orientation 0, h (mirror x), v (mirror y), hv or 90
proc place_point {orient ox oy x y} {
    switch $orient {
        0 {list [expr {$ox + $x}] [expr {$oy + $y}]}
        h {list [expr {$ox - $x}] [expr {$oy + $y}]}
        v {list [expr {$ox + $x}] [expr {$oy - $y}]}
        hv {list [expr {$ox - $x}] [expr {$oy - $y}]}
        90 {list [expr {$ox + $y}] [expr {$oy - $x}]}
    }
}

proc place {cell orient x y} {
    load $::top_cell
    box values 0 0 0 0
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } elseif {$orient eq "hv"} {
        getcell $cell 180 child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# Draw a transistor cell: gate bar above the fingers, source bar across them, drain bar below
# Pins are m2 points of the cell, and every route leaves them towards +y.
proc mos_cell {name model finger_w l fingers {rail 1}} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $fingers
    dict set params m 1
    dict set params topc 1
    dict set params botc 0
    dict set params viagt [expr {$rail ? 100 : 0}]
    sky130::sky130_fd_pr__${model}_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2

    # Find the strips and gate contacts
    set pitch [u [expr {$l + 0.29}]]
    set x0 [expr {-$fingers * $pitch / 2}]
    set clear [expr {$by2 - 60}]
    lassign [measure metal1 [expr {$x0 - 2}] $by1 [expr {$x0 + 2}] $clear] - sy1 - sy2
    set xg0 [expr {$x0 + $pitch / 2}]
    lassign [measure metal1 [expr {$xg0 - 2}] $by1 [expr {$xg0 + 2}] $clear] - gy1 - gy2
    lassign [measure metal1 $x0 [expr {$gy1 + 2}] [expr {$x0 + $pitch}] [expr {$gy2 - 2}]] gx1 - gx2 -
    set half_pad [expr {($gx2 - $gx1) / 2}]
    set x_last [expr {$x0 + $fingers * $pitch}]

    # Join the gates, out to the pin
    set xg [expr {$x0 + 150}]
    set yg [expr {($gy1 + $gy2) / 2}]
    set gate_end [expr {max($xg + 36, $xg0 + ($fingers - 1) * $pitch + $half_pad)}]
    rect m1 $gx1 $gy1 $gate_end $gy2
    via 1 $xg $yg

    # Join the even strips on m2
    set ys [expr {($sy1 + $sy2) / 2}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        via 1 [expr {$x0 + $k * $pitch}] $ys
    }
    set last_source [expr {$x0 + 2 * ($fingers / 2) * $pitch}]
    rect m2 [expr {$x0 - 26}] [expr {$ys - 26}] [expr {$last_source + 26}] [expr {$ys + 26}]

    # Join the odd strips on m1 below
    set xd [expr {max($x_last + 100, $x0 + 300)}]
    set yd [expr {$sy1 - 54}]
    for {set k 1} {$k <= $fingers} {incr k 2} {
        set x [expr {$x0 + $k * $pitch}]
        rect m1 [expr {$x - 23}] $yd [expr {$x + 23}] $sy1
    }
    rect m1 [expr {$x0 + $pitch - 23}] [expr {$yd - 26}] [expr {$xd + 36}] [expr {$yd + 26}]
    via 1 $xd $yd

    save $name
    return [dict create G [list $xg $yg] S [list $x0 $ys] D [list $xd $yd] \
        ring [list $bx1 $by1 $bx2 $by2] span [list $x0 $xd]]
}

# Draw a transistor of many fingers as rows of at most 26 um, sharing their guard rings
# Only the top row has its ring metal, so that the drain bar of a row above never meets it.
# The rows' pins are joined on m3, and the cell's pins are those of the top row.
proc mos_stack {name model finger_w l fingers} {
    set pitch [expr {$l + 0.29}]
    set rows 1
    while {$fingers % $rows != 0 || $fingers / $rows * $pitch > 26} {
        incr rows
    }
    set per_row [expr {$fingers / $rows}]
    if {$rows == 1} {
        return [mos_cell $name $model $finger_w $l $fingers]
    }
    set top [mos_cell ${name}_top $model $finger_w $l $per_row]
    mos_cell ${name}_row $model $finger_w $l $per_row 0
    lassign [dict get $top ring] rx1 ry1 rx2 ry2
    set step [expr {$ry2 - $ry1}]

    # Stack the rows
    load $name
    box values 0 0 0 0
    for {set k 0} {$k < $rows} {incr k} {
        set cell [expr {$k == $rows - 1 ? "${name}_top" : "${name}_row"}]
        getcell $cell child 0 0 parent 0 [expr {$k * $step}]
    }

    # Join each pin down the rows
    set lift [expr {($rows - 1) * $step}]
    foreach role {G S D} {
        lassign [dict get $top $role] x y
        for {set k 0} {$k < $rows} {incr k} {
            via 2 $x [expr {$y + $k * $step}]
        }
        vwire m3 $x $y [expr {$y + $lift}] 60
        dict set top $role [list $x [expr {$y + $lift}]]
    }
    save $name
    dict set top ring [list $rx1 $ry1 $rx2 [expr {$ry2 + $lift}]]
    return $top
}

# Draw a transmission gate half: four fingers on strips A A B B A, gate contacts below
# fingers 0 and 2 and above fingers 1 and 3
proc tg_half {name model finger_w rail} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $finger_w
    dict set params l 0.35
    dict set params nf 4
    dict set params min_allc 1
    dict set params via$rail 100
    sky130::sky130_fd_pr__${model}_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    set pitch [u 0.64]
    set x0 [expr {-2 * $pitch}]
    lassign [measure metal1 [expr {$x0 - 2}] [expr {$by1 + 60}] [expr {$x0 + 2}] [expr {$by2 - 60}]] - sy1 - sy2
    set xb [expr {$x0 + $pitch / 2}]
    set xt [expr {$x0 + 3 * $pitch / 2}]
    lassign [measure metal1 [expr {$xb - 2}] [expr {$by1 + 60}] [expr {$xb + 2}] 0] - ly1 - ly2
    lassign [measure metal1 [expr {$xt - 2}] 0 [expr {$xt + 2}] [expr {$by2 - 60}]] - uy1 - uy2
    lassign [measure metal1 $x0 [expr {$uy1 + 2}] [expr {$x0 + 2 * $pitch}] [expr {$uy2 - 2}]] px1 - px2 -
    set well [measure nwell [expr {$bx1 - 200}] [expr {$by1 - 200}] [expr {$bx2 + 200}] [expr {$by2 + 200}]]
    save $name
    return [dict create pitch $pitch x0 $x0 strip [list $sy1 $sy2] lower [list $ly1 $ly2] \
        upper [list $uy1 $uy2] half_pad [expr {($px2 - $px1) / 2}] ring [list $bx1 $by1 $bx2 $by2] \
        well $well]
}

# Draw the switch cell: NMOS half below, PMOS half above, pins as m4 pads
proc switch_cell {} {
    set n [tg_half hosic_switch_n nfet_01v8_lvt 1 gb]
    set p [tg_half hosic_switch_p pfet_01v8_lvt 1.5 gt]
    load hosic_switch
    set pitch [dict get $n pitch]
    set x0 [dict get $n x0]
    set hp [dict get $n half_pad]
    lassign [dict get $n ring] - nby1 - nby2
    lassign [dict get $p ring] - pby1 - pby2
    set dy [expr {$nby2 - $pby1 + [u 1.6]}]
    box values 0 0 0 0
    getcell hosic_switch_n child 0 0 parent 0 0
    getcell hosic_switch_p child 0 0 parent 0 $dy

    # Join A on strips 0, 1 and 4 and B on strips 2 and 3
    lassign [dict get $n strip] nsy1 nsy2
    lassign [dict get $p strip] psy1 psy2
    set ya_n [expr {$nsy2 - 36}]
    set yb_n [expr {$nsy1 + 36}]
    set ya_p [expr {$dy + $psy2 - 36}]
    set yb_p [expr {$dy + $psy1 + 36}]
    foreach {ya yb} [list $ya_n $yb_n $ya_p $yb_p] {
        foreach k {0 1 4} {via 1 [expr {$x0 + $k * $pitch}] $ya}
        foreach k {2 3} {via 1 [expr {$x0 + $k * $pitch}] $yb}
        hwire m2 $ya [expr {$x0 - 26}] [expr {$x0 + 4 * $pitch + 26}] 76
        hwire m2 $yb [expr {$x0 + 2 * $pitch - 26}] [expr {$x0 + 3 * $pitch + 26}] 76
    }

    # Join the halves' A and B on m3
    set xa [expr {$x0 + 56}]
    set xb [expr {$x0 + 366}]
    foreach {x y1 y2} [list $xa $ya_n $ya_p $xb $yb_n $yb_p] {
        via 2 $x $y1
        via 2 $x $y2
        vwire m3 $x $y1 $y2 60
    }

    # Join EN: NMOS upper contacts to PMOS lower contacts
    lassign [dict get $n upper] nuy1 nuy2
    lassign [dict get $p lower] ply1 ply2
    set ply1 [expr {$ply1 + $dy}]
    set ply2 [expr {$ply2 + $dy}]
    rect m1 [expr {$x0 + 3 * $pitch / 2 - $hp}] $nuy1 [expr {$x0 + 7 * $pitch / 2 + $hp}] $nuy2
    rect m1 [expr {$x0 + $pitch / 2 - $hp}] $ply1 [expr {$x0 + 5 * $pitch / 2 + $hp}] $ply2
    set xen [expr {$x0 + 216}]
    vwire m1 $xen $nuy1 $ply2 46
    set yen [expr {($nby2 + $dy + $pby1) / 2}]
    stack $xen $yen 1 4

    # Join ENB: NMOS lower contacts to PMOS upper contacts, round the left on m2
    lassign [dict get $n lower] nly1 nly2
    lassign [dict get $p upper] puy1 puy2
    set puy1 [expr {$puy1 + $dy}]
    set puy2 [expr {$puy2 + $dy}]
    set xl [expr {$x0 - 94}]
    rect m1 [expr {$xl - 36}] $nly1 [expr {$x0 + 5 * $pitch / 2 + $hp}] $nly2
    rect m1 [expr {$xl - 36}] $puy1 [expr {$x0 + 7 * $pitch / 2 + $hp}] $puy2
    set yl_n [expr {($nly1 + $nly2) / 2}]
    set yl_p [expr {($puy1 + $puy2) / 2}]
    via 1 $xl $yl_n
    via 1 $xl $yl_p
    vwire m2 $xl $yl_n $yl_p 52
    stack $xl $yl_p 2 4

    # Add the pad of B. The pad of A is added where the cell is placed, because the gate's
    # switch leaves A on m3.
    via 3 $xb $yb_p
    save hosic_switch
    lassign [dict get $n ring] bx1 - bx2 -
    lassign [dict get $p well] wx1 wy1 wx2 wy2
    set well [list $wx1 [expr {$wy1 + $dy}] $wx2 [expr {$wy2 + $dy}]]
    return [dict create A [list $xa $ya_p] B [list $xb $yb_p] EN [list $xen $yen] ENB [list $xl $yl_p] \
        vss $nby1 vdd [expr {$dy + $pby2}] x1 $bx1 x2 $bx2 well $well]
}

# Draw a MIM unit: top plate on m4 over the cap, bottom plate up to an m4 strip on the right
proc cap_cell {name side} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    select top cell
    set outline [box values]
    set top [measure metal4 $bx1 $by1 $bx2 $by2]
    set bottom [measure metal4 $bx2 $by1 [lindex $outline 2] $by2]
    save $name
    return [dict create top $top bottom $bottom outline $outline]
}

# Draw a column of MIM units joined by two m4 spines, with both pins at its foot
# The foot is 2 um below the lowest unit, so that via pads there keep the 1.34 um of capm.11.
proc cap_column {name side count} {
    set unit [cap_cell ${name}_unit $side]
    lassign [dict get $unit outline] ox1 oy1 ox2 oy2
    lassign [dict get $unit top] tx1 ty1 tx2 ty2
    lassign [dict get $unit bottom] sx1 sy1 sx2 sy2
    set step [expr {$oy2 - $oy1 + [u 1.4]}]
    set foot [expr {$oy1 - [u 2]}]
    set head [expr {($count - 1) * $step}]
    load $name
    box values 0 0 0 0
    for {set k 0} {$k < $count} {incr k} {
        getcell ${name}_unit child 0 0 parent 0 [expr {$k * $step}]
    }

    # Join the top plates and the bottom strips
    set xt [expr {$tx1 + 140}]
    vwire m4 $xt $foot [expr {$head + $ty1 + 100}] 200
    rect m4 $sx1 $foot $sx2 [expr {$head + $sy1 + 100}]
    save $name
    return [dict create top [list $xt $foot] bottom [list [expr {($sx1 + $sx2) / 2}] $foot] \
        outline [list $ox1 $foot $ox2 [expr {$head + $oy2}]]]
}

# Draw the poly resistor along y, with m2 pins at both ends
proc resistor_cell {name w l} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params w $w
    dict set params l $l
    dict set params viagl 100
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    set upper [measure metal1 [expr {$bx1 + 60}] 0 [expr {$bx2 - 60}] [expr {$by2 - 60}]]
    set lower [measure metal1 [expr {$bx1 + 60}] [expr {$by1 + 60}] [expr {$bx2 - 60}] 0]
    set yu [expr {([lindex $upper 1] + [lindex $upper 3]) / 2}]
    set yl [expr {([lindex $lower 1] + [lindex $lower 3]) / 2}]
    via 1 0 $yu
    via 1 0 $yl
    save $name
    return [dict create P [list 0 $yu] M [list 0 $yl] ring [list $bx1 $by1 $bx2 $by2]]
}

# Route a channel of m3 tracks, one a net, in the order given from y0 upwards
# A connection is {net x y layer}: a vertical stub on m2 or m4 from (x, y) to the track.
set track_pitch [u 0.7]

proc route_channel {y0 order connections {extra {}}} {
    global track_pitch
    set level {m2 2 m4 3}
    set width {m2 56 m4 68}
    set track {}
    set reach {}
    foreach net $order {
        dict set track $net [expr {$y0 + [llength [dict keys $track]] * $track_pitch}]
    }
    foreach connection $connections {
        lassign $connection net x y layer
        if {![dict exists $track $net]} {
            error "no track for $net"
        }
        set yt [dict get $track $net]
        vwire $layer $x $y $yt [dict get $width $layer]
        via [dict get $level $layer] $x $yt
        dict lappend reach $net $x
    }
    dict for {net xs} $extra {
        foreach x $xs {dict lappend reach $net $x}
    }
    set ::track_span {}
    dict for {net xs} $reach {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 42}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 42}]
        hwire m3 [dict get $track $net] $x1 $x2 68
        dict set ::track_span $net [list $x1 $x2]
    }
    return $track
}

# Place a row of cells leftwards from x_start, around a keep-out interval
# An item is {cell orient left right yoff}: left and right are its extent in cell x.
proc place_row {items x_start y keepout gap} {
    lassign $keepout k1 k2
    set x $x_start
    set origins {}
    foreach item $items {
        lassign $item cell orient left right yoff
        set ox [expr {$x - $right}]
        if {$ox + $left < $k2 && $ox + $right > $k1} {
            set ox [expr {$k1 - $gap - $right}]
        }
        getcell $cell {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0 parent $ox [expr {$y + $yoff}]
        lappend origins [list $ox [expr {$y + $yoff}]]
        set x [expr {$ox + $left - $gap}]
    }
    return $origins
}

# Draw the amplifier half left of x = 0, so that its mirror image is the N half
# PMOS devices face the channel from above, NMOS devices and the resistor from below.
# The trunks to the main channel, and to the capacitors beside the array, pass through the keep-out.
# The input gate stays out of the channel, since the gate route reaches it from above.
proc amp_half {keepout trunks} {
    global amp_devices amp_resistors amp_capacitors
    set gap [u 0.8]
    set upper {}
    set lower {}
    set nets {}
    foreach {name model w l nf m d g s row} $amp_devices {
        set cell hosic_amp_[string tolower $name]
        set finger_w [expr {double($w) / $nf}]
        if {abs($finger_w * 200 - round($finger_w * 200)) > 1e-6} {
            error "$name finger width $finger_w um is off the 5 nm grid"
        }
        set cell_pins [mos_stack $cell $model $finger_w $l [expr {$nf * $m}]]
        lassign [dict get $cell_pins ring] rx1 ry1 rx2 ry2
        lassign [dict get $cell_pins span] sx1 sx2
        set left [expr {min($rx1 - 40, $sx1 - 42)}]
        set right [expr {max($rx2 + 40, $sx2 + 42)}]
        set item [list $cell [expr {$row eq "top" ? "v" : "0"}] $left $right \
            [expr {$row eq "top" ? $ry2 : -$ry2}]]
        set device [list $row $cell_pins [dict create G $g S $s D $d] $rx1 $rx2]
        if {$row eq "top"} {
            lappend upper $item
            lappend upper_devices $device
        } else {
            lappend lower $item
            lappend lower_devices $device
        }
        lappend nets $d $g $s
    }
    foreach {name w l a b} $amp_resistors {
        set cell hosic_amp_[string tolower $name]
        set cell_pins [resistor_cell $cell $w $l]
        lassign [dict get $cell_pins ring] rx1 ry1 rx2 ry2
        lappend lower [list $cell 90 $ry1 $ry2 $rx1]
        lappend lower_devices [list resistor $cell_pins [dict create P $a M $b] $ry1 $ry2]
        lappend nets $a $b
    }
    foreach {name side units a b} $amp_capacitors {
        lappend nets $a $b
    }

    # Order the tracks: VSS nearest the NMOS row, VDD nearest the PMOS row
    set order [list VSS {*}[lsort -unique [lsearch -all -inline -not -regexp $nets {^(VDD|VSS|IN)$}]] VDD]
    set y0 [u 0.9]
    set y_upper [expr {$y0 + ([llength $order] - 1) * $::track_pitch + [u 0.9]}]

    load hosic_amp_half
    set lower_origins [place_row $lower [u -2] 0 {1 1} $gap]
    set upper_origins [place_row $upper [u -2] $y_upper $keepout $gap]

    # Collect the pins
    set connections {}
    set rail_lower [u -1.0]
    set rail_upper [u -1.0]
    foreach device $lower_devices origin $lower_origins {
        lassign $device kind cell_pins roles rx1 rx2
        lassign $origin ox oy
        dict for {role net} $roles {
            lassign [dict get $cell_pins $role] x y
            if {$kind eq "resistor"} {
                lassign [place_point 90 $ox $oy $x $y] px py
            } else {
                lassign [place_point 0 $ox $oy $x $y] px py
            }
            if {$net eq "IN"} {
                set gate_pin [list $px $py]
                continue
            }
            lappend connections [list $net $px $py m2]
        }
        set rail_lower [expr {min($rail_lower, $ox + $rx1)}]
    }
    foreach device $upper_devices origin $upper_origins {
        lassign $device kind cell_pins roles rx1 rx2
        lassign $origin ox oy
        dict for {role net} $roles {
            lassign [dict get $cell_pins $role] x y
            lassign [place_point v $ox $oy $x $y] px py
            stack $px $py 2 4
            lappend connections [list $net $px $py m4]
            set rail_upper [expr {min($rail_upper, $ox + $rx1)}]
        }
    }

    # Check that no PMOS cell stands over the input gate, which the gate route reaches from above
    foreach item $upper origin $upper_origins {
        lassign $item cell - left right
        set ox [lindex $origin 0]
        if {[lindex $gate_pin 0] > $ox + $left && [lindex $gate_pin 0] < $ox + $right} {
            error "$cell stands over the input gate"
        }
    }

    # Join the rings facing the channel, tied near the axis
    set tie [u -1.0]
    hwire m1 0 $rail_lower $tie 46
    via 1 $tie 0
    lappend connections [list VSS $tie 0 m2]
    hwire m1 $y_upper $rail_upper $tie 46
    stack $tie $y_upper 1 4
    lappend connections [list VDD $tie $y_upper m4]

    # Cover the PMOS row with one n-well, joined to its mirror image at x = 0
    set top 0
    foreach device $upper_devices {
        lassign $device kind cell_pins
        lassign [dict get $cell_pins ring] - ry1 - ry2
        set top [expr {max($top, $ry2 - $ry1)}]
    }
    rect nwell [expr {$rail_upper - [u 0.4]}] [expr {$y_upper - [u 0.4]}] 0 \
        [expr {$y_upper + $top + [u 0.4]}]

    set extra [dict create VSS 0 VDD 0 VBN 0 VBNC 0 VBPC 0]
    dict for {net x} $trunks {dict lappend extra $net $x}
    set tracks [route_channel $y0 $order $connections $extra]
    save hosic_amp_half
    return [dict create tracks $tracks span $::track_span top [expr {$y_upper + $top + [u 0.4]}] \
        gate $gate_pin]
}

# Draw the capacitor array: units of both halves with a ring of dummies, mirrored about x = 0
# With R rows and C columns of slots, dummies included, each quad of one kind sits at rows
# r, R - 1 - r and columns c, C - 1 - c: P at (r, c) and (R - 1 - r, C - 1 - c), N at the
# mirror places, so every group has its centroid at the centre.
# List row pair, column pair and kind of each quad, rows from the bottom, from 1
# Row pair 3 and the quad left over hold dummies, which keep the C_H units away from C1 and C2.
set quads {
    1 1 c1a   1 2 c2a   1 3 c3a
    2 1 c1b   2 2 c2b   2 3 c3b
    4 1 cha   4 2 chb
    5 1 chc   5 2 chd   5 3 cm
}

# Keep each half's C_H on its own side, in two columns that face their gate plates across one gap
# C_H only stores the offset and sets no ratio, so it needs no common centroid.
set side_kinds {ch}
set gate_gap 1

# Name the plates of each kind and half: top plate (m4) first, as the MIM is written
# The amplifier gate is the top plate of C_H, so that the summing node's bottom plate shields it.
set plates {
    c1 {bp tp bn tn}
    c2 {sp x2p sn x2n}
    c3 {y3p x3p y3n x3n}
    ch {gp sp gn sn}
    cm {imp omap imp ombp imn oman imn ombn}
}

# Order the tracks in a gap
proc track_rank {key} {
    set net [lindex [split $key :] 0]
    if {$net eq "VSS"} {
        return 2
    }
    set sensitive [regexp {^(s|g|t|y3|im)[pn]$} $net]
    if {[string index $net end] eq "n"} {
        return [expr {$sensitive ? 0 : 1}]
    }
    return [expr {$sensitive ? 4 : 3}]
}

proc compare_tracks {a b} {
    set order [expr {[track_rank $a] - [track_rank $b]}]
    if {$order != 0} {
        return $order
    }
    string compare $a $b
}

# Name a track key's mirror image: other half, other side
proc mirror_key {key} {
    lassign [split $key :] net side
    if {[regexp {^[a-z]} $net] && [regexp {^(.+)([pn])$} $net -> stem half]} {
        set net $stem[string map {p n n p} $half]
    }
    if {$side eq ""} {
        return $net
    }
    return $net:[string map {L R R L} $side]
}

# Order a gap left of the axis: N nets, VSS, then P nets
# A gate track comes first, between a shield and VSS, and a second VSS track then parts the halves.
proc gap_order {keys gates} {
    set gate [lsearch -all -inline -regexp $keys "^([join $gates |])\$"]
    set rest [lsort -command compare_tracks [lsearch -all -inline -not -regexp $keys \
        "^(VSS|[join $gates |])(:|\$)"]]
    set n_part {}
    set p_part {}
    foreach key $rest {
        if {[track_rank $key] < 2} {
            lappend n_part $key
        } else {
            lappend p_part $key
        }
    }
    if {[llength $gate] == 0} {
        return [list {*}$n_part {*}[lsearch -all -inline $keys VSS] {*}$p_part]
    }
    if {[llength $gate] > 1 || "VSS" ni $keys} {
        error "gap holds gates $gate without its own VSS"
    }
    set order [list VSS:shield {*}$gate VSS {*}$n_part]
    if {[llength $n_part] > 0 && [llength $p_part] > 0} {
        lappend order VSS:split
    }
    return [list {*}$order {*}$p_part]
}

# Mirror one gap's order onto its partner, which must hold the mirror keys
proc mirror_order {order keys} {
    set mirrored [lreverse [lmap key $order {mirror_key $key}]]
    if {[lsort $mirrored] ne [lsort $keys]} {
        error "gap keys are not mirror images: $mirrored against $keys"
    }
    return $mirrored
}

proc cap_array {} {
    global quads plates unit_side side_kinds gate_gap
    set track_step [u 0.5]
    set rows 0
    set cols 0
    foreach {rp cp name} $quads {
        set rows [expr {max($rows, 2 * $rp + 2)}]
        set cols [expr {max($cols, 2 * $cp + 2)}]
    }
    set mid [expr {$cols / 2}]

    # Draw one unit cell a size
    set sizes {}
    dict for {kind side} $unit_side {
        set cell hosic_cap_[string map {. p} $side]
        if {![dict exists $sizes $cell]} {
            dict set sizes $cell [cap_cell $cell $side]
        }
        dict set cell_of $kind $cell
    }

    # Fill the slots: dummies, then the quads
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            dict set slot $r,$c [list dummy VSS VSS]
        }
    }
    foreach {rp cp name} $quads {
        set kind [string range $name 0 1]
        set nets [dict get $plates $kind]
        if {$kind eq "cm"} {
            lassign $nets tp1 bp1 tp2 bp2 tn1 bn1 tn2 bn2
        } else {
            lassign $nets tp1 bp1 tn1 bn1
            lassign $nets tp2 bp2 tn2 bn2
        }
        set r2 [expr {$rows - 1 - $rp}]
        set c2 [expr {$cols - 1 - $cp}]
        if {$kind in $side_kinds} {
            dict set slot $rp,$cp [list $kind $tp1 $bp1]
            dict set slot $r2,$cp [list $kind $tp2 $bp2]
            dict set slot $rp,$c2 [list $kind $tn1 $bn1]
            dict set slot $r2,$c2 [list $kind $tn2 $bn2]
        } else {
            dict set slot $rp,$cp [list $kind $tp1 $bp1]
            dict set slot $r2,$c2 [list $kind $tp2 $bp2]
            dict set slot $rp,$c2 [list $kind $tn1 $bn1]
            dict set slot $r2,$cp [list $kind $tn2 $bn2]
        }
    }

    # Mirror the units right of the axis, and turn each C_H unit's top plate to its gate gap
    set gates {}
    foreach kind $side_kinds {
        lappend gates [lindex [dict get $plates $kind] 0] [lindex [dict get $plates $kind] 2]
    }
    set gate_gaps [list $gate_gap [expr {$cols - 2 - $gate_gap}]]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set mirrored [expr {$c >= $mid}]
            if {[lindex [dict get $slot $r,$c] 0] in $side_kinds} {
                set target [lindex $gate_gaps $mirrored]
                if {$c == $target} {
                    set mirrored 1
                } elseif {$c - 1 == $target} {
                    set mirrored 0
                } else {
                    error "C_H unit $r,$c is not beside gap $target"
                }
            }
            dict set flip $r,$c $mirrored
        }
    }

    # Size the slots from the largest unit and the widest gap
    set width 0
    set height 0
    dict for {cell geometry} $sizes {
        lassign [dict get $geometry outline] x1 y1 x2 y2
        set width [expr {max($width, $x2 - $x1)}]
        set height [expr {max($height, $y2 - $y1)}]
    }

    # Send each top plate towards the cap side and each bottom strip towards its own side
    # Units right of the axis are mirrored, so the centre gap takes bottom plates from both sides.
    set stubs {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lassign [dict get $slot $r,$c] kind top bottom
            set mirrored [dict get $flip $r,$c]
            set top_gap [expr {$mirrored ? $c : $c - 1}]
            set bottom_gap [expr {$mirrored ? $c - 1 : $c}]
            set side [expr {$mirrored ? "R" : "L"}]
            if {$kind eq "dummy"} {
                lappend stubs [list $r $c bottom $bottom_gap VSS]
            } elseif {$top in $gates} {
                lappend stubs [list $r $c top $top_gap $top]
                lappend stubs [list $r $c bottom $bottom_gap $bottom:$side]
            } else {
                lappend stubs [list $r $c top $top_gap $top:[expr {$mirrored ? "L" : "R"}]]
                lappend stubs [list $r $c bottom $bottom_gap $bottom:$side]
            }
        }
    }
    set gap_keys {}
    foreach stub $stubs {
        lassign $stub r c plate gap key
        if {$gap < 0 || $gap > $cols - 2} {
            error "stub of $r,$c leaves the array"
        }
        if {![dict exists $gap_keys $gap] || $key ni [dict get $gap_keys $gap]} {
            dict lappend gap_keys $gap $key
        }
    }
    dict for {gap keys} $gap_keys {
        if {[llength [lsearch -all -inline -regexp $keys "^([join $gates |])\$"]] > 0} {
            dict lappend gap_keys $gap VSS:shield
            set halves [lsort -unique [lmap key $keys {
                expr {[regexp "^(VSS|[join $gates |])(:|\$)" $key] ? "-" : [track_rank $key] < 2}
            }]]
            if {"0" in $halves && "1" in $halves} {
                dict lappend gap_keys $gap VSS:split
            }
        }
    }
    set most 0
    dict for {gap keys} $gap_keys {
        set most [expr {max($most, [llength $keys])}]
    }
    # Keep via pads 1.34 um from every other cap (capm.11)
    set gap_width [expr {($most - 1) * $track_step + [u 2.8]}]
    set px [expr {$width + $gap_width}]
    set py [expr {$height + [u 1.2]}]
    set bottom [u 1.0]

    load hosic_capacitors
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lassign [dict get $slot $r,$c] kind
            set cell [dict get $cell_of $kind]
            lassign [dict get $sizes $cell outline] x1 y1 x2 y2
            set xc [expr {($c * 2 - $cols + 1) * $px / 2}]
            set yc [expr {$bottom + $r * $py + $py / 2}]
            set oy [expr {$yc - ($y1 + $y2) / 2}]
            if {[dict get $flip $r,$c]} {
                set ox [expr {$xc + ($x1 + $x2) / 2}]
                getcell $cell h child 0 0 parent $ox $oy
                set orient h
            } else {
                set ox [expr {$xc - ($x1 + $x2) / 2}]
                getcell $cell child 0 0 parent $ox $oy
                set orient 0
            }
            dict set unit $r,$c [list $cell $orient $ox $oy $yc]
        }
    }

    # Order each gap's tracks, centred between the slots: N nets, VSS, then P nets, with the
    # nodes of the summing side at the far ends, so that no two halves' nodes run side by side.
    # A gate track runs between VSS and a shield. Gaps right of the axis are mirror images.
    # In the centre gap both columns arrive at the same heights, so its left tracks come first.
    set ordered {}
    dict for {gap keys} $gap_keys {
        if {$gap == $mid - 1} {
            set left [lsort -command compare_tracks [lsearch -all -inline $keys *:L]]
            set right [mirror_order $left [lsearch -all -inline $keys *:R]]
            dict set ordered $gap [list {*}$left VSS {*}$right]
        } elseif {$gap < $mid - 1} {
            dict set ordered $gap [gap_order $keys $gates]
        }
    }
    dict for {gap keys} $gap_keys {
        if {$gap > $mid - 1} {
            dict set ordered $gap [mirror_order [dict get $ordered [expr {$cols - 2 - $gap}]] $keys]
        }
    }
    set gap_keys $ordered
    set exits {}
    dict for {gap keys} $gap_keys {
        set xg [expr {($gap - $mid + 1) * $px}]
        set n [llength $keys]
        set i 0
        foreach key $keys {
            dict set track_x $gap,$key [expr {$xg + (2 * $i - $n + 1) * $track_step / 2}]
            incr i
        }
    }

    # Route each plate on m4 to its track, then down to m2
    set offset [expr {$height / 4}]
    foreach stub $stubs {
        lassign $stub r c plate gap key
        lassign [dict get $unit $r,$c] cell orient ox oy yc
        set geometry [dict get $sizes $cell]
        lassign [dict get $geometry $plate] x1 y1 x2 y2
        if {$plate eq "top"} {
            set ys [expr {min($yc + $offset, $oy + $y2 - 40)}]
        } else {
            set ys [expr {max($yc - $offset, $oy + $y1 + 40)}]
        }
        if {$orient eq "h"} {
            lassign [list [expr {$ox - $x2}] [expr {$ox - $x1}]] x1 x2
        } else {
            lassign [list [expr {$ox + $x1}] [expr {$ox + $x2}]] x1 x2
        }
        set xt [dict get $track_x $gap,$key]
        set from [expr {$xt < $x1 ? $x1 + 40 : $x2 - 40}]
        hwire m4 $ys $from $xt 68
        stack $xt $ys 2 4

        # Short each dummy's plates on m4
        if {$key eq "VSS"} {
            lassign [dict get $geometry top] t1 ty1 t2 ty2
            if {$orient eq "h"} {
                lassign [list [expr {$ox - $t2}] [expr {$ox - $t1}]] t1 t2
            } else {
                lassign [list [expr {$ox + $t1}] [expr {$ox + $t2}]] t1 t2
            }
            set yb [expr {$oy + ($ty1 + $ty2) / 2}]
            if {$x1 > $t2} {
                hwire m4 $yb [expr {$t2 - 40}] [expr {$x1 + 40}] 200
            } else {
                hwire m4 $yb [expr {$x2 - 40}] [expr {$t1 + 40}] 200
            }
        }
        dict lappend reach $gap,$key $ys
    }

    # Run each shield as high as its gate track, and each parting track as high as any
    dict for {gap keys} $gap_keys {
        set all {}
        foreach key $keys {
            if {[dict exists $reach $gap,$key]} {
                lappend all {*}[dict get $reach $gap,$key]
            }
            if {$key in $gates} {
                dict set reach $gap,VSS:shield [dict get $reach $gap,$key]
            }
        }
        if {"VSS:split" in $keys} {
            dict set reach $gap,VSS:split $all
        }
    }
    dict for {place ys} $reach {
        set xt [dict get $track_x $place]
        vwire m2 $xt 0 [tcl::mathfunc::max {*}$ys] 56
        set key [lindex [split $place ,] 1]
        lappend exits [list [lindex [split $key :] 0] $xt]
    }
    save hosic_capacitors
    return $exits
}

# List the transmission gates of each half, from the corridor outwards: name A B EN ENB
set switches_p {
    xshp   gp   VOUTP RE_EN  RE_ENB
    xc2op  x2p  VOUTP R_ENB  R_EN
    xc2rp  x2p  VCM   R_EN   R_ENB
    xc3op  x3p  VOUTP MO_EN  MO_ENB
    xc3rp  x3p  VCM   R_EN   R_ENB
    xcmoap omap VOUTP P2_EN  P2_ENB
    xcmrap omap VCM   CMR_EN CMR_ENB
    xcmobp ombp VOUTN P2_EN  P2_ENB
    xcmrbp ombp VCM   CMR_EN CMR_ENB
    xinp   bp   VINP  I1_EN  I1_ENB
    xcyp   bp   VOUTP C1_EN  C1_ENB
    xdpp   bp   VREFP DP_EN  DP_ENB
    xdzp   bp   VCM   DZ_EN  DZ_ENB
    xdnp   bp   VREFN DN_EN  DN_ENB
}
set switches_n {
    xshn   gn   VOUTN RE_EN  RE_ENB
    xc2on  x2n  VOUTN R_ENB  R_EN
    xc2rn  x2n  VCM   R_EN   R_ENB
    xc3on  x3n  VOUTN MO_EN  MO_ENB
    xc3rn  x3n  VCM   R_EN   R_ENB
    xcmoan oman VOUTP P2_EN  P2_ENB
    xcmran oman VCM   CMR_EN CMR_ENB
    xcmobn ombn VOUTN P2_EN  P2_ENB
    xcmrbn ombn VCM   CMR_EN CMR_ENB
    xinn   bn   VINN  I1_EN  I1_ENB
    xcyn   bn   VOUTN C1_EN  C1_ENB
    xdpn   bn   VREFN DP_EN  DP_ENB
    xdzn   bn   VCM   DZ_EN  DZ_ENB
    xdnn   bn   VREFP DN_EN  DN_ENB
}

# List the summing-node NMOS switches of a half, from the axis outwards: name width drain gate source
# The N half uses the same list with its own nets; the tie switch sits on the axis.
set nswitches {
    xtied 0.42 t TIE_ENB t
    xtr   0.84 t R_EN    VSUM
    xts   0.84 t P2_EN   s
    xtsd  0.42 s P2_ENB  s
    xsr   0.84 s R_EN    VSUM
    xsrd  0.42 s R_ENB   s
    xc3s  0.84 y3 M_EN   s
    xc3v  0.84 y3 R_EN   VSUM
    xcms  0.84 im P2_EN  s
    xcmv  0.84 im CMR_EN VSUM
}

# Order the main channel from the switch row up to the capacitors
# The gates of the summing-node switches take the lowest tracks, so their stubs are short, and the
# summing nodes of the two halves run on either side of VSS, away from the phase lines.
set main_tracks {
    M_EN TIE_ENB TIE_EN P2_ENB P2_EN R_ENB R_EN CMR_EN CMR_ENB RE_EN RE_ENB MO_EN MO_ENB
    I1_EN I1_ENB C1_EN C1_ENB DP_EN DP_ENB DZ_EN DZ_ENB DN_EN DN_ENB M_ENB
    VDD VREFP VREFN VCM VINP VINN zerop AOUTP VOUTP VOUTN AOUTN zeron
    x2n x3n oman ombn bn y3n imn tn sn VSS sp tp imp y3p bp ombp omap x3p x2p VSUM
}

# Name a summing switch terminal's net in one half
proc half_net {net half} {
    if {[regexp {^[a-z]} $net]} {
        return $net$half
    }
    return $net
}

# Draw the cells
set top_cell hosic_integrator
puts "layout: switch and transistor cells"
set switch [switch_cell]
foreach width {0.84 0.42} {
    set nsw($width) [mos_cell hosic_nsw_[string map {. p} $width] nfet_01v8_lvt $width 0.15 1]
}
puts "layout: capacitor array"
set exits [cap_array]

# Find a cell's extent in x, pins and ring included
proc extent {pins} {
    lassign [dict get $pins ring] rx1 - rx2 -
    lassign [dict get $pins span] sx1 sx2
    list [expr {min($rx1 - 40, $sx1 - 42)}] [expr {max($rx2 + 40, $sx2 + 42)}]
}

# Lay out the P half's switch row, leftwards from the tie switch on the axis
set gap [u 0.5]
lassign [extent $nsw(0.84)] tie_left tie_right
set tie_x [expr {-($tie_left + $tie_right) / 2}]
set x [expr {$tie_x + $tie_left - $gap}]
set nsw_places {}
foreach {name width d g s} $nswitches {
    lassign [extent $nsw($width)] left right
    set ox [expr {$x - $right}]
    lappend nsw_places [list $name $width $d $g $s $ox]
    set x [expr {$ox + $left - $gap}]
}
set corridor_right $x
set corridor_left [expr {$x - [u 4.3]}]

# Amplifier net, P and N main-channel nets and x of each trunk, the supplies nearest the gate's switch
set trunks {}
foreach {amp_net net_p net_n} {VSS VSS VSS VDD VDD VDD OUT AOUTP AOUTN zero zerop zeron} {
    lappend trunks [list $amp_net $net_p $net_n [expr {$corridor_left + [u 0.45] + [llength $trunks] * [u 0.85]}]]
}
set trunk_x [dict create]
foreach trunk $trunks {
    dict set trunk_x [lindex $trunk 0] [lindex $trunk 3]
}
set switch_pitch [expr {[dict get $switch x2] - [dict get $switch x1]}]
set switch_first [expr {$corridor_left - [u 0.6] - [dict get $switch x2]}]

# Leave room for a VSS wall between the gate's switch and the next one
set gate_switch_gap [u 1.5]
set switch_last [expr {$switch_first - ([llength $switches_p] / 5 - 1) * $switch_pitch - $gate_switch_gap}]

# Place the amplifier halves, with the trunk corridor kept clear
puts "layout: amplifier halves"
set amp [amp_half [list $corridor_left $corridor_right] $trunk_x]
load $top_cell
box values 0 0 0 0
getcell hosic_amp_half child 0 0 parent 0 0
getcell hosic_amp_half h child 0 0 parent 0 0

# Stack the rows above the amplifiers, over a band that carries the gate routes
set band_y [expr {[dict get $amp top] + [u 1.05]}]
set row_bottom [expr {[dict get $amp top] + [u 2.1]}]
set switch_y [expr {$row_bottom - [dict get $switch vss]}]
set ring_top 0
foreach width {0.84 0.42} {
    lassign [dict get $nsw($width) ring] - ry1 - ry2
    set ring_top [expr {max($ring_top, $ry2 - $ry1)}]
}
set nsw_top [expr {$row_bottom + $ring_top}]
set row_top [expr {max($switch_y + [dict get $switch vdd], $nsw_top)}]
set link_y [expr {$row_top + [u 0.75]}]
set channel_y0 [expr {$row_top + [u 1.7]}]
set channel_top [expr {$channel_y0 + ([llength $main_tracks] - 1) * $track_pitch}]
set array_y [expr {$channel_top + [u 1.2]}]
getcell hosic_capacitors child 0 0 parent 0 $array_y

# Find each half's gate net and its track at the foot of the array
lassign [dict get $plates ch] gate(p) - gate(n) -
foreach exit $exits {
    lassign $exit net x
    foreach half {p n} {
        if {$net eq $gate($half)} {
            set gate_x($half) $x
        }
    }
}

# Place the switch rows and collect their pins
set connections {}
foreach {half sign orient switches} [list p 1 0 $switches_p n -1 h $switches_n] {
    set i 0
    foreach {name a b en enb} $switches {
        set ox [expr {$sign * ($switch_first - $i * $switch_pitch - ($i > 0 ? $gate_switch_gap : 0))}]

        # Turn the gate's switch, first in the row, so that A faces the corridor
        set turn $orient
        if {$a eq $gate($half)} {
            if {$i > 0} {
                error "the switch of $a is not first in its row"
            }
            set turn [expr {$orient eq "0" ? "h" : "0"}]
        }
        getcell hosic_switch {*}[expr {$turn eq "0" ? "" : $turn}] child 0 0 parent $ox $switch_y
        foreach role {A B EN ENB} net [list $a $b $en $enb] {
            lassign [dict get $switch $role] px py
            lassign [place_point $turn $ox $switch_y $px $py] px py
            if {$net eq $gate($half)} {
                set gate_switch($half) [list $px $py]
                continue
            }
            if {$role eq "A"} {
                via 3 $px $py
            }
            lappend connections [list $net $px $py m4]
        }
        incr i
    }

    # Run the gates' rails along the row and tie them beyond the outermost gate
    set inner [expr {$sign * ($switch_first + [dict get $switch x2])}]
    set outer [expr {$sign * ($switch_last + [dict get $switch x1])}]
    foreach rail {vss vdd} net {VSS VDD} step {0.8 1.6} {
        set y [expr {$switch_y + [dict get $switch $rail]}]
        set tie [expr {$outer - $sign * [u $step]}]
        hwire m1 $y $inner $tie 46
        stack $tie $y 1 4
        lappend connections [list $net $tie $y m4]
    }

    # Wall off the gate's switch from the next one with VSS on m2 and m3, and bridge their n-wells
    lassign [dict get $switch well] wx1 wy1 wx2 wy2
    rect nwell [expr {$sign * ($switch_first + $wx1 + 10)}] [expr {$switch_y + $wy1}] \
        [expr {$sign * ($switch_first - $switch_pitch - $gate_switch_gap + $wx2 - 10)}] [expr {$switch_y + $wy2}]
    set x [expr {$sign * ($switch_first + [dict get $switch x1] - $gate_switch_gap / 2 + [u 0.26])}]
    set y1 [expr {$switch_y + [dict get $switch vss]}]
    set y2 [expr {$switch_y + [dict get $switch vdd] - [u 0.5]}]
    via 1 $x $y1
    via 2 $x [expr {$y1 + 10}]
    vwire m2 $x $y1 $y2 80
    vwire m3 $x [expr {$y1 - 23}] $y2 80

    foreach place $nsw_places {
        lassign $place name width d g s ox
        set ox [expr {$sign * $ox}]
        set pins $nsw($width)
        lassign [dict get $pins ring] - - - ry2
        set oy [expr {$nsw_top - $ry2}]
        getcell hosic_nsw_[string map {. p} $width] {*}[expr {$orient eq "0" ? "" : $orient}] \
            child 0 0 parent $ox $oy
        foreach role {D G S} net [list $d $g $s] {
            lassign [dict get $pins $role] px py
            lassign [place_point $orient $ox $oy $px $py] px py
            stack $px $py 2 4
            lappend connections [list [half_net $net $half] $px $py m4]
        }
    }

    # Run the trunks from the amplifier channel through the corridor
    foreach trunk $trunks {
        lassign $trunk amp_net net_p net_n x
        set x [expr {$sign * $x}]
        set y [dict get $amp tracks $amp_net]
        via 3 $x $y
        lappend connections [list [expr {$half eq "p" ? $net_p : $net_n}] $x $y m4]
    }

    # Tie the summing switches' rail into the VSS cover of the gate route
    set x [expr {$gate_x($half) + $sign * [u 0.475]}]
    hwire m1 $nsw_top $x [expr {-$x}] 46
    via 1 $x $nsw_top
}

# Place the tie switch between the halves
set pins $nsw(0.84)
lassign [dict get $pins ring] - - - ry2
set oy [expr {$nsw_top - $ry2}]
getcell hosic_nsw_0p84 child 0 0 parent $tie_x $oy
foreach role {D G S} net {tp TIE_EN tn} {
    lassign [dict get $pins $role] px py
    lassign [place_point 0 $tie_x $oy $px $py] px py
    stack $px $py 2 4
    lappend connections [list $net $px $py m4]
}

# Bring the capacitor tracks in from above
foreach exit $exits {
    lassign $exit net x
    if {$net ni [list $gate(p) $gate(n)]} {
        lappend connections [list $net $x $array_y m2]
    }
}

# Draw a half's gate route: an m1 core under an m2 cover of VSS from the foot of its gap track,
# down through the channel and along the band, then down on m2 to the input gate
# The cover spans the VSS tracks beside the gate track, so the crossing tracks see only VSS.
proc gate_route {gate_x pin top band_y switch_pin link_y} {
    lassign $pin pin_x pin_y
    lassign $switch_pin switch_x switch_y
    set dir [expr {$pin_x > $gate_x ? 1 : -1}]
    set cover [u 0.64]

    # Drop from the gap track to the core
    via 1 $gate_x [expr {$top + 40}]
    vwire m1 $gate_x [expr {$band_y - 23}] [expr {$top + 40}] 46
    rect m2 [expr {$gate_x - $cover}] [expr {$band_y - 90}] [expr {$gate_x + $cover}] [expr {$top - 30}]

    # Run along the band between two m1 guards of VSS, tied to the cover at their ends
    hwire m1 $band_y $gate_x $pin_x 46
    via 1 $pin_x $band_y
    rect m2 [expr {$gate_x - $dir * $cover}] [expr {$band_y - 110}] [expr {$pin_x - $dir * 90}] \
        [expr {$band_y + 110}]
    set guard_end [expr {$pin_x - $dir * 90}]
    foreach side {-1 1} start [list [expr {$gate_x - $dir * 92}] [expr {$gate_x + $dir * 92}]] {
        set y [expr {$band_y + $side * 90}]
        hwire m1 $y $start $guard_end 40
        via 1 [expr {$start + $dir * 36}] $y
        via 1 [expr {$guard_end - $dir * 36}] $y
    }

    # Descend to the gate between the PMOS cells
    vwire m2 $pin_x $pin_y $band_y 56

    # Join the offset switch: up from its pad on m3, across on m1 under a cover
    set side [expr {$gate_x > $switch_x ? 1 : -1}]
    vwire m3 $switch_x $switch_y $link_y 60
    stack $switch_x $link_y 1 3
    hwire m1 $link_y $switch_x $gate_x 46
    rect m2 [expr {$switch_x + $side * 90}] [expr {$link_y - 60}] $gate_x [expr {$link_y + 60}]
}

puts "layout: gate routes"
lassign [dict get $amp gate] pin_x pin_y
gate_route $gate_x(p) [list $pin_x $pin_y] $array_y $band_y $gate_switch(p) $link_y
gate_route $gate_x(n) [list [expr {-$pin_x}] $pin_y] $array_y $band_y $gate_switch(n) $link_y

# Place the amplifiers' capacitors beside the array, one column a capacitor, feet on its foot line
load hosic_capacitors
select top cell
set array_left [lindex [box values] 0]
load $top_cell
set x [expr {$array_left - [u 2]}]
foreach {name side units a b} $amp_capacitors {
    set cell hosic_amp_[string tolower $name]
    set column [cap_column $cell $side $units]
    load $top_cell
    lassign [dict get $column outline] ox1 oy1 ox2 oy2
    set ox [expr {$x - $ox2}]
    set oy [expr {$array_y - $oy1}]
    foreach {half sign orient} {p 1 0 n -1 h} {
        getcell $cell {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0 parent [expr {$sign * $ox}] $oy
        foreach role {top bottom} net [list $a $b] {
            lassign [dict get $column $role] px py
            lassign [place_point $orient [expr {$sign * $ox}] $oy $px $py] px py
            stack $px $py 2 4
            set net [dict get {zero zero OUT AOUT VSS VSS} $net]
            if {$net ne "VSS"} {
                set net $net[expr {$half eq "p" ? "p" : "n"}]
            }
            lappend connections [list [string map {AOUTp AOUTP AOUTn AOUTN} $net] $px $py m2]
        }
    }
    set x [expr {$ox + $ox1 - [u 2]}]
}

puts "layout: main channel"
set main [route_channel $channel_y0 $main_tracks $connections [dict create M_ENB [list 0 [u 2]]]]
set main_span $::track_span

# Label the ports on m3
proc port_label {name x y} {
    rect m3 $x [expr {$y - 34}] [expr {$x + 200}] [expr {$y + 34}]
    box values $x [expr {$y - 34}] [expr {$x + 200}] [expr {$y + 34}]
    label $name c m3
}

foreach net $main_tracks {
    if {[regexp {^[A-Z]} $net]} {
        port_label $net [lindex [dict get $main_span $net] 0] [dict get $main $net]
    }
}
foreach net {VBN VBNC VBPC} {
    port_label $net [u -0.6] [dict get $amp tracks $net]
}

# Write the layout
load $top_cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "layout: hosic_integrator is %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $gds_file
puts "layout: wrote $gds_file"
quit -noprompt
