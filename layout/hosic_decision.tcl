# HOSIC decision block layout

# List one half of a comparator's NMOS row, from its centre outwards: model, total width, length,
# fingers, drain gate source, sizes as in the hosic_comparator schematic. The other half holds the
# mirror twin of each device, with every net exchanged for its twin, and the tail device is split
# into two such halves.
set nmos_half {
    MDTHN nfet_01v8_lvt 4    0.5  2  CLK  THN  CLK
    MTHN  nfet_01v8_lvt 6    0.5  2  XN   THN  STHN
    MINP  nfet_01v8_lvt 6    0.5  2  XN   INP  SINP
    MDINP nfet_01v8_lvt 4    0.5  2  CLK  INP  CLK
    MLN   nfet_01v8     2    0.3  1  LN   LP   XN
    MB1NN nfet_01v8     0.42 0.15 1  BN   LN   VSS
    MB2NN nfet_01v8     0.84 0.15 1  OUTN BN   VSS
    MTAIL nfet_01v8     2    0.15 1  TAIL CLK  VSS
}

# List one half of its PMOS row in the same way
set pmos_half {
    MPN   pfet_01v8 2    0.3  1  LN   LP  VDD
    MRXN  pfet_01v8 1    0.15 1  XN   CLK VDD
    MRLN  pfet_01v8 1    0.15 1  LN   CLK VDD
    MB1NP pfet_01v8 0.84 0.15 1  BN   LN  VDD
    MB2NP pfet_01v8 1.68 0.15 1  OUTN BN  VDD
}
set twins {XN XP XP XN LN LP LP LN BN BP BP BN OUTN OUTP OUTP OUTN INP INN INN INP THN THP THP THN
    SINP SINN SINN SINP STHN STHP STHP STHN}

# List the degeneration resistors (1 by 29 um, as in the schematic) by their far ends, left to right
set degeneration {SINN STHP STHN SINP}

# List the ladder's units from left to right by their upper and lower ends, dummies at both ends
# Each unit sits at the mirror place of its twin in the other half of the ladder (R1 and R8,
# R2 and R7, R3 and R6, R4 and R5), so a gradient along the row leaves TAPH - TAPL unchanged.
set ladder {
    VSS    VSS
    UPPER1 VREFP
    LOWER2 LOWER1
    thh    UPPER2
    thl    MIDDLE
    thh    MIDDLE
    thl    LOWER1
    UPPER1 UPPER2
    LOWER2 VREFN
    VSS    VSS
}

# List the MIM capacitors of one side, from the axis outwards: side, top plate
# The ladder's 1 pF tap capacitor comes first, then the comparator's own two.
set capacitors {22 thh 15.5 thh 15.5 thl}

# List the channel's tracks from the NMOS row up
# A comparator's twin nets share a track where their spans stay on their own sides, and otherwise
# take two tracks between VSS tracks, so each has the same neighbours as its twin. VSS tracks part
# the taps from the inputs and both from the comparators' own nets.
set tracks {
    VSS {TAIL_hi TAIL_lo} {SINN_hi SINP_hi SINP_lo SINN_lo} {STHP_hi STHN_hi STHN_lo STHP_lo}
    VSS thh UPPER1 LOWER2 thl VSS VOUTP VOUTN VSS
    {XP_hi XN_hi XN_lo XP_lo} {BP_hi BN_hi BN_lo BP_lo} {HIP HIN LON LOP}
    VSS {LN_hi LN_lo} {LP_hi LP_lo} VSS STROBE VDD
}

# Name each comparator's nets in the block
set hi_nets {INP VOUTP INN VOUTN THP thh THN thl CLK STROBE OUTP HIP OUTN HIN VDD VDD VSS VSS}
set lo_nets {INP VOUTP INN VOUTN THP thl THN thh CLK STROBE OUTP LOP OUTN LON VDD VDD VSS VSS}

# Clear the output
set root [pwd]
set work $root/build/layout_decision
set gds_file $root/build/gds/hosic_decision.gds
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

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
}

proc hwire {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
}

