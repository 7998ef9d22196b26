# Real-number model tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools measure.tcl]
source [file join $root tools hosic.tcl]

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

# 16 LSB drawn afresh every cycle averages over the 128 incremental samples to 16/sqrt(128) LSB, with
# 1 % more from the cyclic samples, and quantisation adds 1/12 LSB squared: 1.45 LSB in all.
test cycle-noise-averaged {16 LSB drawn every cycle spreads the codes by 1.45 LSB, within 20 %} -body {
    set deviation [spread [convert $centre +hosic_params=[case_file model_cycle_noise.params]]]
    expr {$deviation > 1.16 && $deviation < 1.74 ? "ok" : $deviation}
} -result ok

# Walk an ideal converter with the given transfer gains and rebuild its code
proc reference_code {vin lambda cyclic} {
    set vref 0.8
    set state 0.0
    set applied 0
    set record {{0 1} {0 1}}
    for {set cycle 2} {$cycle < 135} {incr cycle} {
        if {$cycle <= 129} {
            set state [expr {$state + $lambda * ($vin - $applied * $vref)}]
        } else {
            set state [expr {$state + ($cyclic - 1.0) * ($state - $applied * $vref)}]
        }
        set pair [list [expr {$state > $vref / 4.0}] [expr {$state > -$vref / 4.0}]]
        lappend record $pair
        set applied [hosic::digit {*}$pair]
    }
    hosic::reconstruct $record
}

# List 24 inputs spread over the range, none on a transition
set spread_values {}
for {set index 0} {$index < 24} {incr index} {
    lappend spread_values [format %.6f [expr {-0.7531 + 0.0653 * $index}]]
}
set spread_inputs [file join $work spread.txt]
set channel [open $spread_inputs w]
puts -nonewline $channel [join $spread_values \n]\n
close $channel

test transfer-gains-ideal {the default gains 0.5 and 2 give the codes of the ideal walk} -body {
    set codes [convert $spread_inputs]
    set expected {}
    foreach vin $spread_values {
        lappend expected [reference_code $vin 0.5 2.0]
    }
    expr {$codes eq $expected ? "ok" : [list $codes $expected]}
} -result ok

test transfer-cyclic-gain {a cyclic gain of 1.5 gives the codes of a walk with that gain, several off the ideal} -body {
    set codes [convert $spread_inputs +hosic_params=[case_file model_cyclic_gain.params]]
    set expected {}
    set moved 0
    foreach vin $spread_values {
        set code [reference_code $vin 0.5 1.5]
        lappend expected $code
        if {$code != [reference_code $vin 0.5 2.0]} {
            incr moved
        }
    }
    list [expr {$codes eq $expected ? "ok" : [list $codes $expected]}] [expr {$moved >= 6 ? "moved" : $moved}]
} -result {ok moved}

test transfer-lambda {an incremental gain of 0.25 gives the codes of a walk with that gain, several off the ideal} -body {
    set codes [convert $spread_inputs +hosic_params=[case_file model_lambda.params]]
    set expected {}
    set moved 0
    foreach vin $spread_values {
        set code [reference_code $vin 0.25 2.0]
        lappend expected $code
        if {$code != [reference_code $vin 0.5 2.0]} {
            incr moved
        }
    }
    list [expr {$codes eq $expected ? "ok" : [list $codes $expected]}] [expr {$moved >= 6 ? "moved" : $moved}]
} -result {ok moved}

test output-limits {outputs held within 50 mV of VCM never reach a threshold, so every code is 1024} -body {
    lsort -unique [convert $spread_inputs +hosic_params=[case_file model_clipped.params]]
} -result 1024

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
