# Linearity and supply figure tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools hosic.tcl]

test midscale-ideal {ideal codes lie on the endpoint line} -body {
    hosic::midscale_error {-0.7 128 0 1024 0.7 1920}
} -result 0.0

test midscale-sign {a code at 0 V two above the line reads +2, two below reads -2} -body {
    list [hosic::midscale_error {-0.7 128 0 1026 0.7 1920}] [hosic::midscale_error {-0.7 128 0 1022 0.7 1920}]
} -result {2.0 -2.0}

test midscale-endpoints {an endpoint moved by 4 moves the line by 2} -body {
    hosic::midscale_error {-0.7 132 0 1024 0.7 1920}
} -result -2.0

test midscale-missing {a missing code fails} -body {
    hosic::midscale_error {-0.7 128 0.7 1920}
} -returnCodes error -match glob -result {*needs the codes*}

test largest-orders {the largest power is found in either order} -body {
    list [hosic::largest {0.31 0.35 0.33}] [hosic::largest {0.35 0.31 0.33}] [hosic::largest {0.33 0.31 0.35}]
} -result {0.35 0.35 0.35}

test largest-garbled {a reading that is no number fails} -body {
    hosic::largest {0.31 none}
} -returnCodes error -match glob -result {*not a number*}

test largest-empty {no readings fail} -body {
    hosic::largest {}
} -returnCodes error -match glob -result {*no values*}

test log-value {the last printed value of a name is read} -body {
    set path [makeFile "supply_mw = 0.25\nother = 3\nsupply_mw = 0.5\n" power.log]
    hosic::log_value $path supply_mw
} -result 0.5

test log-value-missing {a log without the name fails} -body {
    set path [makeFile "other = 3\n" nopower.log]
    hosic::log_value $path supply_mw
} -returnCodes error -match glob -result {*no number*}

cleanupTests
