# Tests of the loop-code figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts loopcodes.tcl]
set cases [file join [file dirname [info script]] cases]

# a sample table: per period three rows (or rows - 1) with SMP high, then the
# sample row
proc write_table {path periods {vdd 1.2} {rows 4}} {
    set channel [open $path w]
    puts $channel "time v(code4) v(code3) v(code2) v(code1) v(code0) v(code_valid) smp vdiff vsum test"
    set time 0.0
    foreach period $periods {
        lassign $period code valid vdiff test vsum
        if {$vsum eq ""} {
            set vsum 0.0
        }
        set bits {}
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            lappend bits [expr {(($code >> $bit) & 1) * $vdd}]
        }
        foreach smp [concat [lrepeat [expr {$rows - 1}] $vdd] 0.0] {
            puts $channel [join [list $time {*}$bits [expr {$valid * $vdd}] $smp $vdiff $vsum [expr {$test * $vdd}]]]
            set time [expr {$time + 62.5e-9}]
        }
    }
    close $channel
}

proc records_of {periods {rows 4}} {
    set path [makeFile {} table.dat]
    write_table $path $periods 1.2 $rows
    return [loopcodes::periods [loopcodes::read_table $path] 1.2]
}

# n periods of the given codes, cycled, with valid and input set
proc run_of {count codes valid vdiff {test 0} {vsum 0.0}} {
    set periods {}
    for {set index 0} {$index < $count} {incr index} {
        lappend periods [list [lindex $codes [expr {$index % [llength $codes]}]] $valid $vdiff $test $vsum]
    }
    return $periods
}

test periods-1 {one record a sample instant, codes decoded MSB first} -body {
    set records [records_of {{21 0 0.02 0} {22 1 0.02 0} {1 1 0.02 0} {16 1 0.02 0}}]
    lmap record $records {list [dict get $record code] [dict get $record valid]}
} -result {{21 0} {22 1} {1 1} {16 1}}

test function-1 {codes 21 and 22 at +20 mV are exact} -body {
    set figures [loopcodes::function_figures [records_of [concat [run_of 3 {15} 0 0.02] [run_of 32 {21 22} 1 0.02]]]]
    list [dict get $figures ideal_code] [dict get $figures code_error_lsb] [dict get $figures startup_error_lsb]
} -result {21.5 0.0 0.5}

test function-2 {a code stuck one LSB high reads 1.5 LSB at its worst} -body {
    set figures [loopcodes::function_figures [records_of [concat [run_of 3 {15} 0 0.02] [run_of 32 {23} 1 0.02]]]]
    list [dict get $figures code_error_lsb] [dict get $figures startup_error_lsb]
} -result {1.5 1.5}

test function-3 {-20 mV reads 9.5, so a swapped sign is an error of 12 LSB} -body {
    set figures [loopcodes::function_figures [records_of [run_of 32 {21 22} 1 -0.02]]]
    list [dict get $figures ideal_code] [dict get $figures code_error_lsb]
} -result {9.5 12.0}

test function-4 {the worst code counts from the third valid code on} -body {
    set figures [loopcodes::function_figures [records_of [concat [run_of 2 {31} 1 0.02] [run_of 30 {21 22} 1 0.02]]]]
    dict get $figures startup_error_lsb
} -result 0.5

test function-5 {fewer than 32 valid codes fail} -body {
    loopcodes::function_figures [records_of [run_of 31 {21 22} 1 0.02]]
} -returnCodes error -match glob -result {*32 needed*}

# +40 mV, -40 mV, then test mode: reset, block +8, block -8
proc gain_periods {plus minus test_plus test_minus} {
    concat [run_of 3 {15} 0 0.04] [run_of 16 $plus 1 0.04] \
        [run_of 3 {15} 1 -0.04] [run_of 16 $minus 1 -0.04] \
        [run_of 5 {15} 0 -0.04 1] [run_of 16 $test_plus 1 -0.04 1] \
        [run_of 3 {15} 0 -0.04 1] [run_of 16 $test_minus 1 -0.04 1]
}

