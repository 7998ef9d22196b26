# HOSIC integrator core layout

# Clear the output
set gds_file [pwd]/build/gds/hosic_integrator.gds
file delete -force build/layout $gds_file
file mkdir build/layout build/gds
cd build/layout
snap internal
drc off

# Convert um to internal units of 5 nm, and take midpoints
proc u {um} {expr {int(round($um * 200.0))}}
proc mid {a b} {expr {($a + $b) / 2}}

# Turn a net to its twin in the N half, which is the P half with x negated
# The twin of a C_M plate is the one that the other output drives.
set mirror 1
proc twin {net} {
    set special {omap ombn ombn omap ombp oman oman ombp}
    if {[dict exists $special $net]} {return [dict get $special $net]}
    if {![regexp {^(VOUT|AOUT|VIN|VREF)[PN]$|^[a-z][a-z0-9]*[pn]$} $net]} {return $net}
    return [string range $net 0 end-1][string map {P N N P p n n p} [string index $net end]]
}

# Paint boxes, pads, wires and labels in the frame
proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {$::mirror * $x1}] [expr {$::mirror * $x2}]] x1 x2
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc pad {layer x y dx dy} {rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]}
proc vwire {layer x y1 y2 width} {rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2}
proc hwire {layer y x1 x2 width} {rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]}
proc label_at {name layer x y} {
    pad $layer $x $y 10 10
    label [expr {$::mirror > 0 ? $name : [twin $name]}] c $layer
}

# Draw a via or a stack of them, with the enclosures of the kit's via procs
# A passing m3 pad is 0.42 by 0.6 um, for the 0.24 um2 minimum area of met3.6.
proc via {level x y} {
    set pads {{} {via1 26 26 m1 36 26 m2 26 36} {via2 28 28 m2 28 38 m3 38 33} {via3 32 32 m3 42 32 m4 33 33}}
    foreach {layer dx dy} [lindex $pads $level] {pad $layer $x $y $dx $dy}
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {via $level $x $y}
    if {$from < 3 && $to > 3} {pad m3 $x $y 42 60}
}

# Measure a layer in a window
proc measure {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    select area $layer
    select bbox
}

# Map a cell's pin into its parent
proc place_point {orient ox oy pin} {
    lassign $pin x y
    dict get [dict create 0 [list [expr {$ox + $x}] [expr {$oy + $y}]] h [list [expr {$ox - $x}] [expr {$oy + $y}]] \
        v [list [expr {$ox + $x}] [expr {$oy - $y}]] 90 [list [expr {$ox + $y}] [expr {$oy - $x}]]] $orient
}

# Place a cell in the frame
proc put {cell orient x y} {
    if {$::mirror < 0} {lassign [list [dict get {0 h h 0} $orient] [expr {-$x}]] orient x}
    box values 0 0 0 0
    getcell $cell {*}[expr {$orient eq "0" ? "" : $orient}] child 0 0 parent $x $y
}

# Draw a kit device as a cell
proc kit {cell device args} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${device}_draw [dict merge [sky130::sky130_fd_pr__${device}_defaults] $args]
    property FIXED_BBOX
}

# Draw m3 tracks {net y ends} to their ends and stubs {net x y layer}, the stubs vertical on m2 or m4
proc tracks {table stubs} {
    set reach {}
    foreach track $table {
        lassign $track name y ends
        dict set level $name $y
        foreach x $ends {dict lappend reach $name $x}
    }
    foreach stub $stubs {
        lassign $stub name x y layer
        set yt [dict get $level $name]
        if {$y != $yt} {vwire $layer $x $y $yt [dict get {m2 56 m4 68} $layer]}
        via [dict get {m2 2 m4 3} $layer] $x $yt
        dict lappend reach $name $x
    }
    dict for {name xs} $reach {
        hwire m3 [dict get $level $name] [expr {[tcl::mathfunc::min {*}$xs] - 42}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 42}] 68
    }
    return $reach
}

# Draw a transistor cell, pins on m2: gate above the fingers, source across them, drain below
proc mos_cell {name model finger_w l fingers {rail 1}} {
    lassign [kit $name $model w $finger_w l $l nf $fingers m 1 topc 1 botc 0 viagt [expr {$rail ? 100 : 0}]] \
        bx1 by1 bx2 by2
    set pitch [u [expr {$l + 0.29}]]
    set x0 [expr {-$fingers * $pitch / 2}]
    set xg0 [expr {$x0 + $pitch / 2}]
    lassign [measure metal1 [expr {$x0 - 2}] $by1 [expr {$x0 + 2}] [expr {$by2 - 60}]] - sy1 - sy2
    lassign [measure metal1 [expr {$xg0 - 2}] $by1 [expr {$xg0 + 2}] [expr {$by2 - 60}]] - gy1 - gy2
    lassign [measure metal1 $x0 [expr {$gy1 + 2}] [expr {$x0 + $pitch}] [expr {$gy2 - 2}]] gx1 - gx2 -

    # Join gates and strips
    set xg [expr {$x0 + 150}]
    set yg [mid $gy1 $gy2]
    rect m1 $gx1 $gy1 [expr {max($xg + 36, $xg0 + ($fingers - 1) * $pitch + ($gx2 - $gx1) / 2)}] $gy2
    via 1 $xg $yg
    set ys [mid $sy1 $sy2]
    set xd [expr {max($x0 + $fingers * $pitch + 100, $x0 + 300)}]
    set yd [expr {$sy1 - 54}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$x0 + $k * $pitch}]
        if {$k % 2} {vwire m1 $x $yd $sy1 46} else {via 1 $x $ys}
    }
    rect m2 [expr {$x0 - 26}] [expr {$ys - 26}] [expr {$x0 + 2 * ($fingers / 2) * $pitch + 26}] [expr {$ys + 26}]
    rect m1 [expr {$x0 + $pitch - 23}] [expr {$yd - 26}] [expr {$xd + 36}] [expr {$yd + 26}]
    via 1 $xd $yd
    save $name
    dict create G [list $xg $yg] S [list $x0 $ys] D [list $xd $yd] ring [list $bx1 $by1 $bx2 $by2]
}

