# HOSIC model parameters and runs

source [file join [file dirname [info script]] hosic.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/hosic_model_tb.sv model/hosic_adc_model.sv rtl/hosic_seq.sv}
}

# Check that a signoff run set the environment
proc model::require_environment {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; run this bench from signoff"
        }
    }
}

# Read a whole file
proc model::slurp {path} {
    if {![file readable $path]} {
        error "$path can't be read"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Write a deck that takes the corner, the kit cells and the netlist, then a bench file
proc model::write_deck {folder name bench} {
    global env
    variable root
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel "* HOSIC model block run $name"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel $bench
    close $channel
    return $path
}

# Start a command in the background with its output in a log, and return its channel
# The channel is its standard input, since its output goes to the log, and closing it waits for the exit.
proc model::start {command log} {
    open [list | {*}$command >& $log] w
}

# Wait for a command started by model::start, failing on a non-zero exit
proc model::finish {channel what log} {
    if {[catch {close $channel} message]} {
        error "$what failed ($message); see $log"
    }
}

# Start one deck in the background
proc model::simulate_start {folder name} {
    puts "simulating $name"
    start [list ngspice -b [file join $folder $name.sp]] [file join $folder $name.log]
}

# Wait for one deck and return its log, failing on any simulator error
# A failed measure of a name in MAY_FAIL is no error, as in the bench's own may_fail list.
proc model::simulate_finish {folder name channel {may_fail {}}} {
    set log [file join $folder $name.log]
    finish $channel "ngspice on $name" $log
    set text [slurp $log]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error: measure\s+(\S+)} $line -> measure] && $measure in $may_fail} {
            continue
        }
        if {[regexp {(Error|Timestep too small|aborted|doAnalyses)} $line]} {
            error "$name failed: $line"
        }
    }
    return $text
}

# Run one deck and return its log
proc model::simulate {folder name {may_fail {}}} {
    simulate_finish $folder $name [simulate_start $folder $name] $may_fail
}

# Collect the capacitors of the integrator's summing nodes from the netlist
# Drawn capacitors count by the nets of their plates. Extracted couplings from a summing node add to
# C1 where they reach the bottom plate, to the feedback capacitance where they reach the output side of
# C2 or the output, and to the summing node's own load otherwise.
proc model::capacitor_roles {netlist} {
    set text [slurp $netlist]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+hosic_integrator\s} $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {$inside} {
            if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
                lset lines end "[lindex $lines end] $rest"
            } else {
                lappend lines $line
            }
        }
    }
    if {!$inside} {
        error "$netlist holds no hosic_integrator"
    }

    set units {}
    set couplings {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^x} [lindex $words 0]] && [lsearch -nocase $words sky130_fd_pr__cap_mim_m3_1] == 3} {
            set size {}
            foreach word [lrange $words 4 end] {
                if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                    dict set size [string tolower $key] $value
                }
            }
            foreach key {w l} {
                if {![dict exists $size $key]} {
                    error "capacitor without $key: $line"
                }
            }
            set multiple 1
            foreach key {m mf mult} {
                if {[dict exists $size $key]} {
                    set multiple [expr {$multiple * [dict get $size $key]}]
                }
            }
            lappend units [list [lsort [lrange $words 1 2]] [dict get $size w] [dict get $size l] $multiple]
        } elseif {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] >= 4} {
            set value [lindex $words 3]
            if {![string is double -strict $value]} {
                error "capacitor value is not a number: $line"
            }
            lappend couplings [list [lrange $words 1 2] $value]
        }
    }
    if {![llength $units]} {
        error "$netlist holds no drawn capacitors in hosic_integrator"
    }
    return [list $units $couplings]
}

# Measure the drawn capacitor sizes with the corner's models
proc model::unit_values {folder units} {
    set sizes [lsort -unique [lmap unit $units {lrange $unit 1 2}]]
    set lines {}
    set index 0
    foreach size $sizes {
        lassign $size width length
        lappend lines "vunit$index plate$index 0 dc 0 ac 1"
        lappend lines "xunit$index plate$index 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
        incr index
    }
    lappend lines ".control" "ac lin 1 1meg 1meg"
    for {set index 0} {$index < [llength $sizes]} {incr index} {
        lappend lines "let unit$index = -imag(i(vunit$index))/(2*pi*1e6)" "print unit$index"
    }
    lappend lines ".endc" ".end"
    write_deck $folder capacitors [join $lines \n]
    set text [simulate $folder capacitors]

    set values {}
    foreach line [split $text \n] {
        if {[regexp {^\s*unit(\d+)\s*=\s*(\S+)} $line -> number value]} {
            dict set values [lindex $sizes $number] $value
        }
    }
    foreach size $sizes {
        if {![dict exists $values $size] || [dict get $values $size] <= 0} {
            error "no capacitance measured for a $size unit"
        }
    }
    return $values
}