test gain-1 {ideal codes give no error} -body {
    set figures [loopcodes::gain_figures [records_of [gain_periods {27 28} {3 4} {23 24} {7 8}]]]
    list [dict get $figures gain_error_pct] [dict get $figures test_mismatch_pct]
} -result {0.0 0.0}

test gain-2 {a span of 23 codes is 4.167 % low} -body {
    set figures [loopcodes::gain_figures [records_of [gain_periods {27 28} {4 5} {23 24} {7 8}]]]
    list [format %.3f [dict get $figures gain_error_pct]] [format %.3f [dict get $figures test_mismatch_pct]]
} -result {4.167 4.348}

test gain-3 {the levels in the other order give the same gain} -body {
    set periods [concat [run_of 3 {15} 0 -0.04] [run_of 16 {3 4} 1 -0.04] \
        [run_of 3 {15} 1 0.04] [run_of 16 {27 27 27 28} 1 0.04] \
        [run_of 5 {15} 0 0.04 1] [run_of 16 {23 24} 1 0.04 1] \
        [run_of 3 {15} 0 0.04 1] [run_of 16 {7 8} 1 0.04 1]]
    set figures [loopcodes::gain_figures [records_of $periods]]
    format %.3f [dict get $figures gain_error_pct]
} -result 1.042

test gain-4 {test blocks in the wrong order read a negative test gain} -body {
    set figures [loopcodes::gain_figures [records_of [gain_periods {27 28} {3 4} {7 8} {23 24}]]]
    dict get $figures test_mismatch_pct
} -result 200.0

test gain-5 {a short test block fails} -body {
    loopcodes::gain_figures [records_of [lrange [gain_periods {27 28} {3 4} {23 24} {7 8}] 0 end-1]]
} -returnCodes error -match glob -result {*16 needed*}

# one level from reset: 3 masked codes, then 3 settling and 16 valid codes
proc level_periods {vdiff codes} {
    concat [run_of 3 {15} 0 $vdiff] [run_of 19 $codes 1 $vdiff]
}

test external-gain-1 {27/28 and 3/4 at +-40 mV are a gain of 1, in either order} -body {
    list [loopcodes::external_gain [records_of [concat [level_periods 0.04 {27 28}] [level_periods -0.04 {3 4}]]]] \
        [loopcodes::external_gain [records_of [concat [level_periods -0.04 {3 4}] [level_periods 0.04 {27 28}]]]]
} -result {1.0 1.0}

test agreement-1 {a model half a code short at each end differs by 4.167 %, the other way 4.348 %} -body {
    set transistor [records_of [concat [level_periods 0.04 {27 28}] [level_periods -0.04 {3 4}]]]
    set model [records_of [concat [level_periods 0.04 {27}] [level_periods -0.04 {4}]]]
    list [format %.3f [dict get [loopcodes::agreement_figures $transistor $model] gain_diff_pct]] \
        [format %.3f [dict get [loopcodes::agreement_figures $model $transistor] gain_diff_pct]]
} -result {4.167 4.348}

test agreement-2 {a swapped sign in the model is a difference of 200 %} -body {
    set transistor [records_of [concat [level_periods 0.04 {27 28}] [level_periods -0.04 {3 4}]]]
    set model [records_of [concat [level_periods 0.04 {3 4}] [level_periods -0.04 {27 28}]]]
    dict get [loopcodes::agreement_figures $transistor $model] gain_diff_pct
} -result 200.0

test agreement-3 {one level alone is an error} -body {
    set transistor [records_of [level_periods 0.04 {27 28}]]
    loopcodes::agreement_figures $transistor $transistor
} -returnCodes error -match glob -result {*1 external input levels, 2 needed*}

