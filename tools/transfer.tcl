#!/usr/bin/env tclsh
# HOSIC transfer figures

source [file join [file dirname [info script]] model.tcl]

# Read the options and the log
set vref ""
set log ""
while {[llength $argv]} {
    set argv [lassign $argv option]
    switch -- $option {
        -vref {set argv [lassign $argv vref]}
        default {
            if {$log ne "" || [string match -* $option]} {
                puts stderr "Error: usage: transfer.tcl -vref VREF LOG"
                exit 1
            }
            set log $option
        }
    }
}
if {$log eq "" || ![string is double -strict $vref] || $vref <= 0} {
    puts stderr "Error: usage: transfer.tcl -vref VREF LOG, with VREF a positive number"
    exit 1
}

# Turn the transfer lines into levels and gains
puts "reading the transfer cases of $log"
if {[catch {
    set levels [model::transfer_levels [model::transfer_outputs [model::slurp $log]] $vref]
    set errors [model::dac_errors $levels]
} message]} {
    puts stderr "Error: $message"
    exit 1
}

# Print the figures
foreach name {dac_error_pos_pct dac_error_neg_pct dac_error_pct} {
    puts [format "$name = %.4f" [dict get $errors $name]]
}
foreach name {lambda cyclic_gain} {
    puts [format "$name = %.5f" [dict get $levels $name]]
}
puts [format "offset_mv = %.4f" [expr {1000 * [dict get $levels offset]}]]