# Draw a via centred on a point, with pads for vertical m2 and m4 and horizontal m1 and m3
proc via {level x y} {
    set spec [lindex {{via1 26 m1 36 26 m2 26 36} {via2 28 m2 28 38 m3 38 33} {via3 32 m3 42 32 m4 33 33}} \
        [expr {$level - 1}]]
    lassign $spec cut c lower lx ly upper ux uy
    rect $cut [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
}

# Stack vias from m2 to m4, with an m3 pad of the 0.24 um2 that met3.6 asks
proc stack {x y} {
    via 2 $x $y
    via 3 $x $y
    rect m3 [expr {$x - 42}] [expr {$y - 60}] [expr {$x + 42}] [expr {$y + 60}]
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

# Find a device's finger pitch, the width that a second finger adds to its cell
proc finger_pitch {model w l} {
    foreach fingers {1 2} {
        load pitch_probe_$fingers
        box values 0 0 0 0
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params nf $fingers
        sky130::sky130_fd_pr__${model}_draw $params
        lassign [property FIXED_BBOX] bx1 - bx2 -
        set width($fingers) [expr {$bx2 - $bx1}]
    }
    load hosic_decision
    cellname delete pitch_probe_1
    cellname delete pitch_probe_2
    return [expr {$width(2) - $width(1)}]
}

# Draw a transistor: gate bar above the fingers, even strips joined on m2, odd strips on m1 below
# Pins are m2 points, and every route leaves them towards +y. The ring's top side carries m1 for the rail.
proc mos_cell {name model w l fingers} {
    set finger_w [expr {double($w) / $fingers}]
    set pitch [finger_pitch $model $finger_w $l]
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${model}_defaults]
    dict set params w $finger_w
    dict set params l $l
    dict set params nf $fingers
    dict set params topc 1
    dict set params botc 0
    dict set params viagt 100
    sky130::sky130_fd_pr__${model}_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2

    # Find the strips, then the gate contacts above them
    # Contacts of short gates are staggered, so the bar covers the band of all of them.
    set x0 [expr {-$fingers * $pitch / 2}]
    set x_last [expr {$x0 + $fingers * $pitch}]
    set clear [expr {$by2 - 60}]
    lassign [measure metal1 [expr {$x0 - 2}] $by1 [expr {$x0 + 2}] $clear] - sy1 - sy2
    lassign [measure metal1 [expr {$x0 + 30}] [expr {$sy2 + 20}] [expr {$x_last - 30}] $clear] gx1 gy1 gx2 gy2

    # Join the gates, out to the pin
    set xg [expr {$x0 + 150}]
    set yg [expr {($gy1 + $gy2) / 2}]
    rect m1 $gx1 $gy1 [expr {max($gx2, $xg + 36)}] $gy2
    via 1 $xg $yg

    # Join the even strips on m2
    set ys [expr {($sy1 + $sy2) / 2}]
    for {set k 0} {$k <= $fingers} {incr k 2} {
        via 1 [expr {$x0 + $k * $pitch}] $ys
    }
    rect m2 [expr {$x0 - 26}] [expr {$ys - 26}] [expr {$x0 + 2 * ($fingers / 2) * $pitch + 26}] [expr {$ys + 26}]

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
        left [expr {min($bx1, $x0 - 42)}] right [expr {max($bx2, $xd + 42)}] top $by2 bottom $by1]
}

# Draw a row of poly resistors in one guard ring, with an m2 pad on every head
proc resistor_row {name w l count} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $count
    dict set params viagt 100
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    set upper [measure metal1 [expr {$bx1 + 100}] 0 [expr {$bx2 - 100}] [expr {$by2 - 100}]]
    set lower [measure metal1 [expr {$bx1 + 100}] [expr {$by1 + 100}] [expr {$bx2 - 100}] 0]
    set yu [expr {([lindex $upper 1] + [lindex $upper 3]) / 2}]
    set yl [expr {([lindex $lower 1] + [lindex $lower 3]) / 2}]

    # Find the heads by scanning across the upper ones
    # The scan runs along the heads' upper edge, above their contacts, which are another type.
    set heads {}
    set start ""
    set ys [expr {[lindex $upper 3] - 10}]
    for {set x [lindex $upper 0]} {$x <= [lindex $upper 2] + 10} {incr x 5} {
        set found [expr {[lindex [measure metal1 $x $ys [expr {$x + 1}] [expr {$ys + 1}]] 1] == $ys}]
        if {$found && $start eq ""} {
            set start $x
        } elseif {!$found && $start ne ""} {
            lappend heads [expr {($start + $x - 5) / 2}]
            set start ""
        }
    }
    if {[llength $heads] != $count} {
        error "$name: found [llength $heads] resistor heads, not $count"
    }
    foreach x $heads {
        via 1 $x $yu
        via 1 $x $yl
    }
    save $name
    return [dict create heads $heads upper $yu lower $yl left $bx1 right $bx2 top $by2 bottom $by1]
}

