#!/usr/bin/env tclsh
# HOSIC sequencer code check

source [file join [file dirname [info script]] hosic.tcl]

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# Read the options
set vin ""
set vref ""
while {[llength $argv] > 1} {
    set argv [lassign $argv option value]
    switch -- $option {
        -vin { set vin $value }
        -vref { set vref $value }
        default { fail "unknown option $option; usage: cosim_code.tcl -vin VOLTS -vref VOLTS LOG" }
    }
}
if {[llength $argv] != 1 || $vin eq "" || $vref eq ""} {
    fail "usage: cosim_code.tcl -vin VOLTS -vref VOLTS LOG"
}
foreach {name value} [list vin $vin vref $vref] {
    if {![string is double -strict $value]} {
        fail "-$name needs a number of volts, not $value"
    }
}
set log [lindex $argv 0]

if {[catch {
    # Rebuild the code from the strobes
    puts "reading the strobe record of $log"
    set record_code [hosic::reconstruct [hosic::read_record $log]]

    # Take the code that the sequencer gave
    puts "reading the sequencer's code from $log"
    set sequencer_code [hosic::log_value $log sequencer_code]
    if {![string is integer -strict $sequencer_code] || $sequencer_code < 0 || $sequencer_code > 2047} {
        error "sequencer_code $sequencer_code is not an 11-bit code"
    }

    # Compare both with each other and the ideal code
    set ideal [hosic::ideal_code $vin $vref]
    puts "ideal code at $vin V is $ideal"
    puts "record_code = $record_code"
    puts "sequencer_mismatch_lsb = [expr {$sequencer_code - $record_code}]"
    puts "code_error_lsb = [expr {$sequencer_code - $ideal}]"
} message]} {
    fail $message
}
