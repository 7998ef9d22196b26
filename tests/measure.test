# Code measurement tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {body pass error}

set here [file dirname [file normalize [info script]]]
source [file join $here .. tools measure.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Quantise a sine plus seeded Gaussian noise with an ideal 11-bit converter
proc quantise_sine {n cycles amplitude {sigma 0.0} {offset 1024.37}} {
    expr {srand(7)}
    set pi [expr {acos(-1.0)}]
    set codes {}
    for {set i 0} {$i < $n} {incr i} {
        set noise [expr {$sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $pi * rand())}]
        set x [expr {$offset + $amplitude * sin(2.0 * $pi * $cycles * $i / $n + 0.3) + $noise}]
        lappend codes [expr {min(max(int(floor($x)), 0), 2047)}]
    }
    return $codes
}

# Give the ENOB of a sine over quantisation and Gaussian noise
proc expected_enob {amplitude sigma} {
    set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / sqrt(1.0 / 12.0 + $sigma ** 2))}]
    expr {($sinad - 1.76) / 6.02}
}

# Quantise a ramp through transitions at k plus a shift of k
proc quantise_ramp {vlow vhigh n shift} {
    set levels {}
    for {set k 1} {$k < 2048} {incr k} {
        lappend levels [expr {$k + [apply $shift $k]}]
    }
    set codes {}
    set code 0
    set step [expr {($vhigh - $vlow) / double($n - 1)}]
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$vlow + $i * $step}]
        while {$code < 2047 && [lindex $levels $code] <= $x} {
            incr code
        }
        lappend codes $code
    }
    return $codes
}

# Report a value against its expected value and tolerance
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Pick the entry of a per-code list for one code
proc at_code {result key code} {
    lindex [dict get $result $key] [expr {$code - [dict get $result first_code]}]
}

# Round to tenths without a negative zero
proc tenths {value} {
    expr {round($value * 10.0) / 10.0}
}

set codes_tool [file join $here .. tools codes.tcl]

test sine-fit-known {an exact sine gives its amplitude, offset and no residual} -body {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set i 0} {$i < 64} {incr i} {
        lappend values [expr {1000.5 + 700.25 * sin(2.0 * $pi * 5 * $i / 64 + 1.1)}]
    }
    set fit [measure::sine_fit $values 5]
    list [format %.3f [dict get $fit amplitude]] [format %.3f [dict get $fit offset]] \
        [expr {[dict get $fit residual_rms] < 1e-9}]
} -result {700.250 1000.500 1}

test sine-fit-frequency {a sine of 5 cycles has nothing at 7 cycles} -body {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set i 0} {$i < 64} {incr i} {
        lappend values [expr {1000.5 + 700.25 * sin(2.0 * $pi * 5 * $i / 64 + 1.1)}]
    }
    set fit [measure::sine_fit $values 7]
    list [expr {[dict get $fit amplitude] < 1e-9}] [format %.2f [dict get $fit residual_rms]]
} -result {1 495.15}

test enob-ideal {an ideal quantiser gives the quantisation-limited ENOB} -body {
    set result [measure::enob [quantise_sine 4096 127 1000.0] 127]
    near [dict get $result enob_bits] [expected_enob 1000.0 0.0] 0.05
} -result ok

test enob-noise {Gaussian noise of 1.5 LSB rms adds to the quantisation noise} -body {
    set result [measure::enob [quantise_sine 4096 127 1000.0 1.5] 127]
    near [dict get $result enob_bits] [expected_enob 1000.0 1.5] 0.05
} -result ok

test enob-sinad {SINAD and ENOB are related by 6.02 dB per bit} -body {
    set result [measure::enob [quantise_sine 4096 127 1000.0 1.5] 127]
    near [dict get $result sinad_db] [expr {6.02 * [expected_enob 1000.0 1.5] + 1.76}] 0.3
} -result ok

test enob-half-amplitude {halving the amplitude costs one bit} -body {
    set full [dict get [measure::enob [quantise_sine 4096 127 1000.0] 127] enob_bits]
    set half [dict get [measure::enob [quantise_sine 4096 127 500.0] 127] enob_bits]
    near [expr {$full - $half}] 1.0 0.05
} -result ok

test enob-clipped-both {a sine over range at both ends fails} -body {
    measure::enob [quantise_sine 4096 127 1100.0] 127
} -returnCodes error -match glob -result {*clips*}

test enob-clipped-top {a sine reaching code 2047 only fails} -body {
    measure::enob [quantise_sine 4096 127 1000.0 0.0 1050.0] 127
} -returnCodes error -match glob -result {*clips*}

test enob-clipped-bottom {a sine reaching code 0 only fails} -body {
    measure::enob [quantise_sine 4096 127 1000.0 0.0 990.0] 127
} -returnCodes error -match glob -result {*clips*}

test enob-short {a record of 63 codes fails} -body {
    measure::enob [quantise_sine 63 5 500.0] 5
} -returnCodes error -match glob -result {*too short*}

test enob-not-coprime {128 cycles in 4096 codes fail} -body {
    measure::enob [quantise_sine 4096 127 500.0] 128
} -returnCodes error -match glob -result {*share the factor 128*}