# Draw a MIM capacitor: top plate on m4 over the cap, bottom plate up to an m4 strip on the right
proc cap_cell {name side} {
    load $name
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $side
    dict set params l $side
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    lassign [property FIXED_BBOX] bx1 by1 bx2 by2
    select top cell
    lassign [box values] ox1 oy1 ox2 oy2
    lassign [measure metal4 $bx1 $by1 $bx2 $by2] tx1 ty1 tx2 ty2
    lassign [measure metal4 $bx2 $by1 $ox2 $by2] sx1 sy1 sx2 sy2
    save $name
    return [dict create top [list [expr {$tx1 + 100}] $ty2] bottom [list [expr {($sx1 + $sx2) / 2}] $sy2] \
        left $ox1 right $ox2 height [expr {$oy2 - $oy1}] base $oy1]
}

# Map a cell point into the block: orientation 0 or h (mirror x)
proc place_point {orient ox oy x y} {
    switch $orient {
        0 {list [expr {$ox + $x}] [expr {$oy + $y}]}
        h {list [expr {$ox - $x}] [expr {$oy + $y}]}
    }
}

proc place {cell orient x y} {
    switch $orient {
        0 {getcell $cell child 0 0 parent $x $y}
        hv {getcell $cell 180 child 0 0 parent $x $y}
        default {getcell $cell $orient child 0 0 parent $x $y}
    }
}

# Draw the devices once
set gap [u 0.8]
foreach {name model w l nf d g s} [concat $nmos_half $pmos_half] {
    set device($name) [mos_cell hosic_decision_[string tolower $name] $model $w $l $nf]
}
set resistors [resistor_row hosic_decision_degeneration 1 29 4]
set ladder_cell [resistor_row hosic_decision_ladder 0.35 50 [expr {[llength $ladder] / 2}]] ;# hosic_ladder's unit

puts "layout: comparator"
load hosic_decision_comparator
box values 0 0 0 0
set pins {}

# Place the resistors on the centre line, tails joined below and brought up on both sides
place hosic_decision_degeneration 0 0 [expr {-[dict get $resistors top]}]
foreach head [dict get $resistors heads] net $degeneration {
    lappend pins [list $net $head [expr {[dict get $resistors upper] - [dict get $resistors top]}] m2]
}
set yl [expr {[dict get $resistors lower] - [dict get $resistors top]}]
set tail_x [expr {[dict get $resistors right] + [u 0.6]}]
hwire m2 $yl [expr {-$tail_x - 28}] [expr {$tail_x + 28}] 52
lappend pins [list TAIL $tail_x $yl m2] [list TAIL [expr {-$tail_x}] $yl m2]

