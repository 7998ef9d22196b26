#!/usr/bin/env tclsh
# HOSIC loop gain from double injection

namespace eval loop {}

# Complex helpers on {re im} pairs
proc loop::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc loop::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero in the loop gain"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc loop::add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc loop::neg {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

# Read a wrdata table of frequency, driver voltage, load voltage and break current
proc loop::read_table {path} {
    if {![file readable $path]} {
        error "loop data $path can't be read"
    }
    set channel [open $path r]
    set rows {}
    while {[gets $channel line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [lindex $words 0] eq "frequency"} {
            continue
        }
        if {[llength $words] != 7} {
            close $channel
            error "garbled loop data line in $path: $line"
        }
        foreach word $words {
            if {![string is double -strict $word]} {
                close $channel
                error "garbled loop data line in $path: $line"
            }
        }
        lappend rows $words
    }
    close $channel
    if {[llength $rows] < 10} {
        error "loop data $path holds [llength $rows] points, too few"
    }
    return $rows
}

# Combine voltage and current injection into the loop gain at each frequency
# The break source is written V LOAD DRIVER 0, so its branch current flows from the load side to the driver.
proc loop::gain {voltage_rows current_rows} {
    if {[llength $voltage_rows] != [llength $current_rows]} {
        error "the two injections hold different frequencies"
    }
    set result {}
    foreach v $voltage_rows i $current_rows {
        lassign $v f1 var vai vbr vbi
        lassign $i f2 - - - - ir ii
        if {abs($f1 - $f2) > 1e-6 * $f1} {
            error "the two injections hold different frequencies"
        }
        set tv [neg [div [list $var $vai] [list $vbr $vbi]]]
        set from_driver [list [expr {-$ir}] [expr {-$ii}]]
        set tc [neg [div $from_driver [add $from_driver {1 0}]]]
        set t [div [add [mul $tv $tc] {-1 0}] [add [add $tv $tc] {2 0}]]
        lappend result [list $f1 {*}$t]
    }
    return $result
}

# Find the crossover, phase margin and low-frequency phase
proc loop::margin {gain} {
    set previous {}
    set unwrapped {}
    set offset 0.0
    set first_phase {}
    foreach row $gain {
        lassign $row f re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$first_phase eq ""} {
            set first_phase $phase
            set last $phase
        }
        while {$phase + $offset - $last > 180} {
            set offset [expr {$offset - 360}]
        }
        while {$phase + $offset - $last < -180} {
            set offset [expr {$offset + 360}]
        }
        set phase [expr {$phase + $offset}]
        set last $phase
        if {$previous ne "" && [lindex $previous 1] >= 1 && $magnitude < 1} {
            lassign $previous pf pm pp
            set share [expr {log($pm) / (log($pm) - log($magnitude))}]
            set crossing [expr {exp(log($pf) + $share * (log($f) - log($pf)))}]
            set at [expr {$pp + $share * ($phase - $pp)}]
            if {abs($first_phase) > 90} {
                set margin -180.0
            } else {
                set margin [expr {180 + $at}]
            }
            return [list $margin $crossing $first_phase [lindex $gain 0 0]]
        }
        set previous [list $f $magnitude $phase]
    }
    error "the loop gain never falls through 1"
}

# Print the figures of one loop
proc loop::report {name voltage_file current_file} {
    lassign [margin [gain [read_table $voltage_file] [read_table $current_file]]] margin crossing lf_phase lf
    puts "pm_${name}_deg = [format %.2f $margin]"
    puts "crossover_${name}_hz = [format %.4g $crossing]"
    puts "lf_phase_${name}_deg = [format %.2f $lf_phase]"
}

if {[info exists argv0] && [file tail $argv0] eq "loop.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: loop.tcl FOLDER"
        exit 2
    }
    set folder [lindex $argv 0]
    if {[catch {
        foreach name {dm cm reset} {
            loop::report $name [file join $folder loop_${name}_v.txt] [file join $folder loop_${name}_i.txt]
        }
    } message]} {
        puts stderr "Error: $message"
        exit 1
    }
}
