#!/usr/bin/env tclsh
# HOSIC sequencer through the stock OpenROAD flow

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set config [file join $root flow config.mk]

# Stop with a message
proc fail {message} {
    puts stderr "Error: $message"
    exit 1
}

# Read a whole file
proc read_text {path} {
    if {![file readable $path]} {
        fail "$path can't be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Check the flow, the kit and the tools
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
foreach path [list [file join $env(FLOW_HOME) Makefile] $config \
        [file join $lib sky130_fd_sc_hd__ss_100C_1v60.lib] [file join $lib sky130_fd_sc_hd__ff_n40C_1v95.lib]] {
    if {![file readable $path]} {
        fail "$path can't be read"
    }
}

# Start from an empty work folder, so that no earlier report is read
file delete -force $work
file mkdir $work
set log [file join $work flow.log]

# Run the flow to the final report, echoing each stage
puts "flow: synthesis of hosic_seq for sky130hd, corners slow and fast"
set started [clock milliseconds]
set output [open $log w]
set channel [open |[list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work finish 2>@1] r]
while {[gets $channel line] >= 0} {
    puts $output $line
    if {[regexp {^Running (\S+), stage (\S+)} $line -> script stage]} {
        puts "flow: stage $stage"
    }
}
set status [catch {close $channel} message]
close $output
set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
if {$status} {
    puts stderr [join [lrange [split [string trimright [read_text $log]] \n] end-20 end] \n]
    fail "the flow stopped ($message); see $log"
}
puts [format "flow: finished in %.0f s" $seconds]

set logs [file join $work logs sky130hd hosic_seq base]
set reports [file join $work reports sky130hd hosic_seq base]

# Read one metric of a stage's record
proc metric {path key} {
    if {[catch {json::json2dict [read_text $path]} record]} {
        fail "$path is not a readable record: $record"
    }
    if {![dict exists $record $key]} {
        fail "$path has no $key"
    }
    set value [dict get $record $key]
    if {![string is double -strict $value]} {
        fail "$path gives $key = $value, not a number"
    }
    return $value
}

# Count the violations of the final detailed route
# The router's metric and its report must agree.
set route_violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]
set listed [regexp -all -line {^\s*violation type:} [read_text [file join $reports 5_route_drc.rpt]]]
if {![string is integer -strict $route_violations] || $route_violations != $listed} {
    fail "the router counts $route_violations violations but its report lists $listed"
}

# Read the worst slacks over both corners from the final report
# The record keeps more digits than the report's paths, which must agree with it to 0.01 ns.
set final [file join $logs 6_report.json]
set setup [metric $final finish__timing__setup__ws]
set hold [metric $final finish__timing__hold__ws]
set text [read_text [file join $reports 6_finish.rpt]]
foreach {side value} [list max $setup min $hold] {
    set section "finish report_checks -path_delay $side\n"
    set begin [string first $section $text]
    if {$begin < 0} {
        fail "the final report has no report_checks -path_delay $side"
    }
    set end [string first "\n=====" $text $begin]
    set paths [string range $text $begin [expr {$end < 0 ? "end" : $end}]]
    set slacks {}
    foreach {- slack} [regexp -all -inline -line {^\s*(-?[0-9.]+)\s+slack \((?:MET|VIOLATED)\)} $paths] {
        lappend slacks $slack
    }
    if {![llength $slacks]} {
        fail "the final report shows no $side path"
    }
    set worst [tcl::mathfunc::min {*}$slacks]
    if {abs($worst - $value) > 0.01} {
        fail "the final report's worst $side path has $worst ns of slack, the record $value ns"
    }
}

puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