# Draw a long transistor as rows of at most 26 um
# Only the top row has its ring metal, so that the drain bar of a row above never meets it.
proc mos_stack {name model finger_w l fingers} {
    set rows 1
    while {$fingers % $rows != 0 || $fingers / $rows * ($l + 0.29) > 26} {incr rows}
    if {$rows == 1} {return [mos_cell $name $model $finger_w $l $fingers]}
    set top [mos_cell ${name}_top $model $finger_w $l [expr {$fingers / $rows}]]
    mos_cell ${name}_row $model $finger_w $l [expr {$fingers / $rows}] 0
    lassign [dict get $top ring] rx1 ry1 rx2 ry2
    set step [expr {$ry2 - $ry1}]
    set rise [expr {($rows - 1) * $step}]
    load $name
    for {set k 0} {$k < $rows} {incr k} {
        put ${name}_[expr {$k == $rows - 1 ? "top" : "row"}] 0 0 [expr {$k * $step}]
    }
    foreach role {G S D} {
        lassign [dict get $top $role] x y
        for {set k 0} {$k < $rows} {incr k} {via 2 $x [expr {$y + $k * $step}]}
        vwire m3 $x $y [expr {$y + $rise}] 60
        dict set top $role [list $x [expr {$y + $rise}]]
    }
    save $name
    dict set top ring [list $rx1 $ry1 $rx2 [expr {$ry2 + $rise}]]
}

# Draw the tie switch, mirror-symmetric about its gate
proc tie_cell {} {
    lassign [kit hosic_tie nfet_01v8_lvt w 0.84 l 0.15 topc 0 botc 1 viagt 100] bx1 by1 bx2 by2
    lassign [measure metal1 -46 $by1 -42 [expr {$by2 - 60}]] - sy1 - sy2
    lassign [measure metal1 -2 [expr {$by1 + 60}] 2 $sy1] - gy1 - gy2
    set yg [expr {$gy1 - 50}]
    rect m1 -36 [expr {$yg - 26}] 36 $gy2
    via 1 0 $yg
    set ys [expr {$sy2 - 36}]
    foreach x {-44 44} {
        hwire m1 $ys $x [expr {$x * 160 / 44}] 46
        via 1 [expr {$x * 160 / 44}] $ys
        hwire m2 $ys [expr {$x * 160 / 44}] [expr {$x * 256 / 44}] 52
        via 2 [expr {$x * 256 / 44}] $ys
    }
    save hosic_tie
    dict create G [list 0 $yg] L [list -256 $ys] R [list 256 $ys] ring [list $bx1 $by1 $bx2 $by2]
}

# Draw a transmission gate half on strips A A B B A
proc tg_half {name model finger_w rail} {
    lassign [kit $name $model w $finger_w l 0.35 nf 4 min_allc 1 via$rail 100] bx1 by1 bx2 by2
    set pitch [u 0.64]
    set x0 [expr {-2 * $pitch}]
    lassign [measure metal1 [expr {$x0 - 2}] [expr {$by1 + 60}] [expr {$x0 + 2}] [expr {$by2 - 60}]] - sy1 - sy2
    lassign [measure metal1 [expr {$x0 + $pitch / 2 - 2}] [expr {$by1 + 60}] [expr {$x0 + $pitch / 2 + 2}] 0] - ly1 - ly2
    lassign [measure metal1 [expr {$x0 + 3 * $pitch / 2 - 2}] 0 [expr {$x0 + 3 * $pitch / 2 + 2}] [expr {$by2 - 60}]] - uy1 - uy2
    lassign [measure metal1 $x0 [expr {$uy1 + 2}] [expr {$x0 + 2 * $pitch}] [expr {$uy2 - 2}]] px1 - px2 -
    set well [measure nwell [expr {$bx1 - 200}] [expr {$by1 - 200}] [expr {$bx2 + 200}] [expr {$by2 + 200}]]
    save $name
    dict create strip [list $sy1 $sy2] lower [list $ly1 $ly2] upper [list $uy1 $uy2] \
        half_pad [expr {($px2 - $px1) / 2}] ring [list $bx1 $by1 $bx2 $by2] well $well
}

