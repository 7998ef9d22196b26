# Loop gain and phase margin tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools loop.tcl]

# Make both injections of a loop with driver and load impedances
# The loop gain is -H ZL/(Zd + ZL); with Zd = ZL it is -H/2.
proc injections {a0 f1 f2 {sign 1}} {
    set voltage {}
    set current {}
    set zd {1000.0 0}
    set zl {1000.0 0}
    for {set k 0} {$k <= 80} {incr k} {
        set f [expr {10 ** (1 + $k / 10.0)}]
        set p1 [list 1.0 [expr {$f / $f1}]]
        set p2 [list 1.0 [expr {$f / $f2}]]
        set t [loop::div [list [expr {$sign * $a0}] 0] [loop::mul $p1 $p2]]
        set h [loop::mul {-2 0} $t]
        set d [loop::add [loop::add {1 0} [loop::neg $h]] [loop::div $zd $zl]]
        set vb1 [loop::div {1 0} $d]
        set va1 [loop::add $vb1 {-1 0}]
        set i1 [loop::div $vb1 $zl]
        set vb2 [loop::div $zd $d]
        set i2 [loop::add [loop::div $vb2 $zl] {-1 0}]
        # The break source's branch current flows from the load side to the driver
        lappend voltage [list $f {*}$va1 {*}$vb1 {*}[loop::neg $i1]]
        lappend current [list $f {*}$vb2 {*}$vb2 {*}[loop::neg $i2]]
    }
    list $voltage $current
}

proc write_table {path rows} {
    set channel [open $path w]
    puts $channel " frequency v(a) v(a) v(b) v(b) i(v) i(v)"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Expected margin of a two-pole loop, found by bisection on the magnitude
proc expected {a0 f1 f2} {
    set low 1.0
    set high 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / hypot(1, $f / $f1) / hypot(1, $f / $f2)}]
        if {$magnitude > 1} {set low $f} else {set high $f}
    }
    expr {180 - atan($f / $f1) * 180 / acos(-1) - atan($f / $f2) * 180 / acos(-1)}
}

test low-frequency-gain {the combined gain is the loop gain at low frequency} -body {
    lassign [injections 1000 1e3 1e7] voltage current
    set first [lindex [loop::gain $voltage $current] 0]
    format %.0f [lindex $first 1]
} -result 1000

test margin-wide {a loop with well-split poles has its analytic margin} -body {
    lassign [injections 1000 1e3 1e7] voltage current
    set margin [lindex [loop::margin [loop::gain $voltage $current]] 0]
    expr {abs($margin - [expected 1000 1e3 1e7]) < 0.5}
} -result 1

test margin-close {poles moved closer lower the margin as computed} -body {
    lassign [injections 1000 1e3 1e6] voltage current
    set margin [lindex [loop::margin [loop::gain $voltage $current]] 0]
    set wide [expected 1000 1e3 1e7]
    list [expr {abs($margin - [expected 1000 1e3 1e6]) < 0.5}] [expr {$margin < $wide - 20}]
} -result {1 1}

test crossover {the crossover of a 1000 gain, 1 kHz loop is near 1 MHz} -body {
    lassign [injections 1000 1e3 1e9] voltage current
    set crossing [lindex [loop::margin [loop::gain $voltage $current]] 1]
    expr {$crossing > 0.95e6 && $crossing < 1.05e6}
} -result 1

test positive-loop {a loop of the wrong sign fails whatever its phase slope} -body {
    lassign [injections 1000 1e3 1e7 -1] voltage current
    lassign [loop::margin [loop::gain $voltage $current]] margin crossing phase
    list $margin [expr {abs($phase) > 170}]
} -result {-180.0 1}

test swapped-files {voltage and current injection swapped do not give the margin} -body {
    lassign [injections 1000 1e3 1e7] voltage current
    if {[catch {loop::margin [loop::gain $current $voltage]} result]} {
        set result 0
    } else {
        set result [expr {abs([lindex $result 0] - [expected 1000 1e3 1e7]) < 0.5}]
    }
} -result 0

test no-crossing {a loop below unity everywhere fails} -body {
    lassign [injections 0.5 1e3 1e7] voltage current
    loop::margin [loop::gain $voltage $current]
} -returnCodes error -match glob -result {*never falls through 1*}

test missing-file {missing loop data fails} -body {
    loop::read_table [file join $here cases no_such_loop.txt]
} -returnCodes error -match glob -result {*can't be read*}

test garbled-file {a line with a word that is no number fails} -body {
    lassign [injections 1000 1e3 1e7] voltage current
    set path [makeFile {} garbled_loop.txt]
    write_table $path [lreplace $voltage 5 5 {1e3 0.1 x 0.2 0.3 0.4 0.5}]
    loop::read_table $path
} -returnCodes error -match glob -result {*garbled*}

test written-tables {tables written and read back give the same margin} -body {
    lassign [injections 1000 1e3 1e7] voltage current
    set v [makeFile {} loop_v.txt]
    set i [makeFile {} loop_i.txt]
    write_table $v $voltage
    write_table $i $current
    set margin [lindex [loop::margin [loop::gain [loop::read_table $v] [loop::read_table $i]]] 0]
    expr {abs($margin - [expected 1000 1e3 1e7]) < 0.5}
} -result 1

cleanupTests