test agreement-4 {fewer than 16 valid codes at a level is an error} -body {
    set short [records_of [concat [level_periods 0.04 {27 28}] [lrange [level_periods -0.04 {3 4}] 0 end-4]]]
    loopcodes::external_gain $short
} -returnCodes error -match glob -result {*16 needed*}

test model-records-1 {the model's codes file gives one record a line} -body {
    set path [makeFile "time code valid vdiff test\n5e-07 15 0 0.04 0\n1.5e-06 27 1 0.04 0\n2.5e-06 28 1 0.04 1" model.dat]
    lmap record [loopcodes::model_records $path] {list [dict get $record code] [dict get $record valid] [dict get $record test]}
} -result {{15 0 0} {27 1 0} {28 1 1}}

test model-records-2 {a code of 32 fails} -body {
    loopcodes::model_records [makeFile "time code valid vdiff test\n5e-07 15 0 0.04 0\n1.5e-06 32 1 0.04 0" model.dat]
} -returnCodes error -match glob -result {*no 5-bit code*}

test model-records-3 {a file without the valid column fails} -body {
    loopcodes::model_records [makeFile "time code vdiff test\n5e-07 15 0.04 0\n1.5e-06 27 0.04 0" model.dat]
} -returnCodes error -match glob -result {*lacks the column valid*}

test model-records-4 {the garbled model file of the cases fails} -body {
    loopcodes::model_records [file join $cases model_codes_garbled.dat]
} -returnCodes error -match glob -result {*'3I' is no number*}

test offset-1 {a mean of 15.75 is 0.833 mV, and 15.25 too} -body {
    set high [loopcodes::offset_figures [records_of [concat [run_of 3 {15} 0 0.0] [run_of 16 {15 16 16 16 16} 1 0.0]]]]
    set low [loopcodes::offset_figures [records_of [concat [run_of 3 {15} 0 0.0] [run_of 16 {16 15 15 15 15} 1 0.0]]]]
    list [format %.3f [dict get $high offset_mv]] [format %.3f [dict get $low offset_mv]]
} -result {0.833 0.833}

# Recovery runs as the deck makes them: 16 rows a 1 us period, so a record
# lies 26.5 ns after its sample instant. A hold starts with the record that
# still holds the code from before the step (16). The code of its last sample
# comes with the input back at 0, and three more records at 0 follow, unless
# the hold ends the run.
proc hold_periods {codes {last 0}} {
    set periods [list {16 1 0.045 0}]
    foreach code [lrange $codes 0 end-1] {
        lappend periods [list $code 1 0.045 0]
    }
    if {$last} {
        lappend periods [list [lindex $codes end] 1 0.045 0]
        return $periods
    }
    lappend periods [list [lindex $codes end] 1 0.0 0] {16 1 0.0 0} {15 1 0.0 0} {16 1 0.0 0}
    return $periods
}

proc recovery_periods {first second third} {
    concat [run_of 3 {15} 0 0.0] [run_of 3 {15 16} 1 0.0] \
        [hold_periods $first] [hold_periods $second] [hold_periods $third 1]
}

# step and sample instants of each rise of the input, the step the given
# number of half cycles after the sample instant of the record before it
proc steps_at {records phases} {
    set steps {}
    set previous {}
    foreach record $records {
        if {$previous ne {} && [dict get $previous vdiff] == 0.0 && [dict get $record vdiff] > 0.0} {
            set sample [expr {[dict get $previous time] - 26.5e-9}]
            set phase [lindex $phases [llength $steps]]
            lappend steps [list [expr {$sample + $phase * 62.5e-9}] $sample]
        }
        set previous $record
    }
    return $steps
}

proc recovery_of {periods {phases {1.0 9.5 15.5}}} {
    set records [records_of $periods 16]
    return [loopcodes::recovery_figures $records [steps_at $records $phases]]
}

proc settled_hold {head count code} {
    concat $head [lrepeat [expr {$count - [llength $head]}] $code]
}