# Draw the switch cell, NMOS half below
# A is strapped between the halves and B at their outer ends, so that A and B meet only across the gates.
proc switch_cell {} {
    set n [tg_half hosic_switch_n nfet_01v8_lvt 1 gb]
    set p [tg_half hosic_switch_p pfet_01v8_lvt 1.5 gt]
    set pitch [u 0.64]
    set x0 [expr {-2 * $pitch}]
    set hp [dict get $n half_pad]
    lassign [dict get $n ring] bx1 nby1 bx2 nby2
    lassign [dict get $p ring] - pby1 - pby2
    set dy [expr {$nby2 - $pby1 + [u 1.6]}]
    load hosic_switch
    put hosic_switch_n 0 0 0
    put hosic_switch_p 0 0 $dy
    lassign [concat [dict get $n strip] [dict get $n upper] [dict get $n lower]] nsy1 nsy2 nuy1 nuy2 nly1 nly2
    lassign [dict get $p strip] psy1 psy2
    lassign [lmap y [concat [dict get $p upper] [dict get $p lower]] {expr {$y + $dy}}] puy1 puy2 ply1 ply2
    lassign [list [mid $nuy1 $nuy2] [mid $nly1 $nly2] [mid $ply1 $ply2] [mid $puy1 $puy2]] ya_n yb_n ya_p yb_p
    lassign [list [expr {$x0 + 56}] [expr {$x0 + 366}]] xa xb

    # Strap A and B
    foreach {a_end b_end ya yb} [list [expr {$nsy2 - 36}] [expr {$nsy1 + 36}] $ya_n $yb_n \
            [expr {$dy + $psy1 + 36}] [expr {$dy + $psy2 - 36}] $ya_p $yb_p] {
        foreach k {0 1 4 2 3} end [list $a_end $a_end $a_end $b_end $b_end] y [list $ya $ya $ya $yb $yb] {
            via 1 [expr {$x0 + $k * $pitch}] $end
            vwire m2 [expr {$x0 + $k * $pitch}] $end $y 52
        }
        hwire m2 $ya [expr {$x0 - 26}] [expr {$x0 + 4 * $pitch + 26}] 76
        hwire m2 $yb [expr {$x0 + 2 * $pitch - 26}] [expr {$x0 + 3 * $pitch + 26}] 76
        via 2 $xb $yb
    }
    set ya [mid $ya_n $ya_p]
    vwire m2 $xa $ya_n $ya_p 56
    vwire m3 $xb $yb_n $yb_p 60
    via 2 $xa $ya
    pad m3 $xa $ya 42 60
    via 3 $xb $yb_p

    # Join EN
    rect m1 [expr {$x0 + 3 * $pitch / 2 - $hp}] $nuy1 [expr {$x0 + 7 * $pitch / 2 + $hp}] $nuy2
    rect m1 [expr {$x0 + $pitch / 2 - $hp}] $ply1 [expr {$x0 + 5 * $pitch / 2 + $hp}] $ply2
    set xen [expr {$x0 + 216}]
    vwire m1 $xen $nuy1 $ply2 46
    set yen [expr {($nby2 + $dy + $pby1) / 2}]
    stack $xen $yen 1 4

    # Join ENB round the left
    set xl [expr {$x0 - 94}]
    rect m1 [expr {$xl - 36}] $nly1 [expr {$x0 + 5 * $pitch / 2 + $hp}] $nly2
    rect m1 [expr {$xl - 36}] $puy1 [expr {$x0 + 7 * $pitch / 2 + $hp}] $puy2
    via 1 $xl $yb_n
    via 1 $xl $yb_p
    vwire m2 $xl $yb_n $yb_p 52
    stack $xl $yb_p 2 4
    save hosic_switch
    lassign [dict get $p well] wx1 wy1 wx2 wy2
    dict create A [list $xa $ya] B [list $xb $yb_p] EN [list $xen $yen] ENB [list $xl $yb_p] \
        vss $nby1 vdd [expr {$dy + $pby2}] x1 $bx1 x2 $bx2 well [list $wx1 [expr {$wy1 + $dy}] $wx2 [expr {$wy2 + $dy}]]
}

# Draw a MIM unit, bottom plate up to an m4 strip on the right
proc cap_cell {name side} {
    lassign [kit $name cap_mim_m3_1 w $side l $side] bx1 by1 bx2 by2
    select top cell
    set outline [box values]
    set top [measure metal4 $bx1 $by1 $bx2 $by2]
    set bottom [measure metal4 $bx2 $by1 [lindex $outline 2] $by2]
    save $name
    dict create top $top bottom $bottom outline $outline
}