# Sum the capacitors of each half by role
proc model::capacitors {folder netlist} {
    lassign [capacitor_roles $netlist] units couplings
    set values [unit_values $folder $units]
    set total {}
    foreach half {p n} {
        foreach role {c1 c2 c3 cm csum} {
            dict set total ${role}_$half 0.0
        }
    }
    foreach unit $units {
        lassign $unit nets width length multiple
        set value [expr {$multiple * [dict get $values [list $width $length]]}]
        foreach half {p n} {
            set role ""
            switch -- $nets [list \
                [lsort [list b$half t$half]] {set role c1} \
                [lsort [list s$half x2$half]] {set role c2} \
                [lsort [list x3$half y3$half]] {set role c3} \
                [lsort [list im$half oma$half]] {set role cm} \
                [lsort [list im$half omb$half]] {set role cm}]
            if {$role ne ""} {
                dict set total ${role}_$half [expr {[dict get $total ${role}_$half] + $value}]
            }
        }
    }
    foreach coupling $couplings {
        lassign $coupling nets value
        foreach half {p n} {
            set position [lsearch -exact $nets s$half]
            if {$position < 0} {
                continue
            }
            set other [lindex $nets [expr {1 - $position}]]
            set output [string toupper "vout$half"]
            if {$other eq "b$half"} {
                set role c1
            } elseif {$other in [list x2$half x3$half $output [string toupper "aout$half"]]} {
                set role c2
            } else {
                set role csum
            }
            dict set total ${role}_$half [expr {[dict get $total ${role}_$half] + $value}]
        }
    }
    foreach half {p n} {
        foreach role {c1 c2 c3 cm} {
            if {[dict get $total ${role}_$half] <= 0} {
                error "no $role capacitor found for the $half half"
            }
        }
    }
    return $total
}

# Read the gain table at the nine output levels
proc model::gain_table {text} {
    set levels {}
    set table {}
    foreach line [split $text \n] {
        if {[regexp {^(level|gain) p\s} $line]} {
            if {![regexp {^(level|gain) p (\d+) (\S+)\s*$} $line -> kind index value]
                    || ![string is double -strict $value] || $value <= 0} {
                error "garbled gain line: $line"
            }
            if {$kind eq "level"} {
                dict set levels $index $value
            } else {
                dict set table gain_$index $value
            }
        }
    }
    if {[dict size $table] != 9} {
        error "the gain run gave [dict size $table] of its 9 points"
    }
    for {set index 0} {$index < 9} {incr index} {
        if {![dict exists $levels $index]} {
            error "the gain run gave no level for point $index"
        }
        set level [dict get $levels $index]
        if {abs($level - (0.5 + 0.1 * $index)) > 0.005} {
            error "gain point $index landed at $level V"
        }
    }
    return $table
}

# Find the output levels where the gain has fallen 20 dB below its value at 0.9 V
# Each side is stepped outward from the table until a point falls below a tenth of that gain, and the
# level is interpolated in log gain between that point and the one before. A side whose gain never
# falls that far within the supply ends at the last level reached.
proc model::swing_limits {text table} {
    set threshold [expr {0.1 * [dict get $table gain_4]}]
    set points {}
    foreach line [split $text \n] {
        if {[regexp {^swing\s} $line]} {
            if {![regexp {^swing (level|gain) (1|-1) (\d+) (\S+)\s*$} $line -> kind side index value]
                    || ![string is double -strict $value]} {
                error "garbled swing line: $line"
            }
            dict set points $side,$index,$kind $value
        }
    }
    set limits {}
    foreach side {1 -1} name {out_max out_min} {
        set index 0
        set previous {}
        set limit {}
        while {[dict exists $points $side,$index,gain]} {
            if {![dict exists $points $side,$index,level]} {
                error "the gain run gave no level for swing point $index on side $side"
            }
            set level [dict get $points $side,$index,level]
            set gain [dict get $points $side,$index,gain]
            if {$gain < $threshold} {
                if {$previous eq ""} {
                    set limit $level
                } else {
                    lassign $previous last_level last_gain
                    set fraction [expr {log($last_gain / $threshold) / log($last_gain / max($gain, 1e-12))}]
                    set limit [expr {$last_level + $fraction * ($level - $last_level)}]
                }
                break
            }
            set previous [list $level $gain]
            incr index
        }
        if {$limit eq ""} {
            if {$previous eq ""} {
                error "the gain run gave no swing points on side $side"
            }
            set limit [lindex $previous 0]
        }
        dict set limits $name $limit
    }
    return $limits
}