test recovery-1 {each step is judged from its third loop sample and named by its phase} -body {
    recovery_of [recovery_periods {22 27 30 29 29 29} {20 26 29 29 29 29} [settled_hold {18 24 27 28} 16 29]]
} -result {final_code 29.0 error_lsb 2.0 error_lsb_h1 1.0 error_lsb_h9_5 0.0 error_lsb_h15_5 2.0}

test recovery-2 {the second loop sample is not judged, the third is} -body {
    set figures [recovery_of [recovery_periods {25 31 29 29 29 29} {25 28 30 29 29 29} [settled_hold {18 31} 16 29]]]
    lmap name {error_lsb error_lsb_h1 error_lsb_h9_5 error_lsb_h15_5} {dict get $figures $name}
} -result {1.0 0.0 1.0 0.0}

# settled codes 28, 28, 28, 28 and twelve 29: a final of 28.75, so 30 is 1.25 off
test recovery-3 {a third sample 1.25 LSB off is the worst, whichever step holds it} -body {
    set second [recovery_of [recovery_periods {20 26 29 28 28 28} {20 26 30 28 28 28} [settled_hold {18 27} 16 29]]]
    set first [recovery_of [recovery_periods {20 26 30 28 28 28} {20 26 29 28 28 28} [settled_hold {18 27} 16 29]] \
        {15.5 9.5 1.0}]
    list [lmap name {final_code error_lsb error_lsb_h1 error_lsb_h9_5 error_lsb_h15_5} {dict get $second $name}] \
        [lmap name {final_code error_lsb error_lsb_h15_5 error_lsb_h9_5 error_lsb_h1} {dict get $first $name}]
} -result {{28.75 1.25 0.75 1.25 0.25} {28.75 1.25 1.25 0.75 0.25}}

test recovery-4 {the final pools all holds from the fifth loop sample, where the last 8 codes read 29} -body {
    set figures [recovery_of [recovery_periods {20 26 29 31 28 28} {20 26 29 31 28 28} [settled_hold {18 27 29 31} 16 29]]]
    list [dict get $figures final_code] [dict get $figures error_lsb]
} -result {28.75 2.25}

test recovery-5 {fewer than 16 settled codes fail} -body {
    recovery_of [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 15 29]]
} -returnCodes error -match glob -result {*15 settled codes*16 needed*}

# the first hold's records are 6 to 12, the last of them at 0 with the code of
# its sixth loop sample
test recovery-6 {a masked code in a hold fails, up to the code of its last sample} -body {
    set periods [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]]
    lset periods 12 1 0
    recovery_of $periods
} -returnCodes error -match glob -result {recovery: a masked code in the hold after the step at *}

test recovery-7 {a masked code at 0 between the holds is not judged when three valid ones follow} -body {
    set periods [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]]
    dict get [recovery_of [linsert $periods 13 {31 0 0.0 0}]] error_lsb
} -result 0.0

test recovery-8 {two steps fail} -body {
    set periods [concat [run_of 3 {15} 0 0.0] [run_of 3 {15 16} 1 0.0] \
        [hold_periods {20 26 29 29 29 29}] [hold_periods [settled_hold {18 27} 20 29] 1]]
    recovery_of $periods
} -returnCodes error -match glob -result {recovery: 2 steps, 3 needed}

test recovery-9 {a step after fewer than 3 valid codes at 0 fails, the first or a later one} -body {
    set late [concat [run_of 3 {15} 0 0.0] [run_of 3 {15 16} 1 0.0] \
        [lrange [hold_periods {20 26 29 29 29 29}] 0 end-1] [hold_periods {20 26 29 29 29 29}] \
        [hold_periods [settled_hold {18 27} 16 29] 1]]
    set early [concat [run_of 4 {15} 0 0.0] [run_of 2 {15 16} 1 0.0] \
        [hold_periods {20 26 29 29 29 29}] [hold_periods {20 26 29 29 29 29}] \
        [hold_periods [settled_hold {18 27} 16 29] 1]]
    list [catch {recovery_of $early} message] $message [catch {recovery_of $late} message] $message
} -match glob -result {1 {recovery: 2 valid codes at 0.0000 V before the step at * s, 3 needed} 1 {recovery: 2 valid codes at 0.0000 V before the step at 1.5* s, 3 needed}}