# Draw a column of MIM units, pins at its foot
# The foot is 2 um below the lowest unit, so that via pads there keep the 1.34 um of capm.11.
proc cap_column {name side count} {
    set unit [cap_cell ${name}_unit $side]
    lassign [dict get $unit outline] ox1 oy1 ox2 oy2
    lassign [dict get $unit top] tx1 ty1
    lassign [dict get $unit bottom] sx1 sy1 sx2
    set step [expr {$oy2 - $oy1 + [u 1.4]}]
    set foot [expr {$oy1 - [u 2]}]
    set head [expr {($count - 1) * $step}]
    load $name
    for {set k 0} {$k < $count} {incr k} {put ${name}_unit 0 0 [expr {$k * $step}]}
    vwire m4 [expr {$tx1 + 140}] $foot [expr {$head + $ty1 + 100}] 200
    rect m4 $sx1 $foot $sx2 [expr {$head + $sy1 + 100}]
    save $name
    dict create top [list [expr {$tx1 + 140}] $foot] bottom [list [mid $sx1 $sx2] $foot] \
        outline [list $ox1 $foot $ox2 [expr {$head + $oy2}]]
}

# Draw the poly resistor
proc resistor_cell {name w l} {
    lassign [kit $name res_high_po_0p35 w $w l $l viagl 100] bx1 by1 bx2 by2
    lassign [measure metal1 [expr {$bx1 + 60}] 0 [expr {$bx2 - 60}] [expr {$by2 - 60}]] - uy1 - uy2
    lassign [measure metal1 [expr {$bx1 + 60}] [expr {$by1 + 60}] [expr {$bx2 - 60}] 0] - ly1 - ly2
    via 1 0 [mid $uy1 $uy2]
    via 1 0 [mid $ly1 $ly2]
    save $name
    dict create P [list 0 [mid $uy1 $uy2]] M [list 0 [mid $ly1 $ly2]] left $by1
}

# Stub a placed cell's pins, given as {role net ...}, from m2 or from m4 down a stack
proc pin_stubs {pins orient ox oy nets layer {stacked 0}} {
    set stubs {}
    dict for {role net} $nets {
        lassign [place_point $orient $ox $oy [dict get $pins $role]] x y
        if {$stacked} {stack $x $y 2 4}
        lappend stubs [list $net $x $y $layer]
    }
    return $stubs
}

# List the amplifier half: model, width, length, fingers, copies, drain gate source, origin, orientation
# Drain and source may be given in either order, since LVS permutes them.
set amp_devices {
    M5  pfet_01v8_lvt 24   0.5  4 1  mirror_gate VBPC        mirror_a    -4.35   13.855 v
    M7  pfet_01v8_lvt 7    1    1 1  mirror_a    mirror_gate VDD         -8.915  14.355 v
    M8  pfet_01v8_lvt 7    1    1 1  mirror_b    mirror_gate VDD         -12.545 14.355 v
    M6  pfet_01v8_lvt 24   0.5  4 1  stage1      VBPC        mirror_b    -17.11  13.855 v
    M9  pfet_01v8     64   0.35 8 1  OUT         stage1      VDD         -23.59  14.855 v
    M1  nfet_01v8_lvt 48   1    4 1  cascode_a   IN          VSS         -5.35   -6.63  0
    M3  nfet_01v8_lvt 6.4  0.5  1 1  mirror_gate VBNC        cascode_a   -10.815 -3.83  0
    M4  nfet_01v8     6.4  0.5  1 1  stage1      VBNC        cascode_b   -14.095 -3.83  0
    M2  nfet_01v8     1.5  4    1 8  cascode_b   VBN         VSS         -25.41  -4.14  0
    M10 nfet_01v8     1.5  4    1 30 OUT         VBN         VSS         -49.2   -12.42 0
}

# List its resistor, its capacitors and the channel nets they join, and its channel from the NMOS row up
set amp_resistor {0.35 1.0 zero stage1 -66.885 -0.74}
set amp_capacitors {C1 12.1 7 zerop AOUTP  C2 12.1 2 AOUTP VSS:top}
set amp_tracks {VSS OUT VBN VBNC VBPC cascode_a cascode_b mirror_a mirror_b mirror_gate stage1 zero VDD}

