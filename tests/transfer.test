# Transfer figure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools transfer.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Run the transfer script and return its figures as a dictionary
proc figures {args} {
    set figures {}
    foreach line [split [exec tclsh $::script {*}$args 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test transfer-figures {a known integrator gives its level errors, gains and offset} -body {
    dict map {name value} [figures -vref 0.8 [case_file model_transfer_known.log]] {set value}
} -result {dac_error_pos_pct 0.3000 dac_error_neg_pct 0.2000 dac_error_pct 0.3000 lambda 0.49000 cyclic_gain 1.96000 offset_mv 0.2000}

test transfer-vref {half the reference doubles the levels against it} -body {
    dict get [figures -vref 0.4 [case_file model_transfer_known.log]] dac_error_pos_pct
} -result 100.6000

test transfer-garbled {a garbled transfer line fails} -body {
    exec tclsh $script -vref 0.8 [case_file model_transfer_garbled.log]
} -returnCodes error -match glob -result {*garbled transfer line: transfer 2 3 1.0476e+05x*}

test transfer-short {a log without the cyclic transfer of the last case fails} -body {
    exec tclsh $script -vref 0.8 [case_file model_transfer_short.log]
} -returnCodes error -match glob -result {*no output for case 3 at cycle 4*}

test transfer-missing {a missing log fails} -body {
    exec tclsh $script -vref 0.8 [case_file no_such.log]
} -returnCodes error -match glob -result {*can't be read*}

test transfer-no-vref {a reference that is no number fails} -body {
    exec tclsh $script -vref nothing [case_file model_transfer_known.log]
} -returnCodes error -match glob -result {*usage: transfer.tcl -vref VREF LOG*}

cleanupTests
