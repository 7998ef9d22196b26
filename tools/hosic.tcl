# HOSIC record and code helpers

namespace eval hosic {
    variable cycles 135
    variable steps 128
}

# Turn latch levels into a signed digit
proc hosic::digit {hi lo} {
    if {$hi && !$lo} {
        error "latch pair HI=1 LO=0 is not a legal decision"
    }
    expr {$hi ? 1 : ($lo ? 0 : -1)}
}

# Read the strobe lines of one conversion from a log
proc hosic::read_record {path {conversion 1}} {
    variable cycles
    if {![file readable $path]} {
        error "record $path can't be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set record {}
    foreach line [split $text \n] {
        if {![regexp {^\s*strobe\s} $line]} {
            continue
        }
        if {![regexp {^\s*strobe\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)\s*$} $line -> number cycle hi lo]} {
            error "garbled strobe line: $line"
        }
        if {$number != $conversion} {
            continue
        }
        foreach bit [list $hi $lo] {
            if {$bit ni {0 1}} {
                error "strobe $cycle of conversion $number holds $bit, not a logic level"
            }
        }
        if {$cycle != [llength $record]} {
            error "strobe $cycle of conversion $number is out of order"
        }
        lappend record [list $hi $lo]
    }
    if {[llength $record] != $cycles} {
        error "conversion $conversion has [llength $record] strobes, not $cycles"
    }
    return $record
}

# Reconstruct the code from 135 latch pairs
proc hosic::reconstruct {record} {
    variable cycles
    variable steps
    if {[llength $record] != $cycles} {
        error "a record needs $cycles strobes, not [llength $record]"
    }
    set digits {}
    foreach pair $record {
        lappend digits [digit {*}$pair]
    }

    # Sum the incremental digits d1 to d128
    set sum 0
    foreach d [lrange $digits 1 $steps] {
        incr sum $d
    }

    # Add the cyclic digits c0 to c4 with their weights
    lassign [lrange $digits [expr {$steps + 1}] [expr {$steps + 5}]] c0 c1 c2 c3 c4
    set x [expr {1024 + 8 * $sum + 8 * $c0 + 4 * $c1 + 2 * $c2 + $c3 + $c4 / 2.0}]
    set code [expr {int(floor($x))}]
    expr {min(max($code, 0), 2047)}
}

# Give the ideal code of a differential input
proc hosic::ideal_code {vin vref} {
    if {$vref <= 0} {
        error "vref must be positive, not $vref"
    }
    set lsb [expr {2.0 * $vref / 2048}]
    set code [expr {int(floor(($vin + $vref) / $lsb + 1e-9))}]
    expr {min(max($code, 0), 2047)}
}

# Walk the ideal converter and return its record
proc hosic::ideal_record {vin vref} {
    variable cycles
    variable steps
    set record {{0 1} {0 1}}
    set state 0.0
    set applied 0
    for {set cycle 2} {$cycle < $cycles} {incr cycle} {
        if {$cycle <= $steps + 1} {
            set state [expr {$state + 0.5 * ($vin - $applied * $vref)}]
        } else {
            set state [expr {2.0 * $state - $applied * $vref}]
        }
        set hi [expr {$state > $vref / 4.0}]
        set lo [expr {$state > -$vref / 4.0}]
        lappend record [list $hi $lo]
        set applied [digit $hi $lo]
    }
    return $record
}

# Measure the code at 0 V against the endpoint line
proc hosic::midscale_error {codes} {
    if {[dict size $codes] != 3 || ![dict exists $codes -0.7] || ![dict exists $codes 0] || ![dict exists $codes 0.7]} {
        error "midscale fit needs the codes at -0.7, 0 and +0.7 V, not: $codes"
    }
    set low [dict get $codes -0.7]
    set high [dict get $codes 0.7]
    expr {[dict get $codes 0] - ($low + $high) / 2.0}
}

# Pick the largest of several readings
proc hosic::largest {values} {
    if {[llength $values] == 0} {
        error "no values to compare"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$value is not a number"
        }
        if {$value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Read the last value printed as NAME = NUMBER in a log
proc hosic::log_value {path name} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
            set found $value
        }
    }
    if {![string is double -strict $found]} {
        error "$path gives no number for $name"
    }
    return $found
}