# Read the differential outputs of the transfer cases
proc model::transfer_outputs {text} {
    set outputs {}
    foreach line [split $text \n] {
        if {![regexp {^transfer\s} $line]} {
            continue
        }
        if {![regexp {^transfer (\d+) (\d+) (\S+)\s*$} $line -> case cycle value]
                || ![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "garbled transfer line: $line"
        }
        dict set outputs $case,$cycle [expr {$value * 1e-6}]
    }
    foreach case {0 1 2 3} {
        foreach cycle {1 2 3 4} {
            if {![dict exists $outputs $case,$cycle]} {
                error "the transfer run gave no output for case $case at cycle $cycle"
            }
        }
    }
    return $outputs
}

# Turn the transfer cases into DAC levels, offset and gains
# The second transfer of each case is used, because the first after reset starts with the C1 bottom
# plates at VCM and moves extra charge through their couplings. Differences from the case with no
# input and digit 0 remove the offset, and ratios to the 150 mV input remove the gain. The DAC cases
# take +0.7 V and -0.7 V in, so each DAC level is what is left of the step after that input. A circuit
# that applies a wrong level still gives figures, because every level is read, not assumed.
# The gains are differential alone. A half's output also carries the common-mode response, which
# moves both halves alike, so a half's own gain can't be told from it (read that way, the two halves
# of the schematic differ by 1.1 % in cyclic gain at tt).
proc model::transfer_levels {outputs vref} {
    set step [expr {[dict get $outputs 0,3] - [dict get $outputs 0,2]}]
    set input [expr {([dict get $outputs 3,3] - [dict get $outputs 3,2] - $step) / 0.15}]
    if {$input <= 0} {
        error "the 150 mV input moved the output by $input V per volt"
    }
    set positive [expr {[dict get $outputs 1,3] - [dict get $outputs 1,2] - $step}]
    set negative [expr {[dict get $outputs 2,3] - [dict get $outputs 2,2] - $step}]

    # Cyclic gain of the residue left by the 150 mV input
    set residue [expr {[dict get $outputs 3,3] - [dict get $outputs 0,3]}]
    set doubled [expr {[dict get $outputs 3,4] - [dict get $outputs 0,4]}]
    if {$residue == 0} {
        error "the 150 mV input left no residue for the cyclic transfer"
    }
    dict create \
        dac_pos [expr {(0.7 - $positive / $input) / $vref}] \
        dac_neg [expr {(-0.7 - $negative / $input) / $vref}] \
        offset [expr {$step / $input}] \
        lambda $input \
        cyclic_gain [expr {$doubled / $residue}]
}

# Give the DAC level errors in % of Vref, each level's magnitude against Vref, and the larger one
proc model::dac_errors {levels} {
    set positive [expr {100.0 * ([dict get $levels dac_pos] - 1.0)}]
    set negative [expr {100.0 * (-[dict get $levels dac_neg] - 1.0)}]
    dict create dac_error_pos_pct $positive dac_error_neg_pct $negative \
        dac_error_pct [expr {abs($negative) > abs($positive) ? $negative : $positive}]
}

# Run the block runs of one corner and return the model's parameters
proc model::parameters {folder} {
    global env
    variable root
    set vref $env(SIGNOFF_VREF)
    set parameters [capacitors $folder $env(SIGNOFF_NETLIST)]

    # Start the transfers, the longest run, beside the others
    write_deck $folder transfer ".include \"$root/benches/model_transfer.sp\""
    set transfers [simulate_start $folder transfer]

    # Gain over the output swing
    write_deck $folder gain ".include \"$root/benches/model_gain.sp\""
    set text [simulate $folder gain]
    set table [gain_table $text]
    set parameters [dict merge $parameters $table [swing_limits $text $table]]

    # Comparator trip points
    write_deck $folder comparator ".include \"$root/benches/comparator.sp\""
    simulate $folder comparator {win_hi_time win_lo_time lose_hi_time lose_lo_time}
    dict set parameters threshold_hi [expr {[hosic::log_value [file join $folder comparator.log] threshold_hi_mv] / 1000.0}]
    dict set parameters threshold_lo [expr {[hosic::log_value [file join $folder comparator.log] threshold_lo_mv] / 1000.0}]

    # Noise, referred to the differential input
    write_deck $folder noise ".include \"$root/benches/noise.sp\""
    simulate $folder noise
    set reset [hosic::log_value [file join $folder noise.log] reset_v]
    set sample [hosic::log_value [file join $folder noise.log] sample_v]
    set transfer [hosic::log_value [file join $folder noise.log] transfer_v]
    dict set parameters noise_reset [expr {sqrt(2.0) * $reset}]
    dict set parameters noise_cycle [expr {sqrt(2.0 * ($sample ** 2 + $transfer ** 2))}]

    # DAC levels, offset and the gain of each transfer
    # The gains are read at the converter's own phase timing, so they hold the settling error too.
    set text [simulate_finish $folder transfer $transfers]
    set levels [transfer_levels [transfer_outputs $text] $vref]
    foreach name {dac_pos dac_neg offset lambda cyclic_gain} {
        dict set parameters $name [dict get $levels $name]
    }

    return [list $parameters [dac_errors $levels]]
}

# Measure SINAD and ENOB of the sine record, a clipped one too
# A record that reaches either end of the range comes from a converter fault, since the sine stays
# 0.45 dB inside full scale, so its ENOB is taken from the same sine fit and stands as a figure.
proc model::sine_enob {codes cycles} {
    set codes [measure::check_codes $codes "the record"]
    set low [tcl::mathfunc::min {*}$codes]
    set high [tcl::mathfunc::max {*}$codes]
    if {$low > 0 && $high < $measure::full_scale - 1} {
        return [measure::enob $codes $cycles]
    }
    puts "the sine clips: codes run from $low to $high"
    set fit [measure::sine_fit $codes $cycles]
    set amplitude [dict get $fit amplitude]
    set rms [dict get $fit residual_rms]
    if {$amplitude < 0.5 || $rms <= 0.0} {
        error "the clipped record gives no sine fit (amplitude $amplitude codes, residual $rms)"
    }
    set sinad [expr {20.0 * log10($amplitude / sqrt(2.0) / $rms)}]
    dict create sinad_db $sinad enob_bits [expr {($sinad - 1.76) / 6.02}]
}

# Write a parameter file for the model
proc model::write_parameters {path parameters} {
    set channel [open $path w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel
    return $path
}

# Build the model's testbench and return the command that runs it
proc model::build {folder {simulator verilator}} {
    build_finish [build_start $folder $simulator]
}

# Start building the model's testbench, with Verilator for long records or Icarus for a few conversions
proc model::build_start {folder {simulator verilator}} {
    variable root
    variable sources
    set files [lmap source $sources {file join $root $source}]
    set log [file join $folder $simulator.log]
    puts "building the model with $simulator"
    if {$simulator eq "verilator"} {
        set directory [file join $folder verilated]
        # Compile the model's own code at -O2 in place of Verilator's -Os, to run the long records faster
        set command [list verilator --binary --timing -Wno-fatal -O3 -MAKEFLAGS OPT_FAST=-O2 \
            --top-module hosic_model_tb -Mdir $directory {*}$files]
        set program [list [file join $directory Vhosic_model_tb]]
    } else {
        set compiled [file join $folder model.vvp]
        set command [list iverilog -g2012 -o $compiled {*}$files]
        set program [list vvp -n $compiled]
    }
    list [start $command $log] $simulator $log $program
}

# Wait for a build started by model::build_start and return the command that runs the model
proc model::build_finish {build} {
    lassign $build channel simulator log program
    finish $channel $simulator $log
    return $program
}

# Convert a signal with the model and return the path of its codes
proc model::convert {program folder name parameters seed arguments} {
    convert_finish [convert_start $program $folder $name $parameters $seed $arguments]
}

# Start converting a signal with the model in the background
proc model::convert_start {program folder name parameters seed arguments} {
    set parameter_file [write_parameters [file join $folder $name.params] $parameters]
    set codes [file join $folder $name.codes]
    set out [file join $folder $name.out]
    puts "converting $name"
    list [start [list {*}$program +hosic_params=$parameter_file +hosic_seed=$seed +out=$codes {*}$arguments] $out] \
        $name $out $codes
}

# Wait for a conversion started by model::convert_start and return the path of its codes
proc model::convert_finish {conversion} {
    lassign $conversion channel name out codes
    finish $channel "the model on $name" $out
    return $codes
}