# Draw the amplifier half
proc amp_half {trunks} {
    global amp_devices amp_resistor amp_tracks
    foreach {name model w l nf m d g s x y orient} $amp_devices {
        set pins($name) [mos_stack hosic_amp_[string tolower $name] $model [expr {double($w) / $nf}] $l [expr {$nf * $m}]]
    }
    lassign $amp_resistor w l a b x y
    set resistor [resistor_cell hosic_amp_r1 $w $l]
    load hosic_amp_half
    put hosic_amp_r1 90 [u $x] [u $y]
    set stubs [pin_stubs $resistor 90 [u $x] [u $y] [list P $a M $b] m2]
    set rail_lower [expr {[u $x] + [dict get $resistor left]}]
    set rail_upper 0
    set top 0
    foreach {name model w l nf m d g s x y orient} $amp_devices {
        put hosic_amp_[string tolower $name] $orient [u $x] [u $y]
        set upper [expr {$orient eq "v"}]
        lappend stubs {*}[pin_stubs $pins($name) $orient [u $x] [u $y] [list D $d G $g S $s] \
            [expr {$upper ? "m4" : "m2"}] $upper]
        lassign [dict get $pins($name) ring] rx1 ry1 - ry2
        if {$upper} {
            set rail_upper [expr {min($rail_upper, [u $x] + $rx1)}]
            set top [expr {max($top, $ry2 - $ry1)}]
        } else {
            set rail_lower [expr {min($rail_lower, [u $x] + $rx1)}]
        }
    }

    # Take the input gate out of the channel
    set gate [lrange [lsearch -inline -index 0 $stubs IN] 1 2]
    set stubs [lsearch -all -inline -not -index 0 $stubs IN]

    # Join the rings and cover the PMOS row
    set y_upper [u [expr {0.7 * [llength $amp_tracks] + 1.1}]]
    hwire m1 0 $rail_lower [u -1] 46
    via 1 [u -1] 0
    hwire m1 $y_upper $rail_upper [u -1] 46
    stack [u -1] $y_upper 1 4
    lappend stubs [list VSS [u -1] 0 m2] [list VDD [u -1] $y_upper m4]
    rect nwell [expr {$rail_upper - [u 0.4]}] [expr {$y_upper - [u 0.4]}] 0 [expr {$y_upper + $top + [u 0.4]}]

    # Draw the channel
    set table {}
    foreach name $amp_tracks i [lsearch -all $amp_tracks *] {
        set ends [expr {$name in {VSS VDD VBN VBNC VBPC} ? 0 : ""}]
        if {[dict exists $trunks $name]} {lappend ends [dict get $trunks $name]}
        lappend table [list $name [u [expr {0.9 + 0.7 * $i}]] $ends]
        dict set levels $name [u [expr {0.9 + 0.7 * $i}]]
    }
    tracks $table $stubs
    save hosic_amp_half
    dict create tracks $levels top [expr {$y_upper + $top + [u 0.4]}] gate $gate
}

# List the capacitor units: kind, top plate, bottom plate, side the top plate leaves by
# Summing-side and driven plates leave to different gaps, or to the two ends of one gap with VSS between.
set unit_side {c 5.97 ch 6.92 cm 3.39 d 5.97}
set units {
    d0  {d VSS VSS L}   d   {d VSS VSS R}
    c1p {c bp tp R}     c1n {c bn tn R}
    c2p {c sp x2p R}    c2n {c sn x2n R}
    c3p {c y3p x3p R}   c3n {c y3n x3n R}
    chr {ch gp sp R}    chl {ch gp sp L}
    cma {cm imp omap R} cmb {cm imn oman R}
}

# List the left columns of the array, rows from the bottom
# Each of C1, C2 and C3 of a half has its centroid at the array centre once mirrored. C_H stays on its half.
set columns {
    {d0 d0  d0  d0 d0  d0  d0  d0  d0 d0  d0  d0}
    {d  c1p c1p d  chr chr chr chr d  c1n c1n d}
    {d  c2p c2p d  chl chl chl chl d  c2n c2n d}
    {d  c3p c3p d  d   cma cmb d   d  c3n c3n d}
}

# List the tracks of each gap, the centre one last
# The centre gap's tracks sit 1.25 um or more from the axis, clear of the crossovers.
set gaps {
    {tn tp sp VSS}
    {VSS bn bp VSS gp VSS x2p x2n VSS}
    {VSS sn sp VSS VSS x3p x3n omap oman VSS}
    {VSS y3n y3p imp imn}
}

# List the main channel from the switch row up, "-" for the summing-node switches
# The enables run lowest, away from the summing side. A net next to its twin swaps with it at the axis.
set channel {
    M_ENB DZ_EN DZ_ENB DP_EN DP_ENB DN_EN DN_ENB I1_EN I1_ENB C1_EN C1_ENB MO_EN MO_ENB
    RE_EN RE_ENB CMR_ENB VDD VCM VREFP VREFN VOUTP VOUTN VINP AOUTP zerop VSS:low
    R_EN R_ENB P2_EN P2_ENB CMR_EN M_EN TIE_EN TIE_ENB VSUM VSS:mid - - - - -
    tp tn sp sn y3p y3n imp imn VSS:top bp bn x2p x2n x3p x3n omap ombp oman
}

