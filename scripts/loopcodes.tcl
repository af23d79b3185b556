# Loop codes from a channel transient, and the figures made from them.
#
# A deck writes its samples with `set wr_singlescale` and `set wr_vecnames`:
# a header of vector names, then one row of numbers for every point of a grid
# that falls between clock edges. Names may carry ngspice's v(...) wrapper.

source [file join [file dirname [info script]] table.tcl]

namespace eval loopcodes {
    variable lsb_volts [expr {2.0 * 0.1 / 60.0}]
    variable masked_after_step 3
    variable half_cycle 62.5e-9
    variable record_grid 62.5e-9
}

proc loopcodes::read_table {path} {
    return [table::read $path]
}

# one record a loop period, taken where SMP has just fallen (the sample instant)
proc loopcodes::periods {columns vdd} {
    foreach needed {time code4 code3 code2 code1 code0 code_valid smp vdiff test} {
        if {![dict exists $columns $needed]} {
            error "sample file lacks the column $needed"
        }
    }
    set threshold [expr {$vdd / 2.0}]
    set records {}
    set previous_smp 0
    set index 0
    foreach smp [dict get $columns smp] {
        set high [expr {$smp > $threshold}]
        if {$previous_smp && !$high} {
            set code 0
            foreach bit {code4 code3 code2 code1 code0} {
                set code [expr {2 * $code + ([lindex [dict get $columns $bit] $index] > $threshold)}]
            }
            set record [dict create \
                time  [lindex [dict get $columns time] $index] \
                code  $code \
                valid [expr {[lindex [dict get $columns code_valid] $index] > $threshold}] \
                vdiff [lindex [dict get $columns vdiff] $index] \
                vsum  0.0 \
                test  [expr {[lindex [dict get $columns test] $index] > $threshold}]]
            if {[dict exists $columns vsum]} {
                dict set record vsum [lindex [dict get $columns vsum] $index]
            }
            lappend records $record
        }
        set previous_smp $high
        incr index
    }
    if {[llength $records] == 0} {
        error "no sample instant found: SMP never fell"
    }
    return $records
}

# one record a loop sample from the model's codes file, which already holds
# one line a sample instant
proc loopcodes::model_records {path} {
    set columns [table::read $path]
    foreach needed {time code valid vdiff test} {
        if {![dict exists $columns $needed]} {
            error "model codes file $path lacks the column $needed"
        }
    }
    set records {}
    foreach time [dict get $columns time] code [dict get $columns code] valid [dict get $columns valid] \
            vdiff [dict get $columns vdiff] test [dict get $columns test] {
        if {$code != int($code) || $code < 0 || $code > 31} {
            error "code $code in $path is no 5-bit code"
        }
        lappend records [dict create time $time code [expr {int($code)}] valid [expr {$valid != 0}] \
            vdiff $vdiff vsum 0.0 test [expr {$test != 0}]]
    }
    if {[llength $records] == 0} {
        error "model codes file $path holds no sample"
    }
    return $records
}

proc loopcodes::ideal_code {vdiff} {
    variable lsb_volts
    return [expr {15.5 + $vdiff / $lsb_volts}]
}