test enob-cycles-range {0 and 2049 cycles in 4096 codes fail} -body {
    set codes [quantise_sine 4096 127 500.0]
    list [catch {measure::enob $codes 0} zero] [catch {measure::enob $codes 2049} high] $zero $high
} -match glob -result {1 1 {*between 1 and 4096/2*} {*between 1 and 4096/2*}}

test enob-cycles-garbled {a cycle count that is no whole number fails} -body {
    measure::enob [quantise_sine 4096 127 500.0] 12x
} -returnCodes error -match glob -result {*must be a whole number*}

test enob-garbled-code {a code that is no number fails} -body {
    measure::enob [lreplace [quantise_sine 4096 127 500.0] 10 10 none] 127
} -returnCodes error -match glob -result {*"none", not an integer*}

test spectrum-tone {a half-scale tone sits at -6.02 dB in its bin} -body {
    set pi [expr {acos(-1.0)}]
    set values {}
    for {set i 0} {$i < 1024} {incr i} {
        lappend values [expr {1024.0 + 512.0 * sin(2.0 * $pi * 37 * $i / 1024 + 0.3)}]
    }
    set levels [measure::spectrum $values]
    set others [lreplace [lreplace $levels 37 37] 0 0]
    list [llength $levels] [format %.2f [lindex $levels 37]] [format %.2f [lindex $levels 0]] \
        [expr {[tcl::mathfunc::max {*}$others] < -200}]
} -result {513 -6.02 3.01 1}

test spectrum-sinad {the spectrum and the sine fit agree on SINAD} -body {
    set codes [quantise_sine 4096 127 1000.0 1.5]
    set signal 0.0
    set noise 0.0
    set bin 0
    foreach level [measure::spectrum $codes] {
        set power [expr {10.0 ** ($level / 10.0)}]
        if {$bin == 127} {
            set signal $power
        } elseif {$bin > 0} {
            set noise [expr {$noise + $power}]
        }
        incr bin
    }
    near [expr {10.0 * log10($signal / $noise)}] [dict get [measure::enob $codes 127] sinad_db] 0.01
} -result ok

test spectrum-length {records of 1000 codes or none fail} -body {
    list [catch {measure::spectrum [lrepeat 1000 1024]} long] [catch {measure::spectrum {}} empty] $long $empty
} -match glob -result {1 1 {*power-of-two*1000} {*power-of-two*0}}

test spectrum-garbled {a code that is no number fails} -body {
    measure::spectrum {1 2 x 4}
} -returnCodes error -match glob -result {*"x", not a number*}

test inl-ideal {an ideal ramp has no INL or DNL} -body {
    set result [measure::inl_dnl [quantise_ramp 100.37 300.81 8000 {k {expr {0.0}}}] 100.37 300.81]
    list [near [dict get $result inl_max_lsb] 0.0 0.05] [near [dict get $result dnl_max_lsb] 0.0 0.05] \
        [dict get $result first_code] [dict get $result last_code]
} -result {ok ok 101 299}

test inl-gain-offset {a gain and offset error leave INL and DNL at 0} -body {
    set result [measure::inl_dnl [quantise_ramp 100.37 300.81 8000 {k {expr {3.3 - 0.1 * $k}}}] 100.37 300.81]
    list [near [dict get $result inl_max_lsb] 0.0 0.05] [near [dict get $result dnl_max_lsb] 0.0 0.05]
} -result {ok ok}

test dnl-wide-code {code 1000 made 1.5 LSB wide reads +0.5 and code 1001 -0.5} -body {
    set result [measure::inl_dnl [quantise_ramp 900.2 1100.9 8000 {k {expr {$k == 1001 ? 0.5 : 0.0}}}] 900.2 1100.9]
    list {*}[lmap code {999 1000 1001 1002} {tenths [at_code $result dnl $code]}] \
        [tenths [dict get $result dnl_max_lsb]] [tenths [dict get $result inl_max_lsb]]
} -result {0.0 0.5 -0.5 0.0 0.5 0.5}

test inl-bow {a bow of 2 LSB peaks at +2 LSB mid-scale, an inverted bow at -2} -body {
    set rising [measure::inl_dnl [quantise_ramp -2.7 2050.6 65700 {k {expr {8.0 * $k / 2048 * (1.0 - $k / 2048.0)}}}] -2.7 2050.6]
    set falling [measure::inl_dnl [quantise_ramp -2.7 2050.6 65700 {k {expr {-8.0 * $k / 2048 * (1.0 - $k / 2048.0)}}}] -2.7 2050.6]
    list [tenths [at_code $rising inl 1024]] [tenths [dict get $rising inl_max_lsb]] \
        [tenths [at_code $falling inl 1024]] [tenths [dict get $falling inl_max_lsb]] \
        [tenths [at_code $rising inl 512]] [dict get $rising first_code] [dict get $rising last_code]
} -result {2.0 2.0 -2.0 2.0 1.5 1 2046}

test inl-sparse {a ramp of 3 samples per code fails} -body {
    measure::inl_dnl [quantise_ramp 100.5 200.5 301 {k {expr {0.0}}}] 100.5 200.5
} -returnCodes error -match glob -result {*3.00 samples per code*}

