# Parallel finger merge tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools merge_fingers.tcl]
set output [makeDirectory merge_fingers_output]

proc case_file {name} {
    file join $::here cases $name
}

# Run the merge and return its exit status, output and merged text
proc merge {source} {
    set target [file join $::output merged.spice]
    file delete $target
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $source $target 2>@1} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $message
        }
    }
    set text none
    if {[file exists $target]} {
        set channel [open $target r]
        set text [read $channel]
        close $channel
    }
    list $status $message $text
}

# Give the lines of a merged text that start with a name
proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] "^$pattern\\s"
}

test four-fingers {four parallel fingers, one written source first, become one device of m=4} -body {
    lassign [merge [case_file fingers.spice]] status message text
    list $status [lines_of $text X1] [lines_of $text X2] [lines_of $text X4] [lines_of $text X6]
} -result {0 {{X1 OUT IN mid VSS sky130_fd_pr__nfet_01v8_lvt ad=0.625 pd=3 as=1.5 ps=4 w=2 l=1 m=4 mult=4}} {} {} {}}

test first-finger-reversed {the first finger sets the order, and the other finger's areas follow its own nets} -body {
    lassign [merge [case_file fingers.spice]] status message text
    list $status [lines_of $text X3] [lines_of $text X5]
} -result {0 {{X3 VSS BIAS OUT VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.65 as=0.35 ps=2.15 w=1.5 l=4 m=2 mult=2}} {}}

test not-parallel {other length, gate or width, or a device that already has m, is copied as it stands} -body {
    lassign [merge [case_file fingers.spice]] status message text
    list $status {*}[lmap name {X7 X8 X9 X10 X11} {llength [lines_of $text $name]}] \
        [string match "* m=2" [lindex [lines_of $text X9] 0]] [string match "* l=0.5" [lindex [lines_of $text X7] 0]]
} -result {0 1 1 1 1 1 1 1}

test other-lines-kept {capacitors, comments and the subcircuit lines are copied in their order} -body {
    lassign [merge [case_file fingers.spice]] status message text
    list $status [lsearch -all -inline -regexp [split $text \n] {^[^X]|^X0 }]
} -result {0 {{* fingers, extracted by Magic} {.subckt fingers VDD VSS IN OUT BIAS} {X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=5.97 w=5.97} {Cw0 OUT IN 1.5e-16} {Cw1 mid VSS 2e-17} {.ends fingers}}}

test width-kept {the merged netlist holds the same total width of every model and length} -body {
    lassign [merge [case_file fingers.spice]] status message text
    set source [open [case_file fingers.spice] r]
    set original [read $source]
    close $source
    set totals {}
    foreach {name netlist} [list original $original merged $text] {
        set total 0.0
        foreach line [split $netlist \n] {
            if {[regexp {_[np]fet_\S+ .*w=(\S+) l=\S+(?: m=(\d+))?} $line -> width count]} {
                set total [expr {$total + $width * ($count eq "" ? 1 : $count)}]
            }
        }
        lappend totals $total
    }
    list $status {*}$totals
} -result {0 24.0 24.0}

test summary {the merge reports how many devices it read and wrote} -body {
    lindex [merge [case_file fingers.spice]] 1
} -match glob -result {*9 MOSFETs merged into 5}

test garbled-size {a device size that is not a number fails, and nothing is written} -body {
    lassign [merge [case_file fingers_garbled.spice]] status message text
    list $status [string match "*w is 2u, not a size*" $message] $text
} -result {1 1 none}

test no-subcircuit {a netlist with no subcircuit fails} -body {
    lassign [merge [case_file fingers_no_subckt.spice]] status message text
    list $status [string match "*holds no subcircuit*" $message] $text
} -result {1 1 none}

test no-mosfet {a netlist with no MOSFET fails} -body {
    lassign [merge [case_file fingers_no_mosfet.spice]] status message text
    list $status [string match "*holds no MOSFET*" $message] $text
} -result {1 1 none}

test missing-netlist {a netlist that is not there fails} -body {
    lassign [merge [case_file fingers_missing.spice]] status message text
    list $status $text
} -result {1 none}

test usage {a call without both files fails} -body {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script [case_file fingers.spice] 2>@1} message options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [string match "*usage*" $message]
} -result {1 1}

cleanupTests