# List the transmission gates from the axis out
set switches {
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

# List the summing-node switches from the axis out: name, width, drain, gate, source
set nswitches {
    xtiedp 0.42 tp  TIE_ENB tp      xtrp   0.84 tp  R_EN    VSUM
    xtsp   0.84 tp  P2_EN   sp      xtsdp  0.42 sp  P2_ENB  sp
    xsrp   0.84 sp  R_EN    VSUM    xsrdp  0.42 sp  R_ENB   sp
    xc3sp  0.84 y3p M_EN    sp      xc3vp  0.84 y3p R_EN    VSUM
    xcmsp  0.84 imp P2_EN   sp      xcmvp  0.84 imp CMR_EN  VSUM
}

# Place the switch rows, the trunks (channel net, amplifier net, x) and the neutralising plates
set switch_first -38.29
set nsw_first -3.3
set nsw_pitch 2.86
set trunk_x {VSS:low VSS -35.125 VDD VDD -34.275 AOUTP OUT -33.425 zerop zero -32.575}
set neutral_w 3.5
set neutral_h 3.55

# Draw the cells
set top_cell hosic_integrator
puts "layout: cells"
set switch [switch_cell]
foreach width {0.84 0.42} {
    set nsw($width) [mos_cell hosic_nsw_[string map {. p} $width] nfet_01v8_lvt $width 0.15 1]
}
dict for {kind side} $unit_side {
    set cell hosic_cap_[string map {. p} $side]
    dict set unit_cell $kind $cell
    if {![info exists geometry($cell)]} {set geometry($cell) [cap_cell $cell $side]}
}
set trunks {}
foreach {name amp_name x} $trunk_x {dict set trunks $amp_name [u $x]}
set amp [amp_half $trunks]
foreach {name side count a b} $amp_capacitors {
    set amp_column($name) [cap_column hosic_amp_[string tolower $name] $side $count]
}
set tie [tie_cell]

# Stack the rows
load $top_cell
put hosic_amp_half 0 0 0
put hosic_amp_half h 0 0
set band_y [expr {[dict get $amp top] + [u 1.05]}]
set switch_y [expr {[dict get $amp top] + [u 2.1] - [dict get $switch vss]}]
set row_top [expr {$switch_y + [dict get $switch vdd]}]
set link_y [expr {$row_top + [u 0.75]}]
foreach name $channel i [lsearch -all $channel *] {
    set track_y($name) [expr {$row_top + [u 1.7] + $i * [u 0.64]}]
}
set array_y [expr {$track_y([lindex $channel end]) + [u 1.2]}]
set nsw_y [expr {($track_y(VSS:mid) + $track_y(tp)) / 2}]
set ring_y [expr {$nsw_y + [u 1.26]}]

# Place the array's columns and tracks
lassign {0 0} slot_w slot_h
foreach cell [array names geometry] {
    lassign [dict get $geometry($cell) outline] x1 y1 x2 y2
    set slot_w [expr {max($slot_w, $x2 - $x1)}]
    set slot_h [expr {max($slot_h, $y2 - $y1 + [u 1.2])}]
}
set right [u -4.65]
set column_x {}
set track_x [list [lmap k {0 1 2 3 4} {u [expr {-3.25 + 0.5 * $k}]}]]
foreach column [lreverse $columns] gap [lreverse [lrange $gaps 0 2]] {
    set column_x [linsert $column_x 0 [expr {$right - $slot_w / 2}]]
    set right [expr {$right - $slot_w}]
    if {$gap ne ""} {
        set right [expr {$right - [u [expr {0.5 * [llength $gap] + 2.3}]]}]
        set track_x [linsert $track_x 0 [lmap k [lsearch -all $gap *] {expr {$right + [u 1.4] + $k * [u 0.5]}}]]
    }
}

# Draw the P half outside the amplifier, then the N half
puts "layout: halves"
foreach mirror {1 -1} {
    load $top_cell
    set stubs {}
    set reach {}

    # Place the units and stub their plates
    # Stubs enter a gap 1.8 um off the slot centre from the left and 0.8 um off it from the right, so that
    # the via stacks of one row never stand side by side.
    foreach column $columns xc $column_x c {0 1 2 3} {
        foreach name $column r [lsearch -all $column *] {
            lassign [dict get $units $name] kind top bottom top_side
            set cell [dict get $unit_cell $kind]
            lassign [dict get $geometry($cell) outline] x1 y1 x2 y2
            set yc [expr {$array_y + [u 1.0] + $r * $slot_h + $slot_h / 2}]
            set oy [expr {$yc - [mid $y1 $y2]}]
            set flip [expr {$top_side eq "R"}]
            set ox [expr {$flip ? $xc + [mid $x1 $x2] : $xc - [mid $x1 $x2]}]
            put $cell [expr {$flip ? "h" : "0"}] $ox $oy
            foreach plate {top bottom} plate_net [list $top $bottom] sign {1 -1} {
                lassign [dict get $geometry($cell) $plate] px1 py1 px2 py2
                lassign [expr {$flip ? [list [expr {$ox - $px2}] [expr {$ox - $px1}]] : \
                    [list [expr {$ox + $px1}] [expr {$ox + $px2}]]}] px1 px2
                set to_right [expr {($plate eq "top") == $flip}]
                set gap [expr {$to_right ? $c : $c - 1}]
                set list [lindex $gaps $gap]
                set k [lsearch $list $plate_net]

                # Short a dummy's plates and take the bottom one to VSS
                if {$kind eq "d"} {
                    if {$plate eq "top"} {
                        lassign [list $px1 $px2 [expr {$oy + [mid $py1 $py2]}]] t1 t2 ty
                        continue
                    }
                    hwire m4 $ty [expr {$px1 > $t2 ? $t2 - 40 : $px2 - 40}] [expr {$px1 > $t2 ? $px1 + 40 : $t1 + 40}] 200
                    set k [lindex [lsearch -all $list VSS] [expr {$to_right ? 0 : "end"}]]
                }
                set xt [lindex $track_x $gap $k]
                set ys [expr {$yc + $sign * [u [expr {$to_right ? 1.8 : 0.8}]]}]
                set ys [expr {min(max($ys, $oy + $py1 + 40), $oy + $py2 - 40)}]
                hwire m4 $ys [expr {$to_right ? $px2 - 40 : $px1 + 40}] $xt 68
                stack $xt $ys 2 4
                dict lappend reach $gap,$k $ys

                # Shield the gate's stubs
                if {$plate_net eq "gp"} {
                    set edge [lindex $track_x $gap [expr {$to_right ? 0 : "end"}]]
                    rect m3 [expr {$edge + ($to_right ? -38 : 38)}] [expr {$ys - 60}] \
                        [expr {$xt + ($to_right ? -[u 0.5] - 20 : [u 0.5] + 20)}] [expr {$ys + 60}]
                    via 2 $edge $ys
                }
            }
        }
    }

    # Run the gap tracks down
    foreach list $gaps gap {0 1 2 3} {
        set top [tcl::mathfunc::max {*}[concat {*}[lmap k [lsearch -all $list *] {
            expr {[dict exists $reach $gap,$k] ? [dict get $reach $gap,$k] : 0}}]]]
        foreach name $list xt [lindex $track_x $gap] k [lsearch -all $list *] {
            if {$name eq "gp"} {
                set gate_x $xt
                vwire m2 $xt [expr {$array_y + 4}] [tcl::mathfunc::max {*}[dict get $reach $gap,$k]] 56
            } else {
                vwire m2 $xt $array_y [expr {$name eq "VSS" ? $top : [tcl::mathfunc::max {*}[dict get $reach $gap,$k]]}] 56
                lappend stubs [list [expr {$name eq "VSS" ? "VSS:top" : $name}] $xt $array_y m2]
            }
        }
    }

    # Place the transmission gates, the gate's turned
    set step [expr {[dict get $switch x2] - [dict get $switch x1]}]
    set i 0
    foreach {name a b en enb} $switches {
        set ox [expr {[u $switch_first] - $i * $step - ($i > 0 ? [u 1.5] : 0)}]
        incr i
        set turn [expr {$a eq "gp" ? "h" : "0"}]
        put hosic_switch $turn $ox $switch_y
        foreach role {A B EN ENB} pin_net [list $a $b $en $enb] {
            lassign [place_point $turn $ox $switch_y [dict get $switch $role]] px py
            if {$pin_net eq "gp"} {
                set gate_switch [list $px $py]
                continue
            }
            if {$role eq "A"} {via 3 $px $py}
            lappend stubs [list $pin_net $px $py m4]
        }
    }

    # Tie the rails
    foreach rail {vss vdd} name {VSS:low VDD} gap {0.8 1.6} {
        set y [expr {$switch_y + [dict get $switch $rail]}]
        set tie_x [expr {$ox + [dict get $switch x1] - [u $gap]}]
        hwire m1 $y [expr {[u $switch_first] + [dict get $switch x2]}] $tie_x 46
        stack $tie_x $y 1 4
        lappend stubs [list $name $tie_x $y m4]
    }

    # Wall off the gate's switch
    set first [u $switch_first]
    lassign [dict get $switch well] wx1 wy1 wx2 wy2
    rect nwell [expr {$first + $wx1 + 10}] [expr {$switch_y + $wy1}] \
        [expr {$first - $step - [u 1.5] + $wx2 - 10}] [expr {$switch_y + $wy2}]
    set x [expr {$first + [dict get $switch x1] - [u 0.49]}]
    set y1 [expr {$switch_y + [dict get $switch vss]}]
    set y2 [expr {$switch_y + [dict get $switch vdd] - [u 0.5]}]
    via 1 $x $y1
    via 2 $x [expr {$y1 + 10}]
    vwire m2 $x $y1 $y2 80
    vwire m3 $x [expr {$y1 - 23}] $y2 80

    # Place the summing-node switches
    set i 0
    foreach {name width d g s} $nswitches {
        set ox [u [expr {$nsw_first - $i * $nsw_pitch}]]
        incr i
        set oy [expr {$ring_y - [lindex [dict get $nsw($width) ring] 3]}]
        put hosic_nsw_[string map {. p} $width] 0 $ox $oy
        lappend stubs {*}[pin_stubs $nsw($width) 0 $ox $oy [list D $d G $g S $s] m4 1]
    }

    # Tie their rings to the gate's VSS cover
    hwire m1 $ring_y [expr {$gate_x + [u 0.475]}] 0 46
    via 1 [expr {$gate_x + [u 0.475]}] $ring_y
    foreach name {VSS:low VSS:mid VSS:top} {
        via 2 $gate_x $track_y($name)
        lappend stubs [list $name $gate_x $track_y($name) m2]
    }

    # Run the trunks
    foreach {name amp_name x} $trunk_x {
        set y [dict get $amp tracks $amp_name]
        via 3 [u $x] $y
        lappend stubs [list $name [u $x] $y m4]
    }

    # Draw the gate route, m1 under a VSS cover
    lassign [dict get $amp gate] pin_x pin_y
    via 1 $gate_x [expr {$array_y + 40}]
    vwire m1 $gate_x [expr {$band_y - 23}] [expr {$array_y + 40}] 46
    rect m2 [expr {$gate_x - [u 0.64]}] [expr {$band_y - 90}] [expr {$gate_x + [u 0.64]}] [expr {$array_y - 30}]
    hwire m1 $band_y $gate_x $pin_x 46
    via 1 $pin_x $band_y
    rect m2 [expr {$gate_x - [u 0.64]}] [expr {$band_y - 110}] [expr {$pin_x - 90}] [expr {$band_y + 110}]
    foreach y [list [expr {$band_y - 90}] [expr {$band_y + 90}]] start [list [expr {$gate_x - 92}] [expr {$gate_x + 92}]] {
        hwire m1 $y $start [expr {$pin_x - 90}] 40
        via 1 [expr {$start + 36}] $y
        via 1 [expr {$pin_x - 126}] $y
    }
    vwire m2 $pin_x $pin_y $band_y 56

    # Neutralise the offset switch
    # Its strips put about 1.1 fF from VOUTP onto gp, lowering lambda by about 0.5 %. A gp plate on m2
    # under a VOUTN plate on m3 cancels it differentially and leaves common mode to the C_M loop.
    set plate [list [expr {$pin_x - [u $neutral_w] / 2}] [expr {$band_y + [u 1.5]}] \
        [expr {$pin_x + [u $neutral_w] / 2}] [expr {$band_y + [u [expr {1.5 + $neutral_h}]]}]]
    vwire m2 $pin_x $band_y [lindex $plate 1] 56
    rect m2 {*}$plate
    rect m3 {*}$plate
    via 3 $pin_x [lindex $plate 3]
    lappend stubs [list VOUTN $pin_x [lindex $plate 3] m4]

    # Join the gate's switch
    lassign $gate_switch switch_x switch_pad
    vwire m3 $switch_x $switch_pad $link_y 60
    stack $switch_x $link_y 1 3
    hwire m1 $link_y $switch_x $gate_x 46
    rect m2 [expr {$switch_x + 90}] [expr {$link_y - 60}] $gate_x [expr {$link_y + 60}]

    # Place the amplifier's capacitors
    set x [expr {[lindex $column_x 0] - $slot_w / 2 - [u 2]}]
    foreach {name side count a b} $amp_capacitors {
        lassign [dict get $amp_column($name) outline] ox1 oy1 ox2 oy2
        set ox [expr {$x - $ox2}]
        put hosic_amp_[string tolower $name] 0 $ox [expr {$array_y - $oy1}]
        lappend stubs {*}[pin_stubs $amp_column($name) 0 $ox [expr {$array_y - $oy1}] [list top $a bottom $b] m2 1]
        set x [expr {$ox + $ox1 - [u 2]}]
    }

    # Draw the channel and label it
    set special [dict create M_ENB [list [u -2] 0] TIE_EN [list [u -2] 0] VINP [u -90]]
    set table [lmap name [lsearch -all -inline -not $channel -] {
        set base [lindex [split $name :] 0]
        set ends [expr {[twin $base] eq $base ? 0 : ([twin $base] in $channel ? [u -1.3] : "")}]
        list $name $track_y($name) [expr {[dict exists $special $name] ? [dict get $special $name] : $ends}]
    }]
    dict for {name xs} [tracks $table $stubs] {
        label_at [lindex [split $name :] 0] m3 [tcl::mathfunc::min {*}$xs] $track_y($name)
    }
    label_at gp m2 $gate_x [expr {$array_y + [u 2]}]
}
set mirror 1

# Place the tie switch
set oy [expr {$ring_y - [lindex [dict get $tie ring] 3]}]
put hosic_tie 0 0 $oy
foreach role {L R G} name {tp tp TIE_EN} layer {m3 m3 m2} {
    lassign [dict get $tie $role] x y
    vwire $layer $x [expr {$y + $oy}] $track_y($name) 60
}
via 2 0 $track_y(TIE_EN)

# Cross the twins over, one net stepping on m3 and the other hopping over it on m4
# The P net steps at every other pair and every hop crosses on the lower track, so neighbouring pairs see alike.
set step_p 1
foreach name $channel {
    if {[twin $name] ne $name && [lsearch $channel [twin $name]] == [lsearch $channel $name] + 1} {
        set ya $track_y($name)
        set yb $track_y([twin $name])
        lassign [expr {$step_p ? [list $ya $yb $yb $ya] : [list $yb $ya $ya $yb]}] s1 s2 h1 h2
        hwire m3 $s1 [u -1.3] 30 68
        vwire m3 0 $s1 $s2 60
        hwire m3 $s2 -30 [u 1.3] 68
        hwire m3 $h1 [u -1.3] -140 68
        via 3 -140 $h1
        vwire m4 [expr {$h1 > $h2 ? -140 : 140}] [expr {min($h1, $h2) - 34}] [expr {max($h1, $h2) + 34}] 68
        hwire m4 [expr {min($h1, $h2)}] -174 174 68
        via 3 140 $h2
        hwire m3 $h2 140 [u 1.3] 68
        set step_p [expr {!$step_p}]
    }
}

# Label the bias ports
foreach name {VBN VBNC VBPC} {
    set y [dict get $amp tracks $name]
    rect m3 [u -0.6] [expr {$y - 34}] [u 0.4] [expr {$y + 34}]
    label_at $name m3 [u -0.1] $y
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "layout: hosic_integrator is %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $gds_file
puts "layout: wrote $gds_file"
quit -noprompt