test inl-empty {an empty ramp fails} -body {
    list [catch {measure::inl_dnl {} 100 200} none] [catch {measure::inl_dnl [lrepeat 400 150] 150 150} flat] $none $flat
} -match glob -result {1 1 {*empty*} {*empty*}}

test inl-one-code {a ramp inside two codes fails} -body {
    measure::inl_dnl [concat [lrepeat 100 150] [lrepeat 100 151]] 150.0 151.5
} -returnCodes error -match glob -result {*no code has both transitions*}

test inl-garbled {a code that is no integer fails} -body {
    measure::inl_dnl [lreplace [quantise_ramp 100.37 300.81 8000 {k {expr {0.0}}}] 5 5 100.5] 100.37 300.81
} -returnCodes error -match glob -result {*"100.5", not an integer*}

test largest-orders {the largest magnitude keeps its sign in either order} -body {
    list [measure::largest_magnitude {0.3 -0.5}] [measure::largest_magnitude {-0.5 0.3}] \
        [measure::largest_magnitude {0.5 -0.3}] [measure::largest_magnitude {-0.3 0.5}] \
        [measure::largest_magnitude {0.1 -0.2 0.4 -0.6 0.2}]
} -result {-0.5 -0.5 0.5 0.5 -0.6}

test largest-empty {no values fail} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*no values*}

test largest-garbled {a value that is no number fails} -body {
    list [catch {measure::largest_magnitude {0.1 none}} word] [catch {measure::largest_magnitude {0.1 NaN}} nan] $word $nan
} -match glob -result {1 1 {*not a number*} {*not a number*}}

test read-good {comments and blank lines are skipped} -body {
    measure::read_codes [case_file codes_good.log]
} -result {1021 1022 1024 1027 2047}

test read-garbled {a line without a value fails and is named} -body {
    measure::read_codes [case_file codes_garbled.log]
} -returnCodes error -match glob -result {line 4 of *garbled: code 2}

test read-out-of-order {a skipped index fails} -body {
    measure::read_codes [case_file codes_out_of_order.log]
} -returnCodes error -match glob -result {line 4 of *index 3 out of order, expected 2}

test read-2048 {a value of 2048 fails} -body {
    measure::read_codes [case_file codes_value_2048.log]
} -returnCodes error -match glob -result {line 3 of *"2048", not an integer in 0..2047}

test read-fraction {a fractional value fails} -body {
    measure::read_codes [case_file codes_fraction.log]
} -returnCodes error -match glob -result {line 3 of *"1022.5", not an integer*}

test read-empty {an empty file and a file of comments fail} -body {
    list [catch {measure::read_codes [case_file codes_empty.log]} empty] \
        [catch {measure::read_codes [case_file codes_comments_only.log]} comments] $empty $comments
} -match glob -result {1 1 {*holds no codes} {*holds no codes}}

test read-missing {a missing file fails} -body {
    measure::read_codes [case_file codes_no_such_record.log]
} -returnCodes error -match glob -result {*can't be read*}

test tool-enob {the tool prints the ENOB and SINAD of a record} -body {
    set output [exec tclsh $codes_tool enob [case_file codes_sine64.log] 5]
    set result [measure::enob [measure::read_codes [case_file codes_sine64.log]] 5]
    list [regexp -line {^enob_bits = (\S+)$} $output -> enob] [regexp -line {^sinad_db = (\S+)$} $output -> sinad] \
        [near $enob [dict get $result enob_bits] 0.001] [near $sinad [dict get $result sinad_db] 0.01]
} -result {1 1 ok ok}

test tool-inl {the tool prints the INL and DNL of a ramp} -body {
    set output [exec tclsh $codes_tool inl [case_file codes_ramp.log] 1000.3 1010.3]
    list [regexp -line {^inl_max_lsb = (\S+)$} $output -> inl] [regexp -line {^dnl_max_lsb = (\S+)$} $output -> dnl] \
        [expr {$inl < 0.15 && $dnl < 0.15}]
} -result {1 1 1}

test tool-spectrum {the tool writes one line per bin with the tone in bin 5} -body {
    close [file tempfile out codes_spectrum.txt]
    exec tclsh $codes_tool spectrum [case_file codes_sine64.log] $out
    set channel [open $out r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    file delete $out
    list [llength $lines] [lindex $lines 0 0] [lindex $lines 5 0] [near [lindex $lines 5 1] [expr {20.0 * log10(900.0 / 1024)}] 0.1]
} -result {33 0 5 ok}

test tool-error {a missing record exits 1 with an error on stderr} -body {
    list [catch {exec tclsh $codes_tool enob [case_file codes_no_such_record.log] 5} message options] \
        [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 1 {Error: record *can't be read*}}

test tool-usage {a wrong command exits 1} -body {
    list [catch {exec tclsh $codes_tool noise [case_file codes_sine64.log]} message options] \
        [lindex [dict get $options -errorcode] 2] $message
} -match glob -result {1 1 {Error: usage:*}}

cleanupTests
