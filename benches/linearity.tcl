#!/usr/bin/env tclsh
# HOSIC three-point linearity and supply power

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools hosic.tcl]
source [file join $root tools model.tcl]
source [file join $root tools measure.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREF} {
    if {![info exists env($name)]} {
        puts stderr "Error: $name is not set; run this bench from signoff"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set cells $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set inputs {minus0p7 -0.7 zero 0 plus0p7 0.7}

# Write one deck a conversion
foreach {name vin} $inputs {
    set channel [open [file join $folder conversion_$name.sp] w]
    puts $channel "* HOSIC conversion at $vin V"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$cells\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$root/benches/adc_sources.sp\""
    puts $channel ".param vin=$vin"
    puts $channel ".control"
    puts $channel "save v(cmphi) v(cmplo) v(vdd) v(vdd_source) i(vvdd)"
    puts $channel "tran 1n 55.3u 0 5n"
    puts $channel "let supply_power = -v(vdd_source)*i(vvdd)"
    puts $channel "meas tran supply_w avg supply_power from=1.2u to=55.2u"
    puts $channel "let supply_mw = 1000*supply_w"
    puts $channel "print supply_mw"
    puts $channel "let base = 1.2u"
    puts $channel "let conversion = 1"
    puts $channel ".include $root/benches/record.inc"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
}

# Run the three conversions side by side
set running {}
foreach {name vin} $inputs {
    puts "starting the $vin V conversion"
    set deck [file join $folder conversion_$name.sp]
    set log [file join $folder conversion_$name.log]
    lappend running [open [list |sh -c {ngspice -b "$1" > "$2" 2>&1; echo "ngspice exit $?" >> "$2"} sh $deck $log] r]
}

# Convert the same inputs with the model meanwhile, noise off
if {[catch {
    lassign [model::parameters $folder] parameters
    set parameters [dict replace $parameters noise_reset 0.0 noise_cycle 0.0]
    set channel [open [file join $folder model_inputs.txt] w]
    foreach {name vin} $inputs {
        puts $channel $vin
    }
    close $channel
    set program [model::build $folder icarus]
    set model_codes [measure::read_codes [model::convert $program $folder model_points $parameters 1 \
        [list +signal=list +inputs=[file join $folder model_inputs.txt]]]]
} message]} {
    puts stderr "Error: the model: $message"
    exit 1
}

# Wait for each one to end
foreach channel $running {
    read $channel
    close $channel
}

# Reconstruct the codes and judge each log
set codes {}
set powers {}
foreach {name vin} $inputs {
    set log [file join $folder conversion_$name.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^ngspice exit 0$} $text]} {
        puts stderr "Error: ngspice stopped with an error in the $vin V conversion; see $log"
        exit 1
    }
    if {[regexp -line {^.*(Error|Timestep too small|aborted).*$} $text line]} {
        puts stderr "Error: the $vin V conversion failed: $line"
        exit 1
    }
    if {[catch {
        set code [hosic::reconstruct [hosic::read_record $log]]
        lappend powers [hosic::log_value $log supply_mw]
    } message]} {
        puts stderr "Error: the $vin V conversion: $message"
        exit 1
    }
    dict set codes $vin $code
    puts "code_$name = $code"
}

puts "midscale_error_lsb = [hosic::midscale_error $codes]"

# Compare the model's codes with the transistors'
set differences {}
foreach {name vin} $inputs model_code $model_codes {
    puts "model_code_$name = $model_code"
    lappend differences [expr {abs($model_code - [dict get $codes $vin])}]
}
puts "model_diff_lsb = [hosic::largest $differences]"
puts "supply_mw = [hosic::largest $powers]"
