#!/usr/bin/env tclsh
# HOSIC code reconstruction

source [file join [file dirname [info script]] hosic.tcl]

proc usage {} {
    puts stderr "usage: reconstruct.tcl ?-conversion N? ?-vin VOLTS -vref VOLTS? ?-name NAME? LOG"
    exit 2
}

set conversion 1
set vin ""
set vref ""
set name code
while {[llength $argv] > 1} {
    set argv [lassign $argv option value]
    switch -- $option {
        -conversion { set conversion $value }
        -vin { set vin $value }
        -vref { set vref $value }
        -name { set name $value }
        default { usage }
    }
}
if {[llength $argv] != 1} {
    usage
}

if {[catch {
    set code [hosic::reconstruct [hosic::read_record [lindex $argv 0] $conversion]]
    puts "$name = $code"
    if {$vin ne ""} {
        set ideal [hosic::ideal_code $vin $vref]
        puts "${name}_ideal = $ideal"
        puts "${name}_error_lsb = [expr {$code - $ideal}]"
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