proc loopcodes::mean {values} {
    if {[llength $values] == 0} {
        error "mean of no codes"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# valid codes grouped into runs of equal input and mode, the first codes after
# an input step dropped as the loop settles
proc loopcodes::segments {records} {
    variable masked_after_step
    set segments {}
    set current {}
    set key {}
    set since_step 0
    foreach record $records {
        set record_key [list [dict get $record test] [format %.4f [dict get $record vdiff]] \
            [format %.4f [dict get $record vsum]]]
        if {$record_key ne $key} {
            if {[llength $current]} {
                lappend segments [dict create key $key codes $current]
            }
            set current {}
            set key $record_key
            set since_step 0
        }
        incr since_step
        if {!([dict get $record valid])} {
            # a masked code closes a test block
            if {[llength $current]} {
                lappend segments [dict create key $key codes $current]
                set current {}
            }
            continue
        }
        if {$since_step <= $masked_after_step} {
            continue
        }
        lappend current [dict get $record code]
    }
    if {[llength $current]} {
        lappend segments [dict create key $key codes $current]
    }
    return $segments
}

proc loopcodes::require_codes {codes count what} {
    if {[llength $codes] < $count} {
        error "$what: [llength $codes] valid codes, $count needed"
    }
    return [lrange $codes 0 [expr {$count - 1}]]
}

# +20 mV from the supply ramp: mean of 32 valid codes, and the worst code
# from the third valid one on
proc loopcodes::function_figures {records} {
    set valid {}
    foreach record $records {
        if {[dict get $record valid]} {
            lappend valid $record
        }
    }
    if {[llength $valid] < 32} {
        error "function: [llength $valid] valid codes, 32 needed"
    }
    set valid [lrange $valid 0 31]
    set ideal [ideal_code [dict get [lindex $valid 0] vdiff]]
    set codes {}
    foreach record $valid {
        lappend codes [dict get $record code]
    }
    set worst 0.0
    foreach code [lrange $codes 2 end] {
        set error [expr {abs($code - $ideal)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [dict create \
        mean_code [mean $codes] \
        ideal_code $ideal \
        code_error_lsb [expr {abs([mean $codes] - $ideal)}] \
        startup_error_lsb $worst]
}

# external input at two levels, then the test blocks (+8 first, then -8)
proc loopcodes::gain_figures {records} {
    set external {}
    set test_blocks {}
    foreach segment [segments $records] {
        lassign [dict get $segment key] test vdiff vsum
        if {$test} {
            lappend test_blocks [require_codes [dict get $segment codes] 16 "test block"]
        } else {
            lappend external [list $vdiff [require_codes [dict get $segment codes] 16 "input $vdiff V"]]
        }
    }
    if {[llength $external] != 2} {
        error "gain: [llength $external] external input levels, 2 needed"
    }
    if {[llength $test_blocks] < 2} {
        error "gain: [llength $test_blocks] test blocks, 2 needed"
    }

    lassign [lindex $external 0] v_first codes_first
    lassign [lindex $external 1] v_second codes_second
    if {$v_first == $v_second} {
        error "gain: both input levels are $v_first V"
    }
    set ideal_span [expr {[ideal_code $v_first] - [ideal_code $v_second]}]
    set external_gain [expr {([mean $codes_first] - [mean $codes_second]) / $ideal_span}]
    set test_gain [expr {([mean [lindex $test_blocks 0]] - [mean [lindex $test_blocks 1]]) / 16.0}]
    return [dict create \
        external_gain $external_gain \
        test_gain $test_gain \
        gain_error_pct [expr {abs($external_gain - 1.0) * 100.0}] \
        test_mismatch_pct [expr {abs($test_gain / $external_gain - 1.0) * 100.0}]]
}

# shorted inputs: mean of 16 valid codes against mid-scale, in input volts
# mean-code gain from two external input levels, test blocks ignored
proc loopcodes::external_gain {records} {
    set levels {}
    foreach segment [segments $records] {
        lassign [dict get $segment key] test vdiff vsum
        if {$test} {
            continue
        }
        lappend levels [list $vdiff [require_codes [dict get $segment codes] 16 "input $vdiff V"]]
    }
    if {[llength $levels] != 2} {
        error "gain: [llength $levels] external input levels, 2 needed"
    }
    lassign [lindex $levels 0] v_first codes_first
    lassign [lindex $levels 1] v_second codes_second
    if {$v_first == $v_second} {
        error "gain: both input levels are $v_first V"
    }
    return [expr {([mean $codes_first] - [mean $codes_second]) / ([ideal_code $v_first] - [ideal_code $v_second])}]
}

# the model's gain against the transistors' on the same two levels
proc loopcodes::agreement_figures {transistor model} {
    set transistor_gain [external_gain $transistor]
    set model_gain [external_gain $model]
    return [dict create \
        transistor_gain $transistor_gain \
        model_gain $model_gain \
        gain_diff_pct [expr {abs($model_gain / $transistor_gain - 1.0) * 100.0}]]
}

proc loopcodes::offset_figures {records} {
    variable lsb_volts
    set codes {}
    foreach record $records {
        if {[dict get $record valid]} {
            lappend codes [dict get $record code]
        }
    }
    set codes [require_codes $codes 16 offset]
    set offset [expr {([mean $codes] - [ideal_code 0.0]) * $lsb_volts}]
    return [dict create offset_mv [expr {abs($offset) * 1000.0}]]
}

# Step and sample instants that the recovery deck wrote, one row a step: the
# step at half its height and the last SMP fall before it.
proc loopcodes::step_times {path} {
    set columns [table::read $path]
    foreach needed {step sample} {
        if {![dict exists $columns $needed]} {
            error "step file $path lacks the column $needed"
        }
    }
    set steps {}
    foreach step [dict get $columns step] sample [dict get $columns sample] {
        if {$sample >= $step} {
            error "step file $path: the sample instant $sample s is not before the step at $step s"
        }
        lappend steps [list $step $sample]
    }
    return $steps
}

# figure name of a phase, to the nearest half cycle: 9.5 gives h9_5
proc loopcodes::phase_name {phase} {
    set halves [expr {round(2.0 * $phase)}]
    if {$halves % 2} {
        return "h[expr {$halves / 2}]_5"
    }
    return "h[expr {$halves / 2}]"
}

# Every 0 to +45 mV step: the worst code from the third loop sample after the
# step to the end of its hold, against the mean of the settled codes (from
# the fifth loop sample on) of all holds. The code of a record is the
# conversion of the sample one period earlier, so the first record with the
# new input still holds the code of the last sample before the step, and the
# record after the last one at the step level holds the code of the last
# sample of the hold. The final takes at least 16 codes because with 8 one
# corner landed exactly on the limit.
proc loopcodes::recovery_figures {records steps} {
    variable half_cycle
    variable record_grid

    # holds at the step level
    set low [format %.4f [dict get [lindex $records 0] vdiff]]
    set high {}
    set holds {}
    set previous $low
    set index 0
    foreach record $records {
        set level [format %.4f [dict get $record vdiff]]
        if {$level ne $low && $high eq {}} {
            set high $level
        }
        if {$level ne $low && $level ne $high} {
            error "recovery: input at $level V, after steps from $low V to $high V"
        }
        if {$level eq $high && $previous eq $low} {
            lappend holds [list $index $index]
        } elseif {$level eq $high} {
            lset holds end 1 $index
        }
        set previous $level
        incr index
    }
    if {[llength $holds] < 3} {
        error "recovery: [llength $holds] steps, 3 needed"
    }
    if {$high <= $low} {
        error "recovery: the input steps down, from $low V to $high V"
    }
    if {[llength $steps] != [llength $holds]} {
        error "recovery: [llength $holds] steps in the codes, [llength $steps] in the step file"
    }

    # codes of each hold
    set judged {}
    set settled {}
    set start 0
    foreach hold $holds times $steps {
        lassign $hold first last
        lassign $times step sample
        set resting 0
        foreach record [lrange $records $start [expr {$first - 1}]] {
            incr resting [dict get $record valid]
        }
        if {$resting < 3} {
            error "recovery: $resting valid codes at $low V before the step at $step s, 3 needed"
        }
        set start [expr {$last + 2}]
        set before [dict get [lindex $records [expr {$first - 1}]] time]
        set after [dict get [lindex $records $first] time]
        if {$step <= $before || $step >= $after} {
            error "recovery: the step at $step s is not between the records at $before s and $after s"
        }
        # A step between a sample instant and the grid point of its record
        # would make that record the first with the new input, so the codes
        # would be judged from the second loop sample.
        if {$sample >= $before || $before - $sample > $record_grid} {
            error "recovery: the sample instant $sample s before the step at $step s\
                is not that of the record at $before s"
        }
        set phase [expr {($step - $sample) / $half_cycle}]
        if {$phase >= 16.0} {
            error "recovery: the step at $step s comes $phase half cycles after its sample instant"
        }

        set codes {}
        foreach record [lrange $records [expr {$first + 1}] [expr {$last + 1}]] {
            if {![dict get $record valid]} {
                error "recovery: a masked code in the hold after the step at $step s"
            }
            lappend codes [dict get $record code]
        }
        if {[llength $codes] < 3} {
            error "recovery: the hold after the step at $step s has [llength $codes] loop samples, 3 needed"
        }
        lappend judged [list [phase_name $phase] [lrange $codes 2 end]]
        lappend settled {*}[lrange $codes 4 end]
    }
    if {[llength $settled] < 16} {
        error "recovery: [llength $settled] settled codes over all holds, 16 needed for the final"
    }

    # worst error of each step and of all
    set final [mean $settled]
    set figures [dict create final_code $final error_lsb 0.0]
    foreach step $judged {
        lassign $step name codes
        if {[dict exists $figures error_lsb_$name]} {
            error "recovery: two steps at phase $name"
        }
        set worst 0.0
        foreach code $codes {
            set error [expr {abs($code - $final)}]
            if {$error > $worst} {
                set worst $error
            }
        }
        dict set figures error_lsb_$name $worst
        if {$worst > [dict get $figures error_lsb]} {
            dict set figures error_lsb $worst
        }
    }
    return $figures
}

# +20 mV at two input common modes: the worst mean code, and the worst
# LOP/LON common mode (volts, one a line in drift_path) at the end of each
proc loopcodes::common_mode_figures {records drift_path} {
    set worst_code 0.0
    set count 0
    foreach segment [segments $records] {
        lassign [dict get $segment key] test vdiff vsum
        set codes [require_codes [dict get $segment codes] 10 "input common mode [expr {$vsum / 2.0}] V"]
        set error [expr {abs([mean $codes] - [ideal_code $vdiff])}]
        if {$error > $worst_code} {
            set worst_code $error
        }
        incr count
    }
    if {$count != 2} {
        error "common mode: $count input levels, 2 needed"
    }

    if {![file exists $drift_path]} {
        error "no common-mode file $drift_path"
    }
    set channel [open $drift_path r]
    set values [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $values] != 2} {
        error "common-mode file $drift_path has [llength $values] values, 2 needed"
    }
    set worst_drift 0.0
    foreach value $values {
        if {![table::is_number [string trim $value]]} {
            error "common-mode file $drift_path: '$value' is no number"
        }
        if {abs($value) > $worst_drift} {
            set worst_drift [expr {abs($value)}]
        }
    }
    return [dict create \
        cm_code_error_lsb $worst_code \
        cm_drift_mv [expr {$worst_drift * 1000.0}]]
}
