# Real-number model tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools measure.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Build the model's testbench once, in Icarus
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hosic_model_test_[pid]]
file mkdir $work
puts "building the model testbench in $work"
exec iverilog -g2012 -o [file join $work model.vvp] \
    [file join $root model hosic_model_tb.sv] [file join $root model hosic_adc_model.sv] \
    [file join $root rtl hosic_seq.sv]
exec iverilog -g2012 -o [file join $work pair.vvp] \
    [case_file model_reset_pair.sv] [file join $root model hosic_adc_model.sv]

# Convert the inputs listed in a file and return the codes
proc convert {inputs args} {
    set codes [file join $::work codes.txt]
    file delete $codes
    exec vvp -n [file join $::work model.vvp] +signal=list +inputs=$inputs +out=$codes {*}$args
    measure::read_codes $codes
}

# List the centre of code 1024 two hundred times
set centre [file join $work centre.txt]
set channel [open $centre w]
puts -nonewline $channel [string repeat "[format %.9f [expr {1024.5 * 1.6 / 2048 - 0.8}]]\n" 200]
close $channel

# Give the standard deviation of some codes
proc spread {codes} {
    set mean [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    set sum 0.0
    foreach code $codes {
        set sum [expr {$sum + ($code - $mean) ** 2}]
    }
    expr {sqrt($sum / ([llength $codes] - 1))}
}

test over-range {+1.0 V and -1.0 V clip, and the conversions after them are right} -body {
    convert [case_file model_over_range.txt]
} -result {2047 128 0 1920}

test reset-pair {reset leaves the latch pair 0, 1, digit 0} -body {
    set output [exec vvp -n [file join $work pair.vvp]]
    list [regexp -inline -line {pair before reset: .*} $output] [regexp -inline -line {pair after reset: .*} $output]
} -result {{{pair before reset: 1 1}} {{pair after reset: 0 1}}}

test reset-noise-undivided {2 LSB frozen in reset spreads the codes by about 2 LSB} -body {
    set deviation [spread [convert $centre +hosic_params=[case_file model_reset_noise.params]]]
    expr {$deviation > 1.6 && $deviation < 2.4 ? "ok" : $deviation}
} -result ok

test cycle-noise-averaged {2 LSB drawn every cycle averages to well under 1 LSB} -body {
    set deviation [spread [convert $centre +hosic_params=[case_file model_cycle_noise.params]]]
    expr {$deviation > 0.1 && $deviation < 0.6 ? "ok" : $deviation}
} -result ok

test noise-repeats {the same seed gives the same codes, another seed others} -body {
    set first [convert $centre +hosic_params=[case_file model_reset_noise.params] +hosic_seed=3]
    set again [convert $centre +hosic_params=[case_file model_reset_noise.params] +hosic_seed=3]
    set other [convert $centre +hosic_params=[case_file model_reset_noise.params] +hosic_seed=4]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

test garbled-parameters {a garbled parameter file stops the model} -body {
    convert [case_file model_over_range.txt] +hosic_params=[case_file model_garbled.params]
} -returnCodes error -match glob -result {*garbled parameter line*}

test unknown-parameter {an unknown parameter stops the model} -body {
    convert [case_file model_over_range.txt] +hosic_params=[case_file model_unknown.params]
} -returnCodes error -match glob -result {*unknown parameter noise_resets*}

test missing-parameters {a missing parameter file stops the model} -body {
    convert [case_file model_over_range.txt] +hosic_params=[case_file no_such.params]
} -returnCodes error -match glob -result {*can't read parameters*}

file delete -force $work
cleanupTests
