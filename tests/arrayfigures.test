# Tests of the input_array bench figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts arrayfigures.tcl]
set cases [file join [file dirname [info script]] cases]
set benches [file join [file dirname [file dirname [file normalize [info script]]]] benches]

# Samples of the bench for given unit counts. Plates step by 50 mV, P up and
# N down, and X moves by the unit share of the step, all units to one X.
proc array_rows {cac_p dac_p cac_n dac_n {dac_sign 1}} {
    set step 0.05
    set rows {}
    set total_p [expr {$cac_p + $dac_p + 16.0 + 5.0}]
    set total_n [expr {$cac_n + $dac_n + 16.0 + 5.0}]
    set xp_input [expr {0.35 + $cac_p * $step / $total_p}]
    set xn_input [expr {0.35 - $cac_n * $step / $total_n}]
    set xp_dac [expr {$xp_input + $dac_sign * $dac_p * $step / $total_p}]
    set xn_dac [expr {$xn_input - $dac_sign * $dac_n * $step / $total_n}]
    #              time     xp        xn        inp  inn  bp4  bn4
    lappend rows [list 0        0.35      0.35      0.05 0.05 0.05 0.05]
    lappend rows [list 400e-9   0.35      0.35      0.05 0.05 0.05 0.05]
    lappend rows [list 420e-9   $xp_input $xn_input 0.1  0.0  0.05 0.05]
    lappend rows [list 1000e-9  $xp_input $xn_input 0.1  0.0  0.05 0.05]
    lappend rows [list 1020e-9  $xp_dac   $xn_dac   0.1  0.0  0.1  0.0]
    lappend rows [list 1550e-9  $xp_dac   $xn_dac   0.1  0.0  0.1  0.0]
    return $rows
}

proc write_samples {path rows {header "time v(xp) v(xn) v(inp) v(inn) v(bp4) v(bn4)"}} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join $row]
    }
    close $channel
    return $path
}

proc figures_of {rows} {
    set path [write_samples [makeFile {} array.dat] $rows]
    set figures [blockfigures::input_array_figures [blockfigures::read_table $path]]
    dict map {name value} $figures {format %.4f $value}
}

test ratio-1 {60 against 31 units on both sides reads no error} -body {
    figures_of [array_rows 60 31 60 31]
} -result {ratio_error_pct 0.0000 side_mismatch_pct 0.0000}

test ratio-2 {CAC of side P 0.3 % large reads 0.3 %} -body {
    figures_of [array_rows 60.18 31 60 31]
} -result {ratio_error_pct 0.3000 side_mismatch_pct 0.3000}

test ratio-3 {the worst side is taken, P small and N large} -body {
    figures_of [array_rows 59.94 31 60.15 31]
} -result {ratio_error_pct 0.2500 side_mismatch_pct 0.3491}

test ratio-4 {the worst side is taken, P large and N small} -body {
    figures_of [array_rows 60.15 31 59.94 31]
} -result {ratio_error_pct 0.2500 side_mismatch_pct 0.3504}

test ratio-5 {a DAC of half its units reads 100 %} -body {
    figures_of [array_rows 60 31 60 15.5]
} -result {ratio_error_pct 100.0000 side_mismatch_pct 50.0000}

test ratio-6 {a DAC step of the wrong sign reads 200 %} -body {
    figures_of [array_rows 60 31 60 31 -1]
} -result {ratio_error_pct 200.0000 side_mismatch_pct 0.0000}

test ratio-7 {an input that never steps fails} -body {
    set rows [lmap row [array_rows 60 31 60 31] {lreplace $row 3 3 0.05}]
    figures_of $rows
} -returnCodes error -result {no step at inp}

test ratio-8 {a DAC step that never reaches X fails} -body {
    set rows [array_rows 60 31 60 31]
    set held [lindex $rows 3 1]
    set rows [lmap row $rows {
        if {[lindex $row 0] > 1000e-9} {lset row 1 $held}
        set row
    }]
    figures_of $rows
} -returnCodes error -result {the DAC step does not reach xp}

test ratio-9 {a missing column fails} -body {
    set rows [lmap row [array_rows 60 31 60 31] {lrange $row 0 5}]
    set path [write_samples [makeFile {} short.dat] $rows "time v(xp) v(xn) v(inp) v(inn) v(bp4)"]
    blockfigures::input_array_figures [blockfigures::read_table $path]
} -returnCodes error -result {sample file lacks the column bn4}

test ratio-10 {a garbled sample file fails} -body {
    blockfigures::input_array_figures [blockfigures::read_table [file join $cases block_garbled.dat]]
} -returnCodes error -match glob -result {*is no number}

test ratio-11 {samples that end before the DAC step is read fail} -body {
    figures_of [lrange [array_rows 60 31 60 31] 0 3]
} -returnCodes error -match glob -result {time 1500e-9 lies outside the samples*}

# bench script

proc run_script {folder} {
    set script [file join $::benches input_array.tcl]
    set status [catch {exec [info nameofexecutable] $script $folder 2>@1} output]
    list $status $output
}

test script-1 {a folder without samples exits non-zero with a message} -body {
    run_script [file join $cases no_such_folder]
} -match glob -result {1 {input_array.tcl: no sample file*}}

test script-2 {figures printed as name = number} -body {
    set folder [makeDirectory array_run]
    write_samples [file join $folder input_array.dat] [array_rows 60.18 31 60 31]
    run_script $folder
} -cleanup {
    removeDirectory array_run
} -result {0 {ratio_error_pct = 0.3
side_mismatch_pct = 0.3}}

cleanupTests
