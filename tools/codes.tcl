#!/usr/bin/env tclsh
# HOSIC code record measurements

source [file join [file dirname [info script]] measure.tcl]

proc usage {} {
    error "usage: codes.tcl enob RECORD CYCLES | inl RECORD VLOW VHIGH | spectrum RECORD OUT.txt"
}

# Read a record and say how long it is
proc read_record {path} {
    set codes [measure::read_codes $path]
    puts "read [llength $codes] codes from $path"
    return $codes
}

if {[catch {
    set argv [lassign $argv command]
    switch -- $command {
        enob {
            if {[llength $argv] != 2} {
                usage
            }
            lassign $argv record cycles
            set result [measure::enob [read_record $record] $cycles]
            puts [format "enob_bits = %.3f" [dict get $result enob_bits]]
            puts [format "sinad_db = %.2f" [dict get $result sinad_db]]
        }
        inl {
            if {[llength $argv] != 3} {
                usage
            }
            lassign $argv record vlow vhigh
            set result [measure::inl_dnl [read_record $record] $vlow $vhigh]
            puts [format "inl_max_lsb = %.3f" [dict get $result inl_max_lsb]]
            puts [format "dnl_max_lsb = %.3f" [dict get $result dnl_max_lsb]]
        }
        spectrum {
            if {[llength $argv] != 2} {
                usage
            }
            lassign $argv record out
            set levels [measure::spectrum [read_record $record]]

            # Write one bin per line for plotting
            set channel [open $out w]
            set bin 0
            foreach level $levels {
                puts $channel [format "%d %.2f" $bin $level]
                incr bin
            }
            close $channel
            puts "wrote [llength $levels] bins to $out"
        }
        default {
            usage
        }
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}
