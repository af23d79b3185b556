# Tests of the gm_loop and headroom figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts gmfigures.tcl]
set cases [file join [file dirname [info script]] cases]

proc values_file {pairs} {
    set path [makeFile {} values.dat]
    set channel [open $path w]
    foreach {name value} $pairs {
        puts $channel "$name $value"
    }
    close $channel
    return $path
}

proc headroom_pairs {margins conductance} {
    set pairs [list levels 3]
    foreach margin $margins {
        lappend pairs margin $margin
    }
    lappend pairs conductance $conductance
    return $pairs
}

proc margins_with {position value} {
    set margins [lrepeat 27 0.08]
    lset margins $position $value
    return $margins
}

test headroom-1 {the smallest margin wherever it stands, and 100 MOhm from 10 nS} -body {
    set early [gmfigures::headroom_figures [gmfigures::read_values [values_file [headroom_pairs [margins_with 4 0.019] 1e-8]]]]
    set late [gmfigures::headroom_figures [gmfigures::read_values [values_file [headroom_pairs [margins_with 22 0.019] -1e-8]]]]
    list [format %.1f [dict get $early vds_margin_mv]] [format %.1f [dict get $late vds_margin_mv]] \
        [format %.1f [dict get $early rout_mohm]] [format %.1f [dict get $late rout_mohm]]
} -result {19.0 19.0 100.0 100.0}

test headroom-2 {a device below 4 UT gives a negative margin} -body {
    dict get [gmfigures::headroom_figures [gmfigures::read_values [values_file [headroom_pairs [margins_with 9 -0.012] 5e-9]]]] vds_margin_mv
} -result -12.0

test headroom-3 {a missing margin fails} -body {
    gmfigures::headroom_figures [gmfigures::read_values [values_file [headroom_pairs [lrepeat 26 0.05] 1e-8]]]
} -returnCodes error -match glob -result {26 VDS margins, 27 expected}

test headroom-4 {no conductance fails} -body {
    gmfigures::headroom_figures [gmfigures::read_values [values_file [lrange [headroom_pairs [lrepeat 27 0.05] 1e-8] 0 end-2]]]
} -returnCodes error -match glob -result {no value conductance}

# k = 1, 0.3 % loss a period, drift of 0.1 mV a period
proc loop_pairs {args} {
    set pairs [dict create d0 0.0 d1 0.0100 d2 0.0101 d3 0.0165 d4 0.0228 \
        d7 0.0752 d8 0.0750 d10 0.0748 d8w 0.07485 \
        cmmax 0.003 cmmin -0.005 pavg 2.3e-6 vtrep_ramp 0.6001 vtrep_end 0.6 \
        cmpre 0.002 cmpost 0.052 cmlate -0.008 lsbp 0.00625 lsbn 0.00625 vref 0.1]
    foreach {name value} $args {
        dict set pairs $name $value
    }
    return $pairs
}

test gm-loop-1 {known loop gain, loss and common mode} -body {
    set figures [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs]]]]
    list [format %.3f [dict get $figures k]] [format %.3f [dict get $figures droop_pct]] \
        [format %.3f [dict get $figures droop_signed_pct]] \
        [format %.3f [dict get $figures droop_hold_pct]] [format %.1f [dict get $figures lop_cm_mv]] \
        [format %.2f [dict get $figures power_uw]] [format %.1f [dict get $figures cm_kick_mv]] \
        [format %.1f [dict get $figures cm_return_mv]] [format %.3f [dict get $figures drift_lsb]]
} -result {1.000 0.311 0.311 0.200 5.0 2.30 50.0 8.0 0.016}

test gm-loop-2 {twice the step is k = 2, and a loop that grows counts its growth as loss} -body {
    set figures [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs d4 0.0355 d7 0.0748 d10 0.0752]]]]
    list [format %.3f [dict get $figures k]] [format %.3f [dict get $figures droop_pct]] \
        [format %.3f [dict get $figures droop_signed_pct]]
} -result {2.016 0.044 -0.044}

test gm-loop-3 {the larger common-mode excursion counts in either sign} -body {
    set high [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs cmmax 0.009 cmmin -0.002]]]]
    set low [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs cmmax 0.002 cmmin -0.009]]]]
    list [format %.1f [dict get $high lop_cm_mv]] [format %.1f [dict get $low lop_cm_mv]]
} -result {9.0 9.0}

test gm-loop-5 {k is referred to the measured LSB, not to VREF/16} -body {
    set figures [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs lsbp 0.005 lsbn 0.005]]]]
    list [format %.3f [dict get $figures k]] [format %.2f [dict get $figures sar_lsb_mv]] \
        [format %.1f [dict get $figures sar_attenuation_pct]]
} -result {1.250 5.00 20.0}

test gm-loop-6 {unequal LSB steps give the same k in either order} -body {
    set one [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs lsbp 0.0060 lsbn 0.0065]]]]
    set other [gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs lsbp 0.0065 lsbn 0.0060]]]]
    list [format %.4f [dict get $one k]] [format %.4f [dict get $other k]]
} -result {1.0000 1.0000}

test gm-loop-7 {a top plate that rises when its LSB plate drops fails} -body {
    gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs lsbn -0.00625]]]
} -returnCodes error -match glob -result {the top plates must fall*}

test gm-loop-8 {LSB steps that disagree by more than 10 % fail} -body {
    gmfigures::gm_loop_figures [gmfigures::read_values [values_file [loop_pairs lsbp 0.0050 lsbn 0.0060]]]
} -returnCodes error -match glob -result {the LSB steps of the two sides differ*}

test gm-loop-9 {a missing LSB step fails} -body {
    gmfigures::gm_loop_figures [gmfigures::read_values [values_file [dict remove [loop_pairs] lsbn]]]
} -returnCodes error -match glob -result {no value lsbn}

test gm-loop-4 {a missing period fails} -body {
    gmfigures::gm_loop_figures [gmfigures::read_values [values_file [dict remove [loop_pairs] d10]]]
} -returnCodes error -match glob -result {no value d10}

test values-1 {a line that is no pair fails} -body {
    gmfigures::read_values [file join $cases values_garbled.dat]
} -returnCodes error -match glob -result {line 2 of * is no `name value` pair*}

test values-2 {a missing file fails} -body {
    gmfigures::read_values [file join $cases no_such_values.dat]
} -returnCodes error -match glob -result {no values file*}

test values-3 {a value written twice fails where one is expected} -body {
    gmfigures::gm_loop_figures [gmfigures::read_values [values_file [concat [loop_pairs] {d2 0.5}]]]
} -returnCodes error -match glob -result {2 values of d2, 1 expected}

cleanupTests