test recovery-10 {a hold too short to judge its third sample fails} -body {
    recovery_of [recovery_periods {20 26 29 29 29 29} {20 26} [settled_hold {18 27} 20 29]]
} -returnCodes error -match glob -result {*2 loop samples, 3 needed}

test recovery-11 {a step file with another number of steps fails} -body {
    set records [records_of [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]] 16]
    loopcodes::recovery_figures $records [lrange [steps_at $records {1.0 9.5 15.5}] 0 1]
} -returnCodes error -match glob -result {recovery: 3 steps in the codes, 2 in the step file}

# the step 20 ns after the record's grid point, and a sample instant 10 ns after it
test recovery-12 {a step between a sample instant and its record fails} -body {
    set records [records_of [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]] 16]
    set steps [steps_at $records {1.0 9.5 15.5}]
    set before [dict get [lindex $records 5] time]
    lset steps 0 [list [expr {$before + 20e-9}] [expr {$before + 10e-9}]]
    loopcodes::recovery_figures $records $steps
} -returnCodes error -match glob -result {*is not that of the record at *}

test recovery-13 {a step time outside its records fails} -body {
    recovery_of [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]] {1.0 9.5 16.5}
} -returnCodes error -match glob -result {*is not between the records*}

test recovery-14 {two steps at the same phase fail} -body {
    recovery_of [recovery_periods {20 26 29 29 29 29} {20 26 29 29 29 29} [settled_hold {18 27} 16 29]] {1.0 9.5 1.1}
} -returnCodes error -result {recovery: two steps at phase h1}

test recovery-15 {phases go to the nearest half cycle} -body {
    lmap phase {1.032 9.508 15.508 0.2 4.76} {loopcodes::phase_name $phase}
} -result {h1 h9_5 h15_5 h0 h5}

test step-times-1 {the step file gives a step and sample pair a row} -body {
    loopcodes::step_times [makeFile "step sample\n7.6005e-06 7.53558e-06\n1.81303e-05 1.75356e-05" steps.dat]
} -result {{7.6005e-06 7.53558e-06} {1.81303e-05 1.75356e-05}}

test step-times-2 {a garbled step file fails} -body {
    loopcodes::step_times [makeFile "step sample\n7.6005e-06 7.53558e-06\n1.81303e-05 nan" steps.dat]
} -returnCodes error -match glob -result {*'nan' is no number}

test step-times-3 {a step file without the sample column fails} -body {
    loopcodes::step_times [makeFile "step\n7.6005e-06\n1.81303e-05" steps.dat]
} -returnCodes error -match glob -result {*lacks the column sample}

test step-times-4 {a sample instant after its step fails} -body {
    loopcodes::step_times [makeFile "step sample\n7.6005e-06 7.63558e-06\n1.81303e-05 1.75356e-05" steps.dat]
} -returnCodes error -match glob -result {*is not before the step*}

proc write_drift {values} {
    set path [makeFile {} drift.dat]
    set channel [open $path w]
    puts $channel [join $values \n]
    close $channel
    return $path
}

# +20 mV at +20 mV common mode, then at -20 mV
proc common_mode_periods {high low} {
    concat [run_of 3 {15} 0 0.02 0 0.04] [run_of 10 $high 1 0.02 0 0.04] \
        [run_of 3 {21} 1 0.02 0 -0.04] [run_of 10 $low 1 0.02 0 -0.04]
}

test common-mode-1 {the worst segment and the worst drift, in either order} -body {
    set first [loopcodes::common_mode_figures [records_of [common_mode_periods {21 22} {22 23}]] [write_drift {0.002 -0.05}]]
    set second [loopcodes::common_mode_figures [records_of [common_mode_periods {22 23} {21 22}]] [write_drift {-0.05 0.002}]]
    list [dict get $first cm_code_error_lsb] [dict get $first cm_drift_mv] \
        [dict get $second cm_code_error_lsb] [dict get $second cm_drift_mv]
} -result {1.0 50.0 1.0 50.0}

