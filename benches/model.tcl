#!/usr/bin/env tclsh
# HOSIC real-number model at one corner

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools model.tcl]
source [file join $root tools measure.tcl]

# Conversions of each signal
set sine_count 4096
set sine_cycles 127
set ramp_steps 8
set seed 1

# Convert the code centres with each comparator offset in turn, and count the codes that differ
proc changed_codes {program folder name parameters seed centres} {
    set nominal [measure::read_codes [model::convert $program $folder $name $parameters $seed $centres]]
    set changed {}
    foreach comparator {hi lo} {
        foreach {sign offset} {plus 0.1 minus -0.1} {
            set shifted [dict replace $parameters comparator_offset_$comparator $offset]
            set run ${name}_${comparator}_$sign
            set codes [measure::read_codes [model::convert $program $folder $run $shifted $seed $centres]]
            set count 0
            set index 0
            foreach code $codes reference $nominal {
                if {$code != $reference} {
                    dict set changed $index 1
                    incr count
                }
                incr index
            }
            puts "$run changes $count codes"
        }
    }
    return [dict size $changed]
}

if {[catch {
    model::require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VREF PDK_ROOT}
    set folder $env(SIGNOFF_DIR)
    set vref $env(SIGNOFF_VREF)

    # Take the parameters from block runs at this corner
    lassign [model::parameters $folder] parameters checks
    model::write_parameters [file join $folder model.params] $parameters
    set program [model::build $folder]

    # Convert a sine 0.45 dB below full scale, noise on
    set amplitude [expr {0.95 * $vref}]
    set codes [measure::read_codes [model::convert $program $folder sine $parameters $seed \
        [list +signal=sine +count=$sine_count +cycles=$sine_cycles +amplitude=$amplitude]]]
    set dynamic [model::sine_enob $codes $sine_cycles]
    set channel [open [file join $folder spectrum.txt] w]
    set bin 0
    foreach level [measure::spectrum $codes] {
        puts $channel "$bin $level"
        incr bin
    }
    close $channel

    # Ramp slowly through every code with the noise off, for INL, DNL and the code centres
    set quiet [dict replace $parameters noise_reset 0.0 noise_cycle 0.0]
    set codes [measure::read_codes [model::convert $program $folder ramp $quiet $seed \
        [list +signal=ramp +steps=$ramp_steps]]]
    set low [expr {0.5 / $ramp_steps}]
    set static [measure::inl_dnl $codes $low [expr {2048 - $low}]]
    set channel [open [file join $folder inl.txt] w]
    set code [dict get $static first_code]
    foreach inl [dict get $static inl] dnl [dict get $static dnl] {
        puts $channel "$code $inl $dnl"
        incr code
    }
    close $channel

    # Place an input at the centre of every code the ramp crossed whole
    # A code at either end of the ramp is cut short by it, so only codes with both neighbours reached count.
    set sums {}
    set hits {}
    set index 0
    foreach code $codes {
        if {![dict exists $sums $code]} {
            dict set sums $code 0.0
            dict set hits $code 0
        }
        dict set sums $code [expr {[dict get $sums $code] + ($index + 0.5) / $ramp_steps}]
        dict incr hits $code
        incr index
    }
    set channel [open [file join $folder centres.txt] w]
    set placed 0
    foreach code [lsort -integer [dict keys $sums]] {
        if {[dict exists $hits [expr {$code - 1}]] && [dict exists $hits [expr {$code + 1}]]} {
            set centre [expr {[dict get $sums $code] / [dict get $hits $code]}]
            puts $channel [format %.9f [expr {$centre * 2.0 * $vref / 2048 - $vref}]]
            incr placed
        }
    }
    close $channel
    set centres [list +signal=list +inputs=[file join $folder centres.txt]]

    # Count every code from 1 to 2046 that got no centre as a code that moves
    # Such a code is missing from the ramp, so it can't keep its code, and a broken converter that
    # reaches few codes must not pass for want of codes to test.
    set unplaced [expr {2046 - $placed}]
    puts "$placed codes have a centre, $unplaced of codes 1 to 2046 have none"

    # Offset each comparator by 100 mV either way, noise off, and count the codes that move
    # The same comparison with the noise on, every run with the same draws, is printed apart: a draw
    # that moves a conversion off its code centre lets the offset move a transition across it.
    set changed $unplaced
    set noisy $unplaced
    if {$placed > 0} {
        incr changed [changed_codes $program $folder centres $quiet $seed $centres]
        incr noisy [changed_codes $program $folder noisy $parameters $seed $centres]
    }
} message]} {
    puts stderr "Error: $message"
    exit 1
}

# Print the parameters and the figures
set lsb [expr {2.0 * $vref / 2048}]
puts [format "lambda = %.5f" [dict get $parameters lambda]]
puts [format "cyclic_gain = %.5f" [dict get $parameters cyclic_gain]]
puts [format "out_min = %.3f" [dict get $parameters out_min]]
puts [format "out_max = %.3f" [dict get $parameters out_max]]
puts [format "dac_pos = %.6f" [dict get $parameters dac_pos]]
puts [format "dac_neg = %.6f" [dict get $parameters dac_neg]]
foreach name {dac_error_pos_pct dac_error_neg_pct} {
    puts [format "$name = %.4f" [dict get $checks $name]]
}
puts [format "offset_mv = %.4f" [expr {1000 * [dict get $parameters offset]}]]
puts [format "threshold_hi_mv = %.2f" [expr {1000 * [dict get $parameters threshold_hi]}]]
puts [format "threshold_lo_mv = %.2f" [expr {1000 * [dict get $parameters threshold_lo]}]]
puts [format "noise_reset_lsb = %.4f" [expr {[dict get $parameters noise_reset] / $lsb}]]
puts [format "noise_cycle_lsb = %.4f" [expr {[dict get $parameters noise_cycle] / $lsb}]]
puts [format "sinad_db = %.2f" [dict get $dynamic sinad_db]]
puts [format "enob_bits = %.3f" [dict get $dynamic enob_bits]]
puts [format "dnl_max_lsb = %.3f" [dict get $static dnl_max_lsb]]
puts [format "inl_max_lsb = %.3f" [dict get $static inl_max_lsb]]
puts "offset_code_changes_noisy = $noisy"
puts "offset_code_changes = $changed"
