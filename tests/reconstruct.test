# Code reconstruction tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools hosic.tcl]

# Build a record with chosen digits and all others zero
proc record_with {digits} {
    set record [lrepeat 135 {0 1}]
    dict for {cycle d} $digits {
        lset record $cycle [dict get {1 {1 1} 0 {0 1} -1 {0 0}} $d]
    }
    return $record
}

proc case_file {name} {
    file join $::here cases $name
}

test ideal-minus0p7 {ideal walk at -0.7 V gives 128} -body {
    hosic::reconstruct [hosic::read_record [case_file ideal_minus0p7.log]]
} -result 128

test ideal-zero {ideal walk at 0 V gives 1024} -body {
    hosic::reconstruct [hosic::read_record [case_file ideal_zero.log]]
} -result 1024

test ideal-plus0p7 {ideal walk at +0.7 V gives 1920} -body {
    hosic::reconstruct [hosic::read_record [case_file ideal_plus0p7.log]]
} -result 1920

test ideal-plus0p8 {ideal walk at +0.8 V clips to 2047} -body {
    hosic::reconstruct [hosic::read_record [case_file ideal_plus0p8.log]]
} -result 2047

test sign-and-weight {ten positive steps add exactly 80, ten negative take 80} -body {
    set up {}
    set down {}
    for {set cycle 2} {$cycle < 12} {incr cycle} {
        dict set up $cycle 1
        dict set down $cycle -1
    }
    list [hosic::reconstruct [record_with $up]] [hosic::reconstruct [record_with $down]]
} -result {1104 944}

test first-digit-counts {the cleared strobe after cycle 1 is d1 and is counted} -body {
    hosic::reconstruct [record_with {1 1}]
} -result 1032

test cyclic-weights {c0 to c4 weigh 8, 4, 2, 1 and one half} -body {
    lmap cycle {129 130 131 132 133 134} {
        hosic::reconstruct [record_with [list $cycle 1]]
    }
} -result {1032 1028 1026 1025 1024 1024}

test half-lsb {c4 of -1 takes half an LSB and floors} -body {
    hosic::reconstruct [record_with {133 -1}]
} -result 1023

test clip-low {a large negative sum clips to 0} -body {
    set down {}
    for {set cycle 1} {$cycle < 129} {incr cycle} {
        dict set down $cycle -1
    }
    hosic::reconstruct [record_with $down]
} -result 0

test ideal-code {ideal codes at the reference points} -body {
    lmap vin {-0.8 -0.7 0 0.7 0.8} {hosic::ideal_code $vin 0.8}
} -result {0 128 1024 1920 2047}

test missing-file {a missing record fails} -body {
    hosic::read_record [case_file no_such_record.log]
} -returnCodes error -match glob -result {*can't be read*}

test short-record {a record of 134 strobes fails} -body {
    hosic::read_record [case_file short_record.log]
} -returnCodes error -match glob -result {*134 strobes*}

test garbled-level {a level that is not 0 or 1 fails} -body {
    hosic::read_record [case_file garbled_level.log]
} -returnCodes error -match glob -result {*not a logic level*}

test garbled-line {a strobe line with a missing field fails} -body {
    hosic::read_record [case_file garbled_line.log]
} -returnCodes error -match glob -result {*garbled*}

test illegal-pair {HI set with LO clear fails} -body {
    hosic::reconstruct [lreplace [lrepeat 135 {0 1}] 5 5 {1 0}]
} -returnCodes error -match glob -result {*not a legal decision*}

test other-conversion {the second conversion of a log is read on its own} -body {
    hosic::reconstruct [hosic::read_record [case_file two_conversions.log] 2]
} -result 128

cleanupTests