# Place each NMOS device right of the resistors and its twin mirrored on the left, rings' top sides
# on the rail at y = 0
set x [expr {$tail_x + [u 0.6]}]
foreach {name model w l nf d g s} $nmos_half {
    set cell $device($name)
    set ox [expr {$x - [dict get $cell left]}]
    set oy [expr {-[dict get $cell top]}]
    place hosic_decision_[string tolower $name] 0 $ox $oy
    place hosic_decision_[string tolower $name] h [expr {-$ox}] $oy
    foreach role {D G S} net [list $d $g $s] {
        lassign [dict get $cell $role] px py
        set twin [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
        lappend pins [list $net [expr {$ox + $px}] [expr {$oy + $py}] m2] \
            [list $twin [expr {-$ox - $px}] [expr {$oy + $py}] m2]
    }
    set x [expr {$ox + [dict get $cell right] + $gap}]
}
set row_right [expr {$x - $gap + [u 0.6]}]
hwire m1 0 [expr {-$row_right}] $row_right 46

# Place the PMOS row in the same way, mirrored in y, rings' bottom sides on its rail
set height 0
foreach {name model w l nf d g s} $pmos_half {
    set height [expr {max($height, [dict get $device($name) top] - [dict get $device($name) bottom])}]
}
set y_upper [expr {[u 0.9] * 2 + ([llength $tracks] - 1) * [u 0.7]}]
set x [expr {$gap / 2}]
foreach {name model w l nf d g s} $pmos_half {
    set cell $device($name)
    set ox [expr {$x - [dict get $cell left]}]
    set oy [expr {$y_upper + [dict get $cell top]}]
    place hosic_decision_[string tolower $name] v $ox $oy
    place hosic_decision_[string tolower $name] hv [expr {-$ox}] $oy
    foreach role {D G S} net [list $d $g $s] {
        lassign [dict get $cell $role] px py
        set twin [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
        foreach side {1 -1} pin_net [list $net $twin] {
            set px2 [expr {$side * ($ox + $px)}]
            set py2 [expr {$oy - $py}]
            stack $px2 $py2
            lappend pins [list $pin_net $px2 $py2 m4]
        }
    }
    set x [expr {$ox + [dict get $cell right] + $gap}]
}
set pmos_right [expr {$x - $gap + [u 0.6]}]
hwire m1 $y_upper [expr {-$pmos_right}] $pmos_right 46
rect nwell [expr {-$pmos_right - [u 0.4]}] [expr {$y_upper - [u 0.4]}] [expr {$pmos_right + [u 0.4]}] \
    [expr {$y_upper + $height + [u 0.4]}]

# Tie both rails to their tracks at both ends
foreach side {1 -1} {
    set tie [expr {$side * ($row_right - [u 0.3])}]
    via 1 $tie 0
    lappend pins [list VSS $tie 0 m2]
    set tie [expr {$side * ($pmos_right - [u 0.3])}]
    via 1 $tie $y_upper
    lappend pins [list VDD $tie $y_upper m2]
}
save hosic_decision_comparator

puts "layout: block"
load hosic_decision
box values 0 0 0 0
set connections {}

# Place the ladder on the axis and the comparators beside it, LO the mirror image of HI
place hosic_decision_ladder 0 0 [expr {-[dict get $ladder_cell top]}]
set edge [expr {[dict get $ladder_cell right] + $gap + $row_right}]
place hosic_decision_comparator 0 [expr {-$edge}] 0
place hosic_decision_comparator h $edge 0
foreach {orient ox suffix names} [list 0 [expr {-$edge}] hi $hi_nets h $edge lo $lo_nets] {
    foreach pin $pins {
        lassign $pin net px py layer
        if {[dict exists $names $net]} {
            set net [dict get $names $net]
        } else {
            set net ${net}_$suffix
        }
        lappend connections [list $net {*}[place_point $orient $ox 0 $px $py] $layer]
    }
}
hwire m1 0 [expr {$row_right - $edge}] [expr {$edge - $row_right}] 46

# Join the ladder's upper heads into the channel and its lower heads on tracks below
# A dummy's lower head reaches VSS through its upper one, so the dummy is shorted and LVS drops it.
set upper_y [expr {[dict get $ladder_cell upper] - [dict get $ladder_cell top]}]
set lower_y [expr {[dict get $ladder_cell lower] - [dict get $ladder_cell top]}]
set below {}
foreach head [dict get $ladder_cell heads] {upper lower} $ladder {
    if {$upper eq "VSS"} {
        vwire m2 $head $lower_y $upper_y 56
    } else {
        dict lappend below $lower $head
    }
    lappend connections [list $upper $head $upper_y m2]
}
set bottom [expr {[dict get $ladder_cell bottom] - [dict get $ladder_cell top]}]
set lower_tracks {MIDDLE UPPER2 LOWER1 {VREFP VREFN}}
foreach row $lower_tracks k {1 2 3 4} {
    set yt [expr {$bottom - $k * [u 0.7] - [u 0.2]}]
    foreach net $row {
        set xs [dict get $below $net]
        foreach x $xs {
            vwire m2 $x $lower_y $yt 56
            via 2 $x $yt
        }
        hwire m3 $yt [expr {[tcl::mathfunc::min {*}$xs] - 122}] [expr {[tcl::mathfunc::max {*}$xs] + 122}] 68
        set lower_track($net) [list [tcl::mathfunc::min {*}$xs] $yt]
    }
}

# Place the capacitors in a row beside the ladder and below the degeneration resistors, LO side the
# mirror image of HI
set cap_top [expr {[dict get $resistors bottom] - [dict get $resistors top] - [u 2]}]
set x [expr {-[dict get $ladder_cell right] - $gap}]
foreach {side net} $capacitors {
    set cell hosic_decision_cap_[string map {. p} $side]
    if {![info exists cap_of($cell)]} {
        set cap_of($cell) [cap_cell $cell $side]
    }
    set cap $cap_of($cell)
    set ox [expr {$x - [dict get $cap right]}]
    set oy [expr {$cap_top - [dict get $cap base] - [dict get $cap height]}]
    foreach orient {0 h} sign {1 -1} twin [list $net [string map {thh thl thl thh} $net]] {
        load hosic_decision
        place $cell $orient [expr {$sign * $ox}] $oy
        foreach role {top bottom} plate [list $twin VSS] {
            lassign [dict get $cap $role] px py
            lappend connections [list $plate {*}[place_point $orient [expr {$sign * $ox}] $oy $px $py] m4]
        }
    }
    set x [expr {$ox + [dict get $cap left] - [u 2]}]
}
load hosic_decision

puts "layout: channel"
set channel {}
set shields {}
foreach row $tracks k [lsearch -all $tracks *] {
    foreach net $row {
        if {[dict exists $channel $net]} {
            lappend shields [expr {[u 0.9] + $k * [u 0.7]}]
        } else {
            dict set channel $net [expr {[u 0.9] + $k * [u 0.7]}]
        }
    }
}

# Carry the rail ties of VSS up through every VSS track
proc track_end {net y} {
    if {$net eq "VSS" && $y == 0} {
        return [tcl::mathfunc::max {*}$::shields]
    }
    dict get $::channel $net
}

# Check that no two stubs of different nets come near on one layer
set clearance {m2 90 m4 130}
set stubs {}
foreach connection $connections {
    lassign $connection net x y layer
    if {![dict exists $channel $net]} {
        error "no track for $net"
    }
    set yt [track_end $net $y]
    foreach other $stubs {
        lassign $other net_b xb y1 y2 layer_b
        if {$net ne $net_b && $layer eq $layer_b && abs($x - $xb) < [dict get $clearance $layer] &&
                min($y, $yt) < $y2 + 100 && max($y, $yt) > $y1 - 100} {
            error "stubs of $net and $net_b meet at x = [expr {$x / 200.0}] um on $layer"
        }
    }
    lappend stubs [list $net $x [expr {min($y, $yt)}] [expr {max($y, $yt)}] $layer]
}

# Draw the stubs, then each track across its stubs
set reach {}
foreach connection $connections {
    lassign $connection net x y layer
    set yt [track_end $net $y]
    vwire $layer $x $y $yt [dict get {m2 56 m4 68} $layer]
    via [dict get {m2 2 m4 3} $layer] $x [dict get $channel $net]
    if {$yt != [dict get $channel $net]} {
        foreach shield $shields {
            via 2 $x $shield
        }
    }
    dict lappend reach $net $x
}

# Run the nets that every comparator takes across the whole block, so both sides of each see them
set reach_end [tcl::mathfunc::max {*}[lmap connection $connections {expr {abs([lindex $connection 1])}}]]
foreach net {VSS VDD STROBE VOUTP VOUTN thh thl} {
    dict lappend reach $net [expr {-$reach_end}] $reach_end
}
dict for {net xs} $reach {
    hwire m3 [dict get $channel $net] [expr {[tcl::mathfunc::min {*}$xs] - 42}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 42}] 68
    set span($net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
foreach shield $shields {
    hwire m3 $shield [expr {[lindex $span(VSS) 0] - 42}] [expr {[lindex $span(VSS) 1] + 42}] 68
}

# Label the ports on m3 at the outer end of their tracks
proc port_label {name x y} {
    box values [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
    label $name c m3
}
foreach net {VSS VDD VOUTP VOUTN STROBE HIP HIN} {
    port_label $net [lindex $span($net) 0] [dict get $channel $net]
}
foreach net {LOP LON} {
    port_label $net [lindex $span($net) 1] [dict get $channel $net]
}
foreach net {VREFP VREFN} {
    port_label $net {*}$lower_track($net)
}

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "layout: hosic_decision is %.2f by %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write $gds_file
puts "layout: wrote $gds_file"
quit -noprompt
