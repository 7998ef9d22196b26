#!/usr/bin/env tclsh
# HOSIC sequencer benches

set root [file normalize [file join [file dirname [info script]] ..]]

# Work in the run folder
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "Error: SIGNOFF_DIR is not set; run this bench from signoff or set it to a run folder"
    exit 1
}
set folder [file normalize $env(SIGNOFF_DIR)]
file mkdir $folder

# Check the tools and sources
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "Error: $tool is not on PATH"
        exit 1
    }
}
set design [file join $root rtl hosic_seq.sv]
set model [file join $root model hosic_adc_model.sv]
set benches [dict create \
    sequencer_tb [list $design $model [file join $root benches sequencer_tb.sv]] \
    sequencer_reset_tb [list $design [file join $root benches sequencer_reset_tb.sv]]]
dict for {bench sources} $benches {
    foreach source $sources {
        if {![file readable $source]} {
            puts stderr "Error: $source can't be read"
            exit 1
        }
    }
}

# Read a whole file
proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Compile one testbench into the run folder
proc compile {folder bench sources} {
    set image [file join $folder $bench.vvp]
    set log [file join $folder $bench.compile.log]
    file delete $image
    puts "compiling $bench"
    if {[catch {exec iverilog -g2012 -s $bench -o $image {*}$sources >& $log}]} {
        puts stderr [string trimright [read_text $log]]
        puts stderr "Error: iverilog failed on $bench; see $log"
        exit 1
    }
    if {![file exists $image]} {
        puts stderr "Error: iverilog wrote no image for $bench"
        exit 1
    }
    return $image
}

# Run one image, echo its progress, and return the figure it prints
# The figure lines are kept back, so that each figure is printed once, by this script.
proc run {folder bench image figure} {
    set log [file join $folder $bench.log]
    set output [open $log w]
    set channel [open |[list vvp -n $image 2>@1] r]
    set values {}
    puts "running $bench"
    while {[gets $channel line] >= 0} {
        puts $output $line
        if {[regexp "^\\s*$figure\\s*=" $line]} {
            if {![regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
                set value $line
            }
            lappend values $value
            continue
        }
        puts "  $line"
    }
    set status [catch {close $channel} message]
    close $output
    if {$status} {
        puts stderr "Error: $bench stopped with an error ($message); see $log"
        exit 1
    }
    if {[llength $values] != 1} {
        puts stderr "Error: $bench printed [llength $values] lines of $figure, not one; see $log"
        exit 1
    }
    set value [lindex $values 0]
    if {![string is integer -strict $value] || $value < 0} {
        puts stderr "Error: $bench printed $figure = $value, not a count; see $log"
        exit 1
    }
    return $value
}

# Build and run both testbenches
set images {}
dict for {bench sources} $benches {
    dict set images $bench [compile $folder $bench $sources]
}
set failures [run $folder sequencer_tb [dict get $images sequencer_tb] failures]
set unknown [run $folder sequencer_reset_tb [dict get $images sequencer_reset_tb] unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
