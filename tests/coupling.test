# Coupling table tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. tools coupling.tcl]

proc case_file {name} {
    file join $::here cases $name
}

# Run the coupling script and return its figures as a dictionary
proc figures {netlist} {
    set figures {}
    foreach line [split [exec tclsh $::script [case_file $netlist] 2>@1] \n] {
        if {[regexp {^(\w+) = (.+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test coupling-known {the worst pair and the worst enable of a known netlist, in fF} -body {
    figures coupling_known.spice
} -result {pair_difference_ff -0.2500 pair_difference_at {gp-xampp_stage1 against gn-xampn_stage1} dac_enable_coupling_ff 0.0700 dac_enable_coupling_at {DN_ENB onto tn}}

test coupling-swapped {the same netlist with its halves swapped gives the other sign and enable} -body {
    figures coupling_swapped.spice
} -result {pair_difference_ff 0.2500 pair_difference_at {gp-xampp_stage1 against gn-xampn_stage1} dac_enable_coupling_ff 0.0700 dac_enable_coupling_at {DP_EN onto sp}}

test coupling-sum {parallel capacitors add up before the halves are compared} -body {
    regexp -line {^sp +bp +bn +(\S+) +(\S+) +(\S+)$} [exec tclsh $script [case_file coupling_known.spice]] -> p n difference
    list $p $n $difference
} -result {3.5000 3.4000 0.1000}

test coupling-plates {a C_M plate pairs with the other half's plate from its own output} -body {
    regexp -line {^sp +omap +(\S+) +(\S+) +(\S+) +(\S+)$} [exec tclsh $script [case_file coupling_known.spice]] -> other p n difference
    list $other $p $n $difference
} -result {ombn 0.0200 0.0400 -0.0200}

test coupling-garbled {a capacitor value with a unit fails} -body {
    exec tclsh $script [case_file coupling_garbled.spice]
} -returnCodes error -match glob -result {*garbled capacitor line: C1 sn VSS 1.0fF*}

test coupling-victim {a netlist without the amplifier gates fails} -body {
    exec tclsh $script [case_file coupling_no_gate.spice]
} -returnCodes error -match glob -result {*no capacitor on gp*}

test coupling-missing {a missing netlist fails} -body {
    exec tclsh $script [case_file no_such_netlist.spice]
} -returnCodes error -match glob -result {*cannot read*}

test coupling-usage {no netlist fails} -body {
    exec tclsh $script
} -returnCodes error -match glob -result {*usage*}

cleanupTests