test common-mode-2 {one common mode alone fails} -body {
    loopcodes::common_mode_figures [records_of [lrange [common_mode_periods {21 22} {21 22}] 0 12]] [write_drift {0.0 0.0}]
} -returnCodes error -match glob -result {*2 needed*}

test common-mode-3 {a garbled drift file fails} -body {
    loopcodes::common_mode_figures [records_of [common_mode_periods {21 22} {21 22}]] [write_drift {0.001 oops}]
} -returnCodes error -match glob -result {*no number*}

test common-mode-4 {a missing drift file fails} -body {
    loopcodes::common_mode_figures [records_of [common_mode_periods {21 22} {21 22}]] [file join $cases no_such_drift.dat]
} -returnCodes error -match glob -result {no common-mode file*}

test garbled-1 {a missing file fails} -body {
    loopcodes::read_table [file join $cases no_such_file.dat]
} -returnCodes error -match glob -result {no sample file*}

test garbled-2 {a field that is no number fails} -body {
    loopcodes::read_table [file join $cases codes_garbled.dat]
} -returnCodes error -match glob -result {*no number}

test garbled-3 {a row cut short fails} -body {
    loopcodes::read_table [file join $cases codes_short_row.dat]
} -returnCodes error -match glob -result {*fields*}

test garbled-4 {a table without SMP fails} -body {
    loopcodes::periods [loopcodes::read_table [file join $cases codes_no_smp.dat]] 1.2
} -returnCodes error -match glob -result {*lacks the column smp}

test cli-1 {the bench script fails on a garbled table} -body {
    set folder [makeDirectory garbled]
    file copy -force [file join $cases codes_garbled.dat] [file join $folder codes.dat]
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join [file dirname [info script]] .. benches codes.tcl] function $folder
} -returnCodes error -match glob -result {*no number*}

test cli-2 {the bench script prints the figures} -body {
    set folder [makeDirectory good]
    write_table [file join $folder codes.dat] [concat [run_of 3 {15} 0 0.02] [run_of 32 {21 22} 1 0.02]]
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join [file dirname [info script]] .. benches codes.tcl] function $folder
} -match glob -result {*code_error_lsb = 0*startup_error_lsb = 0.5*}

proc write_steps {path steps} {
    set channel [open $path w]
    puts $channel "step sample"
    foreach pair $steps {
        puts $channel [format "%.6e %.6e" {*}$pair]
    }
    close $channel
}

test cli-3 {the recovery bench prints the worst step and each step's own} -body {
    set folder [makeDirectory recovery]
    set periods [recovery_periods {22 27 30 29 29 29} {20 26 29 29 29 29} [settled_hold {18 24 27 28} 16 29]]
    write_table [file join $folder codes.dat] $periods 1.2 16
    write_steps [file join $folder steps.dat] [steps_at [records_of $periods 16] {1.0 9.5 15.5}]
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join [file dirname [info script]] .. benches codes.tcl] recovery $folder
} -result "final_code = 29\nerror_lsb = 2\nerror_lsb_h1 = 1\nerror_lsb_h9_5 = 0\nerror_lsb_h15_5 = 2"

test cli-4 {the recovery bench fails without its step file} -body {
    set folder [makeDirectory recovery_no_steps]
    write_table [file join $folder codes.dat] \
        [recovery_periods {22 27 30 29 29 29} {20 26 29 29 29 29} [settled_hold {18 24 27 28} 16 29]] 1.2 16
    set ::env(SIGNOFF_VDD) 1.2
    exec tclsh [file join [file dirname [info script]] .. benches codes.tcl] recovery $folder
} -returnCodes error -match glob -result {*no sample file*steps.dat*}

cleanupTests
