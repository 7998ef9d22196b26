#!/usr/bin/env tclsh
# HOSIC coupling table of the extracted core

# Net pairs whose balance sets the transfer gains, and the DAC enables
set victims {sp sn tp tn gp gn}
set enables {DP_EN DP_ENB DN_EN DN_ENB DZ_EN DZ_ENB}

# Read the arguments
if {[llength $argv] != 1} {
    puts stderr "Error: usage: coupling.tcl NETLIST"
    exit 1
}
set netlist [lindex $argv 0]
if {[catch {open $netlist} channel]} {
    puts stderr "Error: cannot read $netlist"
    exit 1
}
set text [read $channel]
close $channel

# Name a net's twin in the other half, or the net itself where it has none
# Each half's C_M plate that its own output drives is the twin of the other half's, so omap
# (from VOUTP, P half) pairs with ombn (from VOUTN, N half), as the layout mirrors them.
proc twin {net nets} {
    set plates {omap ombn ombn omap ombp oman oman ombp}
    if {[dict exists $plates $net]} {
        return [dict get $plates $net]
    }
    set candidates {}
    if {[regexp {^xamp([pn])_(.*)$} $net -> half rest]} {
        lappend candidates xamp[string map {p n n p} $half]_$rest
    }
    if {[regexp {^(.*)([pPnN])$} $net -> stem last]} {
        lappend candidates $stem[string map {p n n p P N N P} $last]
    }
    foreach candidate $candidates {
        if {[dict exists $nets $candidate]} {
            return $candidate
        }
    }
    return $net
}

# Look up the capacitance between two nets, in fF
proc coupling {a b} {
    if {[dict exists $::couplings "$a $b"]} {
        return [dict get $::couplings "$a $b"]
    }
    return 0.0
}

# Add up the capacitors between each pair of nets
puts "reading the capacitors of $netlist"
set couplings {}
set nets {}
set count 0
foreach line [split $text \n] {
    if {![regexp -nocase {^c} $line]} {
        continue
    }
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 3]] || [lindex $line 3] < 0} {
        puts stderr "Error: garbled capacitor line: $line"
        exit 1
    }
    lassign $line name a b farad
    foreach key [list "$a $b" "$b $a"] {
        dict set couplings $key [expr {[coupling {*}$key] + $farad * 1e15}]
    }
    dict set nets $a 1
    dict set nets $b 1
    incr count
}
if {$count == 0} {
    puts stderr "Error: no capacitors in $netlist"
    exit 1
}
foreach victim $victims {
    if {![dict exists $nets $victim]} {
        puts stderr "Error: no capacitor on $victim in $netlist"
        exit 1
    }
}

# Compare each P victim's couplings with its twin's, aggressor for twin aggressor
puts [format "%-6s %-18s %-18s %9s %9s %9s" victim aggressor twin p_fF n_fF diff_fF]
set worst_pair 0.0
set worst_pair_name none
foreach {victim partner} $victims {
    foreach net [lsort [dict keys $nets]] {
        set other [twin $net $nets]
        if {$net in [list $victim $partner]} {
            continue
        }
        set p [coupling $victim $net]
        set n [coupling $partner $other]
        if {$p == 0 && $n == 0} {
            continue
        }
        set difference [expr {$p - $n}]
        puts [format "%-6s %-18s %-18s %9.4f %9.4f %9.4f" $victim $net $other $p $n $difference]
        if {abs($difference) > abs($worst_pair)} {
            set worst_pair $difference
            set worst_pair_name "$victim-$net against $partner-$other"
        }
    }
}

# Find the largest coupling of a DAC enable onto a victim
set worst_enable 0.0
set worst_enable_name none
foreach enable $enables {
    foreach victim $victims {
        set value [coupling $enable $victim]
        if {$value > $worst_enable} {
            set worst_enable $value
            set worst_enable_name "$enable onto $victim"
        }
    }
}

# Print the figures
puts [format "pair_difference_ff = %.4f" $worst_pair]
puts "pair_difference_at = $worst_pair_name"
puts [format "dac_enable_coupling_ff = %.4f" $worst_enable]
puts "dac_enable_coupling_at = $worst_enable_name"
