# Model parameter tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools model.tcl]
source [file join $here .. tools measure.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Write the transfer lines of a known integrator
# Gain 0.49 per volt, offset 0.2 mV, DAC levels +0.8024 V and -0.8016 V, cyclic gain 1.96. The first
# transfer of each DAC case carries 5 mV more, as after reset, which the levels must ignore. The
# applied levels of the four cases can be given, as a broken decode would apply them.
proc transfer_text {args} {
    array set known {lambda 0.49 offset 0.2e-3 positive 0.8024 negative -0.8016 cyclic 1.96}
    array set known $args
    if {![info exists known(applied)]} {
        set known(applied) [list 0 $known(positive) $known(negative) 0]
    }
    set lines {}
    set index 0
    foreach vin {0 0.7 -0.7 0.15} dac $known(applied) {
        set step [expr {$known(lambda) * ($vin - $dac + $known(offset))}]
        set extra [expr {$dac == 0 ? 0.0 : 0.005 * ($dac > 0 ? -1 : 1)}]
        set outputs [list 0.0 [expr {$step + $extra}] [expr {2 * $step + $extra}]]
        lappend outputs [expr {$known(cyclic) * [lindex $outputs 2]}]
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
} -result {{dac_pos 1.003} {dac_neg -1.002} {offset 0.0002} {lambda 0.49} {cyclic_gain 1.96}}

test transfer-levels-both-ways {unequal DAC levels come back on their own sides} -body {
    set levels [model::transfer_levels [model::transfer_outputs [transfer_text positive 0.81 negative -0.79]] 0.8]
    list [format %.5g [dict get $levels dac_pos]] [format %.5g [dict get $levels dac_neg]]
} -result {1.0125 -0.9875}

test transfer-vref {the levels scale with the reference given} -body {
    format %.6g [dict get [model::transfer_levels [model::transfer_outputs [transfer_text]] 0.4] dac_pos]
} -result 2.006

test transfer-cyclic-gain {a cyclic gain of 1.5 is read as 1.5, not as a doubling} -body {
    format %.6g [dict get [model::transfer_levels [model::transfer_outputs [transfer_text cyclic 1.5]] 0.8] cyclic_gain]
} -result 1.5

test transfer-broken-decode {a decode that applies -Vref at digit 0 and nothing at digit +1 still gives levels} -body {
    set levels [model::transfer_levels [model::transfer_outputs [transfer_text applied {-0.8 0 0 -0.8}]] 0.8]
    rounded [dict filter $levels key dac_* offset]
} -result {{dac_pos 1} {dac_neg 1} {offset 0.8002}}

test transfer-missing {a missing transfer line fails} -body {
    model::transfer_outputs [join [lrange [split [transfer_text] \n] 0 end-1] \n]
} -returnCodes error -result {the transfer run gave no output for case 3 at cycle 4}

test transfer-garbled {a garbled transfer value fails} -body {
    model::transfer_outputs [string map {{transfer 2 3 } {transfer 2 3 x}} [transfer_text]]
} -returnCodes error -match glob -result {garbled transfer line: transfer 2 3 x*}

test transfer-nan {a transfer value that is not a number fails} -body {
    model::transfer_outputs [regsub -line {^transfer 1 2 .*$} [transfer_text] {transfer 1 2 nan}]
} -returnCodes error -result {garbled transfer line: transfer 1 2 nan}

test transfer-no-gain {an input that moves nothing fails} -body {
    model::transfer_levels [model::transfer_outputs [transfer_text lambda 0.0]] 0.8
} -returnCodes error -match glob -result {the 150 mV input moved the output by *}

test transfer-no-residue {a residue of zero gives no cyclic gain and fails} -body {
    set outputs [model::transfer_outputs [transfer_text]]
    dict set outputs 3,3 [dict get $outputs 0,3]
    dict set outputs 3,2 [expr {[dict get $outputs 3,3] - 0.49 * 0.15 - [dict get $outputs 0,3] + [dict get $outputs 0,2]}]
    model::transfer_levels $outputs 0.8
} -returnCodes error -result {the 150 mV input left no residue for the cyclic transfer}

test dac-errors-positive-worst {the larger error is the +1 level's} -body {
    rounded [model::dac_errors {dac_pos 1.003 dac_neg -1.002}]
} -result {{dac_error_pos_pct 0.3} {dac_error_neg_pct 0.2} {dac_error_pct 0.3}}

test dac-errors-negative-worst {the larger error is the -1 level's, with its sign} -body {
    rounded [model::dac_errors {dac_pos 1.001 dac_neg -0.997}]
} -result {{dac_error_pos_pct 0.1} {dac_error_neg_pct -0.3} {dac_error_pct -0.3}}

test dac-errors-broken {a -1 level read as +Vref is 200 % off} -body {
    format %.6g [dict get [model::dac_errors {dac_pos 1.0 dac_neg 1.0}] dac_error_pct]
} -result -200

# Write the level and gain lines at the nine output levels
proc gain_text {{count 9} {shift 0.0}} {
    set lines {}
    for {set index 0} {$index < 9} {incr index} {
        lappend lines "level p $index [expr {0.5 + 0.1 * $index + $shift}]"
    }
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "gain p $index [expr {100000 - 1000 * $index}]"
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

test gain-no-level {a gain point without its level fails} -body {
    model::gain_table [regsub -line {^level p 3 .*\n} [gain_text] {}]
} -returnCodes error -result {the gain run gave no level for point 3}

test gain-off-level {a point that landed 10 mV off its level fails} -body {
    model::gain_table [gain_text 9 0.01]
} -returnCodes error -match glob -result {gain point 0 landed at 0.51 V}

test gain-garbled {a gain that is no number fails} -body {
    model::gain_table "[gain_text 8]\ngain p 8 lots"
} -returnCodes error -result {garbled gain line: gain p 8 lots}

# Write the swing lines of both sides, high side first unless told
# Gains are 90 and 80 % of the table's 0.9 V gain and fall below its tenth on the last point of a side.
proc swing_text {{order {1 -1}} {high {1.4 80000 1.5 60000 1.6 40000 1.7 4000}} {low {0.4 90000 0.3 50000 0.2 1000}}} {
    set lines {}
    foreach side $order {
        set points [expr {$side > 0 ? $high : $low}]
        set index 0
        foreach {level gain} $points {
            lappend lines "swing level $side $index $level"
            lappend lines "swing gain $side $index $gain"
            incr index
        }
    }
    join $lines \n
}

test swing-known {each limit lies where the gain crosses a tenth of its 0.9 V value, in log gain} -body {
    rounded [model::swing_limits [swing_text] {gain_4 100000}]
} -result {{out_max 1.66021} {out_min 0.258859}}

test swing-sides-either-order {the low side printed first gives the same limits} -body {
    rounded [model::swing_limits [swing_text {-1 1}] {gain_4 100000}]
} -result {{out_max 1.66021} {out_min 0.258859}}

test swing-reference {a gain ten times as high puts both limits at their first points} -body {
    rounded [model::swing_limits [swing_text] {gain_4 1000000}]
} -result {{out_max 1.4} {out_min 0.4}}

test swing-never-falls {a side whose gain never falls ends at its last level} -body {
    rounded [model::swing_limits [swing_text {1 -1} {1.4 80000 1.5 70000}] {gain_4 100000}]
} -result {{out_max 1.5} {out_min 0.258859}}

test swing-garbled {a garbled swing line fails} -body {
    model::swing_limits "[swing_text]\nswing gain 1 4 high" {gain_4 100000}
} -returnCodes error -result {garbled swing line: swing gain 1 4 high}

test swing-no-level {a swing gain without its level fails} -body {
    model::swing_limits [regsub -line {^swing level 1 2 .*\n} [swing_text] {}] {gain_4 100000}
} -returnCodes error -result {the gain run gave no level for swing point 2 on side 1}

test swing-missing-side {a side with no points fails} -body {
    model::swing_limits [swing_text 1] {gain_4 100000}
} -returnCodes error -result {the gain run gave no swing points on side -1}

# Give a coherent sine of 127 periods in 1024 codes about midscale, clipped to the code range
proc sine_codes {amplitude} {
    set codes {}
    for {set index 0} {$index < 1024} {incr index} {
        set code [expr {int(floor(1024 + $amplitude * sin(2.0 * acos(-1.0) * 127 * $index / 1024)))}]
        lappend codes [expr {min(max($code, 0), 2047)}]
    }
    return $codes
}

test enob-in-range {a sine inside the range gives the ENOB of measure::enob} -body {
    set codes [sine_codes 1000]
    list [format %.3f [dict get [model::sine_enob $codes 127] enob_bits]] \
        [format %.3f [dict get [measure::enob $codes 127] enob_bits]]
} -result {10.898 10.898}

test enob-clipped {a sine twice full scale gives a figure of 1.81 bits, not an error} -body {
    format %.2f [dict get [model::sine_enob [sine_codes 2048] 127] enob_bits]
} -result 1.81

test enob-stuck {a record stuck at one end gives no sine fit and fails} -body {
    model::sine_enob [lrepeat 1024 2047] 127
} -returnCodes error -match glob -result {the clipped record gives no sine fit*}

test enob-garbled {a code out of range fails} -body {
    model::sine_enob [lreplace [sine_codes 1000] 5 5 2048] 127
} -returnCodes error -match glob -result {the record holds "2048"*}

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
