# Model parameter tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools model.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Write the transfer lines of a known integrator
# Gain 0.49 per volt, offset 0.2 mV, DAC levels +0.8024 V and -0.8016 V, cyclic gain 1.96. The first
# transfer of each DAC case carries 5 mV more, as after reset, which the levels must ignore.
proc transfer_text {args} {
    array set known {lambda 0.49 offset 0.2e-3 positive 0.8024 negative -0.8016 cyclic 1.96}
    array set known $args
    set cases [list {0 0} [list 0.7 $known(positive)] [list -0.7 $known(negative)] {0.15 0}]
    set lines {}
    set index 0
    foreach case $cases {
        lassign $case vin dac
        set step [expr {$known(lambda) * ($vin - $dac + $known(offset))}]
        set extra [expr {$dac == 0 ? 0.0 : 0.005 * ($dac > 0 ? -1 : 1)}]
        set outputs [list 0.0 [expr {$step + $extra}] [expr {2 * $step + $extra}]]
        lappend outputs [expr {$known(cyclic) * [lindex $outputs 2]}]
        lappend outputs [expr {$known(cyclic) * [lindex $outputs 3]}]
        set cycle 1
        foreach output $outputs {
            lappend lines "transfer $index $cycle [expr {$output * 1e6}]"
            incr cycle
        }
        incr index
    }
    join $lines \n
}

proc rounded {levels} {
    lmap {name value} $levels {list $name [format %.6g $value]}
}

test transfer-known {a known integrator gives its DAC levels, offset and gains} -body {
    rounded [model::transfer_levels [model::transfer_outputs [transfer_text]] 0.8]
} -result {{dac_pos 1.003} {dac_neg -1.002} {offset 0.0002} {lambda_measured 0.49} {cyclic_gain_measured 1.96}}

test transfer-levels-both-ways {unequal DAC levels come back on their own sides} -body {
    set levels [model::transfer_levels [model::transfer_outputs [transfer_text positive 0.81 negative -0.79]] 0.8]
    list [format %.5g [dict get $levels dac_pos]] [format %.5g [dict get $levels dac_neg]]
} -result {1.0125 -0.9875}

test transfer-vref {the levels scale with the reference given} -body {
    format %.6g [dict get [model::transfer_levels [model::transfer_outputs [transfer_text]] 0.4] dac_pos]
} -result 2.006

test transfer-missing {a missing transfer line fails} -body {
    model::transfer_outputs [join [lrange [split [transfer_text] \n] 0 end-1] \n]
} -returnCodes error -result {the transfer run gave no output for case 3 at cycle 5}

test transfer-garbled {a garbled transfer value fails} -body {
    model::transfer_outputs [string map {{transfer 2 3 } {transfer 2 3 x}} [transfer_text]]
} -returnCodes error -match glob -result {garbled transfer line: transfer 2 3 x*}

test transfer-no-gain {an input that moves nothing fails} -body {
    model::transfer_levels [model::transfer_outputs [transfer_text lambda 0.0]] 0.8
} -returnCodes error -match glob -result {the 150 mV input moved the output by *}

# Write the gain lines at the nine output levels
proc gain_text {{count 9} {shift 0.0}} {
    set lines {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "gain p $index [expr {0.5 + 0.1 * $index + $shift}] [expr {100000 - 1000 * $index}]"
    }
    join $lines \n
}

test gain-known {nine gain points come back by index} -body {
    set table [model::gain_table [gain_text]]
    list [dict size $table] [dict get $table gain_0] [dict get $table gain_8]
} -result {9 100000 92000}

test gain-short {a gain run with a point missing fails} -body {
    model::gain_table [gain_text 8]
} -returnCodes error -result {the gain run gave 8 of its 9 points}

test gain-off-level {a point that landed 10 mV off its level fails} -body {
    model::gain_table [gain_text 9 0.01]
} -returnCodes error -match glob -result {gain point 0 landed at 0.51 V}

test gain-garbled {a gain that is no number fails} -body {
    model::gain_table "[gain_text 8]\ngain p 8 1.3 lots"
} -returnCodes error -result {garbled gain line: gain p 8 1.3 lots}

test capacitors-roles {drawn capacitors and couplings of the integrator are read, continuation lines too} -body {
    lassign [model::capacitor_roles [case_file model_netlist.spice]] units couplings
    list $units $couplings
} -result {{{{bp tp} 5.97 5.97 1} {{bp tp} 5.97 5.97 1} {{sp x2p} 6 6 2}} {{{sp x2p} 1.5e-14} {{bp sp} 3.5e-15} {{sp VSS} 5e-14} {{VOUTN VDD} 1e-15}}}

test capacitors-no-integrator {a netlist without hosic_integrator fails} -body {
    model::capacitor_roles [case_file model_netlist_empty.spice]
} -returnCodes error -match glob -result {*holds no hosic_integrator}

test capacitors-no-width {a drawn capacitor without its width fails} -body {
    model::capacitor_roles [case_file model_netlist_no_width.spice]
} -returnCodes error -match glob -result {capacitor without w: *}

test capacitors-missing-file {a missing netlist fails} -body {
    model::capacitor_roles [case_file no_such.spice]
} -returnCodes error -match glob -result {*can't be read}

cleanupTests
