#!/usr/bin/env tclsh
# HOSIC parallel finger merge

proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# Parse one MOSFET line of the form Magic writes, or return an empty list
# Only lines with exactly ad, as, pd, ps, w and l are merged, so a device that already has m, nf or mult
# is copied as it stands.
proc parse_device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 12} {
        return {}
    }
    lassign $words name drain gate source bulk model
    if {![string match -nocase x* $name] || ![regexp {^sky130_fd_pr__[np]fet_\w+$} $model]} {
        return {}
    }
    set values {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value]} {
            error "garbled device parameter $word in: $line"
        }
        set key [string tolower $key]
        if {$key ni {ad as pd ps w l}} {
            return {}
        }
        if {![string is double -strict $value] || $value < 0} {
            error "device parameter $key is $value, not a size, in: $line"
        }
        dict set values $key $value
    }
    if {[dict size $values] != 6} {
        error "repeated device parameter in: $line"
    }
    dict create name $name drain $drain gate $gate source $source bulk $bulk model $model {*}$values
}

# Give the junction perimeter of one finger that leaves every finger's sidewall beyond the gate edge
# The kit's models subtract the gate edge from each perimeter and clamp at zero, so a plain mean would
# lose the sidewall of fingers whose shared diffusion Magic gave to a neighbour.
proc finger_perimeter {perimeters width} {
    set beyond 0.0
    set given 0
    foreach perimeter $perimeters {
        if {$perimeter > 0} {
            set given 1
            set beyond [expr {$beyond + max(0.0, $perimeter - $width)}]
        }
    }
    if {!$given} {
        return 0
    }
    expr {$width + $beyond / [llength $perimeters]}
}

proc number {value} {
    format %.6g $value
}

# Write one line for a group of parallel fingers
# The merged device keeps each finger's width, so the kit's width-dependent threshold shift, binning and
# diffusion resistance stay as they were; m multiplies the fingers and mult scales the mismatch draw to
# that of their mean.
proc merged_line {fingers} {
    set first [lindex $fingers 0]
    set count [llength $fingers]
    if {$count == 1} {
        return [dict get $first line]
    }
    foreach key {ad as pd ps} {
        set $key {}
    }
    foreach finger $fingers {
        if {[dict get $finger drain] eq [dict get $first drain]} {
            lappend ad [dict get $finger ad]
            lappend as [dict get $finger as]
            lappend pd [dict get $finger pd]
            lappend ps [dict get $finger ps]
        } else {
            lappend ad [dict get $finger as]
            lappend as [dict get $finger ad]
            lappend pd [dict get $finger ps]
            lappend ps [dict get $finger pd]
        }
    }
    set width [dict get $first w]
    set area_drain [expr {double([tcl::mathop::+ {*}$ad]) / $count}]
    set area_source [expr {double([tcl::mathop::+ {*}$as]) / $count}]
    join [list [dict get $first name] [dict get $first drain] [dict get $first gate] [dict get $first source] \
        [dict get $first bulk] [dict get $first model] \
        ad=[number $area_drain] pd=[number [finger_perimeter $pd $width]] \
        as=[number $area_source] ps=[number [finger_perimeter $ps $width]] \
        w=[dict get $first w] l=[dict get $first l] m=$count mult=$count]
}

# Merge the parallel fingers of one netlist's text
proc merge_netlist {text} {
    set lines [split $text \n]

    # Group devices by model, size, gate, bulk and the pair of channel nets
    set groups {}
    set order {}
    set devices 0
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[string match +* [lindex $lines [expr {$index + 1}]]]} {
            continue
        }
        set device [parse_device $line]
        if {$device eq ""} {
            continue
        }
        incr devices
        dict set device line $line
        set channel [lsort [list [dict get $device drain] [dict get $device source]]]
        set key [list [dict get $device model] [expr {double([dict get $device w])}] \
            [expr {double([dict get $device l])}] [dict get $device gate] [dict get $device bulk] {*}$channel]
        if {![dict exists $groups $key]} {
            dict set order $index $key
        }
        dict lappend groups $key $device
        dict set member $index $key
    }

    # Write every other line as it was, and each group where its first finger stood
    set output {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        if {[dict exists $order $index]} {
            lappend output [merged_line [dict get $groups [dict get $order $index]]]
        } elseif {![info exists member] || ![dict exists $member $index]} {
            lappend output [lindex $lines $index]
        }
    }
    list [join $output \n] $devices [dict size $groups]
}

if {[llength $argv] != 2} {
    fail "usage: merge_fingers.tcl NETLIST MERGED"
}
lassign $argv source target

if {[catch {
    # Read the extracted netlist
    puts "reading $source"
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*\.subckt\s} $text] || ![regexp -line {^\s*\.ends} $text]} {
        error "$source holds no subcircuit"
    }

    # Merge and write
    lassign [merge_netlist $text] merged devices groups
    if {$devices == 0} {
        error "$source holds no MOSFET"
    }
    set channel [open $target.tmp w]
    puts -nonewline $channel $merged
    close $channel
    file rename -force $target.tmp $target
    puts "wrote $target: $devices MOSFETs merged into $groups"
} message]} {
    file delete $target.tmp
    fail $message
}
