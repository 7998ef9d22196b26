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

# Conversions that run at once
set lanes 2

# Convert the same signal with each set of parameters, a few at a time, and return the codes of each run
proc convert_runs {program folder runs seed arguments} {
    global lanes
    set running {}
    set codes {}
    foreach {name parameters} $runs {
        if {[llength $running] >= $lanes} {
            set running [lassign $running oldest]
            dict set codes [lindex $oldest 1] [measure::read_codes [model::convert_finish $oldest]]
        }
        lappend running [model::convert_start $program $folder $name $parameters $seed $arguments]
    }
    foreach conversion $running {
        dict set codes [lindex $conversion 1] [measure::read_codes [model::convert_finish $conversion]]
    }
    return $codes
}

# Convert the code centres with each comparator offset in turn, and count the codes that differ
proc changed_codes {program folder name parameters seed centres} {
    set runs [list $name $parameters]
    foreach comparator {hi lo} {
        foreach {sign offset} {plus 0.1 minus -0.1} {
            lappend runs ${name}_${comparator}_$sign [dict replace $parameters comparator_offset_$comparator $offset]
        }
    }
    set results [convert_runs $program $folder $runs $seed $centres]
    set nominal [dict get $results $name]
    set changed {}
    foreach comparator {hi lo} {
        foreach sign {plus minus} {
            set run ${name}_${comparator}_$sign
            set codes [dict get $results $run]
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

    # Take the parameters from block runs at this corner, while the model builds
    set build [model::build_start $folder]
    lassign [model::parameters $folder] parameters checks
    model::write_parameters [file join $folder model.params] $parameters
    set program [model::build_finish $build]

    # Convert a sine 0.45 dB below full scale, noise on, beside a slow ramp with the noise off
    set amplitude [expr {0.95 * $vref}]
    set quiet [dict replace $parameters noise_reset 0.0 noise_cycle 0.0]
    set sine [model::convert_start $program $folder sine $parameters $seed \
        [list +signal=sine +count=$sine_count +cycles=$sine_cycles +amplitude=$amplitude]]

    # Write the ramp's inputs in two halves and convert them side by side
    # Every conversion starts from reset and the ramp has no noise, so the halves give the codes of one ramp.
    set lsb [expr {2.0 * $vref / 2048}]
    set points [expr {2048 * $ramp_steps}]
    set halves {}
    foreach {half first last} [list low 0 [expr {$points / 2}] high [expr {$points / 2}] $points] {
        set path [file join $folder ramp_$half.txt]
        set channel [open $path w]
        for {set index $first} {$index < $last} {incr index} {
            puts $channel [format %.12f [expr {-$vref + ($index + 0.5) * $lsb / $ramp_steps}]]
        }
        close $channel
        lappend halves [model::convert_start $program $folder ramp_$half $quiet $seed \
            [list +signal=list +inputs=$path]]
    }
    set codes [measure::read_codes [model::convert_finish $sine]]
    set dynamic [model::sine_enob $codes $sine_cycles]
    set channel [open [file join $folder spectrum.txt] w]
    set bin 0
    foreach level [measure::spectrum $codes] {
        puts $channel "$bin $level"
        incr bin
    }
    close $channel

    # Take INL, DNL and the code centres from the ramp
    set codes {}
    foreach half $halves {
        lappend codes {*}[measure::read_codes [model::convert_finish $half]]
    }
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
