#!/usr/bin/env tclsh
# HOSIC tcltest suites

package require tcltest
set here [file dirname [file normalize [info script]]]

# Run each suite in its own interpreter and add up the counts
set passed 0
set failed 0
foreach suite [lsort [glob -directory $here *.test]] {
    puts "running [file tail $suite]"
    set output [exec tclsh $suite 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "no totals from [file tail $suite]"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
