# Sequencer code check tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass body error}

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools cosim_code.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Run the post script and return its exit status and output
proc post {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error $output
        }
    }
    list $status $output
}

# Pick the printed figures out of an output
proc figures {output} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Run one case and give its exit status and three figures
proc checked {log vin} {
    lassign [post -vin $vin -vref 0.8 [case_file $log]] status output
    set found [figures $output]
    list $status {*}[lmap name {record_code sequencer_mismatch_lsb code_error_lsb} {
        expr {[dict exists $found $name] ? [dict get $found $name] : "none"}
    }]
}

test equal-codes {a sequencer code equal to the record's gives no mismatch} -body {
    checked cosim_equal.log 0.7
} -result {0 1920 0 0}

test code-above {a sequencer code 3 above the record's reads +3 on both figures} -body {
    checked cosim_above.log 0.7
} -result {0 1920 3 3}

test code-below {a sequencer code 5 below the record's reads -5 on both figures} -body {
    checked cosim_below.log 0.7
} -result {0 1920 -5 -5}

test error-from-sequencer {the code error is the sequencer's code against the ideal, not the record's} -body {
    checked cosim_above.log 0.705
} -result {0 1920 3 -3}

test no-sequencer-code {a log without a sequencer code fails} -body {
    post -vin 0.7 -vref 0.8 [case_file cosim_unknown_bits.log]
} -match glob -result {1 {*Error: *no number for sequencer_code*}}

test garbled-sequencer-code {a sequencer code that is no number fails} -body {
    post -vin 0.7 -vref 0.8 [case_file cosim_garbled.log]
} -match glob -result {1 {*Error: *no number for sequencer_code*}}

test fractional-sequencer-code {a sequencer code that is no whole number fails} -body {
    post -vin 0.7 -vref 0.8 [case_file cosim_fraction.log]
} -match glob -result {1 {*Error: sequencer_code 1920.5 is not an 11-bit code*}}

test short-record {a record of 134 strobes fails though the sequencer gave a code} -body {
    post -vin 0.7 -vref 0.8 [case_file cosim_short_record.log]
} -match glob -result {1 {*Error: *134 strobes*}}

test missing-log {a missing log fails} -body {
    post -vin 0.7 -vref 0.8 [case_file no_such_run.log]
} -match glob -result {1 {*Error: *can't be read*}}

test missing-vref {a run without -vref fails} -body {
    post -vin 0.7 [case_file cosim_equal.log]
} -match glob -result {1 {*Error: usage*}}

test garbled-vin {an input that is no number fails} -body {
    post -vin 0.7V -vref 0.8 [case_file cosim_equal.log]
} -match glob -result {1 {*Error: -vin needs a number*}}

cleanupTests
