# HOSIC code measurements

namespace eval measure {
    variable full_scale 2048
    variable min_record 64
    variable min_hits 4
    variable floor_db -300.0
}

# Check that every value is a number
proc measure::check_numbers {values what} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "$what holds \"$value\", not a number"
        }
    }
}

# Check codes and rewrite them in plain decimal
proc measure::check_codes {codes what} {
    variable full_scale

    # Scan each code as decimal, since expr reads a leading zero as octal
    set checked {}
    foreach code $codes {
        if {[scan $code "%d%s" value rest] != 1 || $value < 0 || $value >= $full_scale} {
            error "$what holds \"$code\", not an integer in 0..[expr {$full_scale - 1}]"
        }
        lappend checked $value
    }
    return $checked
}

# Read a whole number written in decimal
proc measure::whole_number {text what} {
    if {![regexp {^\s*[0-9]{1,9}\s*$} $text]} {
        error "$what must be a whole number, not \"$text\""
    }
    scan $text %d
}

# Find the greatest common divisor
proc measure::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# Read a record of codes, one conversion per line
proc measure::read_codes {path} {
    variable full_scale
    if {[catch {open $path r} channel]} {
        error "record $path can't be read: $channel"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "record $path can't be read: $text"
    }
    close $channel

    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number

        # Skip comments and blank lines
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }

        # Split the line into index and value
        if {![regexp {^\s*code\s+(\S+)\s+(\S+)\s*$} $line -> index value]} {
            error "line $number of $path is garbled: $line"
        }
        if {![regexp {^[0-9]{1,9}$} $index] || [scan $index %d] != [llength $codes]} {
            error "line $number of $path has index $index out of order, expected [llength $codes]"
        }
        if {![regexp {^[0-9]{1,4}$} $value] || [scan $value %d] >= $full_scale} {
            error "line $number of $path holds \"$value\", not an integer in 0..[expr {$full_scale - 1}]"
        }
        lappend codes [scan $value %d]
    }

    if {[llength $codes] == 0} {
        error "record $path holds no codes"
    }
    return $codes
}

# Fit a sine at a coherent frequency by least squares
proc measure::sine_fit {codes cycles} {
    set n [llength $codes]
    check_numbers $codes "the record"
    set cycles [whole_number $cycles "the cycle count"]

    # Require coherent sampling
    if {$n < 3} {
        error "a sine fit needs at least 3 codes, not $n"
    }
    if {$cycles < 1 || 2 * $cycles >= $n} {
        error "a record of $n codes needs between 1 and $n/2 cycles, not $cycles"
    }
    set common [gcd $cycles $n]
    if {$common != 1} {
        error "$cycles cycles and $n codes share the factor $common, so sampling is not coherent"
    }

    # Tabulate one period of sampling phases
    set step [expr {2.0 * acos(-1.0) / $n}]
    set sines {}
    set cosines {}
    for {set m 0} {$m < $n} {incr m} {
        lappend sines [expr {sin($step * $m)}]
        lappend cosines [expr {cos($step * $m)}]
    }

    # Project the record on constant, sine and cosine
    set sum 0.0
    set sum_sine 0.0
    set sum_cosine 0.0
    set phase 0
    foreach code $codes {
        set sum [expr {$sum + $code}]
        set sum_sine [expr {$sum_sine + $code * [lindex $sines $phase]}]
        set sum_cosine [expr {$sum_cosine + $code * [lindex $cosines $phase]}]
        set phase [expr {($phase + $cycles) % $n}]
    }
    set offset [expr {$sum / $n}]
    set b [expr {2.0 * $sum_sine / $n}]
    set c [expr {2.0 * $sum_cosine / $n}]

    # Measure the residual
    set squares 0.0
    set phase 0
    foreach code $codes {
        set residual [expr {$code - $offset - $b * [lindex $sines $phase] - $c * [lindex $cosines $phase]}]
        set squares [expr {$squares + $residual * $residual}]
        set phase [expr {($phase + $cycles) % $n}]
    }

    dict create amplitude [expr {hypot($b, $c)}] offset $offset residual_rms [expr {sqrt($squares / $n)}]
}

# Measure SINAD and ENOB of a coherent sine record
proc measure::enob {codes cycles} {
    variable full_scale
    variable min_record
    set n [llength $codes]
    if {$n < $min_record} {
        error "a record of $n codes is too short for ENOB, it needs at least $min_record"
    }
    set codes [check_codes $codes "the record"]

    # Refuse a sine that reaches either end of the range
    set low [tcl::mathfunc::min {*}$codes]
    set high [tcl::mathfunc::max {*}$codes]
    if {$low <= 0 || $high >= $full_scale - 1} {
        error "the sine clips: codes run from $low to $high, so the input was over range"
    }

    # Compare the fitted sine with the residual
    set fit [sine_fit $codes $cycles]
    set amplitude [dict get $fit amplitude]
    set rms [dict get $fit residual_rms]
    if {$amplitude <= 0.0} {
        error "the record holds no sine at $cycles cycles"
    }
    if {$rms <= 0.0} {
        error "the record has no residual, so SINAD is unbounded"
    }
    set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / $rms)}]

    dict create sinad_db $sinad enob_bits [expr {($sinad - 1.76) / 6.02}]
}

# Compute the one-sided power spectrum against a full-scale sine
proc measure::spectrum {codes} {
    variable full_scale
    variable floor_db
    set n [llength $codes]
    if {$n < 2 || ($n & ($n - 1)) != 0} {
        error "a spectrum needs a power-of-two record length, not $n"
    }
    check_numbers $codes "the record"

    # Load the record in bit-reversed order
    set bits 0
    while {(1 << $bits) < $n} {
        incr bits
    }
    set re [lrepeat $n 0.0]
    set im [lrepeat $n 0.0]
    for {set i 0} {$i < $n} {incr i} {
        set reversed 0
        set rest $i
        for {set bit 0} {$bit < $bits} {incr bit} {
            set reversed [expr {($reversed << 1) | ($rest & 1)}]
            set rest [expr {$rest >> 1}]
        }
        lset re $reversed [expr {double([lindex $codes $i])}]
    }

    # Tabulate the twiddle factors
    set step [expr {-2.0 * acos(-1.0) / $n}]
    set twiddle_re {}
    set twiddle_im {}
    for {set m 0} {$m < $n / 2} {incr m} {
        lappend twiddle_re [expr {cos($step * $m)}]
        lappend twiddle_im [expr {sin($step * $m)}]
    }

    # Combine butterflies stage by stage
    for {set size 2} {$size <= $n} {incr size $size} {
        set half [expr {$size / 2}]
        set stride [expr {$n / $size}]
        for {set start 0} {$start < $n} {incr start $size} {
            for {set j 0} {$j < $half} {incr j} {
                set wr [lindex $twiddle_re [expr {$j * $stride}]]
                set wi [lindex $twiddle_im [expr {$j * $stride}]]
                set p [expr {$start + $j}]
                set q [expr {$p + $half}]
                set qr [lindex $re $q]
                set qi [lindex $im $q]
                set tr [expr {$wr * $qr - $wi * $qi}]
                set ti [expr {$wr * $qi + $wi * $qr}]
                set pr [lindex $re $p]
                set pi [lindex $im $p]
                lset re $q [expr {$pr - $tr}]
                lset im $q [expr {$pi - $ti}]
                lset re $p [expr {$pr + $tr}]
                lset im $p [expr {$pi + $ti}]
            }
        }
    }

    # Fold to one side and scale to a full-scale sine
    # Clamp empty bins to floor_db, since a plot can't take the log of zero.
    set reference [expr {($full_scale / 2.0) ** 2 / 2.0}]
    set result {}
    for {set k 0} {$k <= $n / 2} {incr k} {
        set power [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / double($n) / $n}]
        if {$k > 0 && 2 * $k < $n} {
            set power [expr {2.0 * $power}]
        }
        if {$power > 0.0} {
            lappend result [expr {max(10.0 * log10($power / $reference), $floor_db)}]
        } else {
            lappend result $floor_db
        }
    }
    return $result
}

# Measure INL and DNL from a slow ramp by the code histogram
proc measure::inl_dnl {codes vlow vhigh} {
    variable full_scale
    variable min_hits
    set n [llength $codes]
    if {$n == 0} {
        error "the ramp is empty"
    }
    check_numbers [list $vlow $vhigh] "the ramp ends"
    if {$vhigh <= $vlow} {
        error "the ramp from $vlow to $vhigh is empty"
    }
    set codes [check_codes $codes "the ramp"]

    # Require several samples per code
    set per_code [expr {($n - 1) / double($vhigh - $vlow)}]
    if {$per_code < $min_hits} {
        error [format "the ramp has %.2f samples per code, it needs at least %d" $per_code $min_hits]
    }

    # Count the hits of each code
    set hits [lrepeat $full_scale 0]
    foreach code $codes {
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set low 0
    while {[lindex $hits $low] == 0} {
        incr low
    }
    set high [expr {$full_scale - 1}]
    while {[lindex $hits $high] == 0} {
        incr high -1
    }
    if {$high - $low < 2} {
        error "the ramp covers codes $low to $high only, so no code has both transitions observed"
    }

    # Place the transitions from the cumulative histogram
    # Put each transition midway between the last sample below it and the
    # first above, since the samples run from vlow to vhigh inclusive.
    set step [expr {($vhigh - $vlow) / double($n - 1)}]
    set below 0
    for {set k [expr {$low + 1}]} {$k <= $high} {incr k} {
        incr below [lindex $hits [expr {$k - 1}]]
        set level($k) [expr {$vlow + ($below - 0.5) * $step}]
    }

    # Refer INL to the endpoint line through the first and last observed transitions
    set first [expr {$low + 1}]
    set last [expr {$high - 1}]
    set lsb [expr {($level($high) - $level($first)) / ($high - $first)}]
    if {$lsb <= 0.0} {
        error "the transitions from code $first to $high coincide, so the ramp gives no LSB"
    }
    set inl {}
    set dnl {}
    for {set k $first} {$k <= $last} {incr k} {
        lappend dnl [expr {($level([expr {$k + 1}]) - $level($k)) / $lsb - 1.0}]
        lappend inl [expr {($level($k) - $level($first)) / $lsb - ($k - $first)}]
    }

    dict create inl $inl dnl $dnl \
        inl_max_lsb [expr {abs([largest_magnitude $inl])}] \
        dnl_max_lsb [expr {abs([largest_magnitude $dnl])}] \
        first_code $first last_code $last
}

# Pick the value of largest magnitude, keeping its sign
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    check_numbers $values "the list"
    set largest [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}
