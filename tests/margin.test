# Tests of the phase-margin measurement
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts margin.tcl]
set cases [file join [file dirname [info script]] cases]

# T = gain / ((1 + s/p1)(1 + s/p2)), 20 points a decade from 1 kHz to 1 GHz
proc two_pole {gain p1 p2 {sign 1}} {
    set rows {}
    for {set index 0} {$index <= 120} {incr index} {
        set f [expr {1e3 * pow(10.0, $index / 20.0)}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        # (1 + ja)(1 + jb) = (1 - ab) + j(a + b)
        set dr [expr {1.0 - $a * $b}]
        set di [expr {$a + $b}]
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend rows [list $f [expr {$sign * $gain * $dr / $d2}] [expr {-$sign * $gain * $di / $d2}]]
    }
    return $rows
}

# the exact margin of the two-pole loop, by bisection on |T| = 1
proc exact_margin {gain p1 p2} {
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set m [expr {$gain / sqrt((1 + pow($f / $p1, 2)) * (1 + pow($f / $p2, 2)))}]
        if {$m > 1} { set low $f } else { set high $f }
    }
    return [expr {180.0 - atan($f / $p1) * 180 / acos(-1) - atan($f / $p2) * 180 / acos(-1)}]
}

test margin-1 {a single dominant pole gives about 90 degrees} -body {
    set result [margin::phase_margin [two_pole 1000 1e4 1e12]]
    expr {abs([dict get $result margin_deg] - 90.0) < 0.2}
} -result 1

test margin-2 {two poles agree with the exact margin within half a degree} -body {
    set result [margin::phase_margin [two_pole 1000 1e4 5e6]]
    expr {abs([dict get $result margin_deg] - [exact_margin 1000 1e4 5e6]) < 0.5}
} -result 1

test margin-3 {a second pole at half the crossing leaves about 39 degrees} -body {
    set wide [dict get [margin::phase_margin [two_pole 1000 1e4 5e7]] margin_deg]
    set close [dict get [margin::phase_margin [two_pole 1000 1e4 5e6]] margin_deg]
    list [expr {$wide > 77 && $wide < 81}] [expr {$close > 37 && $close < 41}]
} -result {1 1}

test margin-4 {the crossing frequency is that of the gain-bandwidth} -body {
    set result [margin::phase_margin [two_pole 1000 1e4 1e12]]
    expr {abs([dict get $result crossing_hz] / 1e7 - 1.0) < 0.02}
} -result 1

test margin-5 {a loop of the wrong sign fails} -body {
    margin::phase_margin [two_pole 1000 1e4 5e6 -1]
} -returnCodes error -match glob -result {*positive feedback*}

test margin-6 {a loop that never crosses fails} -body {
    margin::phase_margin [two_pole 1e9 1e4 1e12]
} -returnCodes error -match glob -result {*never falls below 1*}

test margin-7 {a loop below 1 from the start fails} -body {
    margin::phase_margin [two_pole 0.5 1e4 5e6]
} -returnCodes error -match glob -result {*below 1 at the lowest*}

test dc-gain-1 {the plateau gain in dB, and half of it 6 dB lower} -body {
    set full [margin::dc_gain_db [two_pole 1000 1e5 5e7]]
    set half [margin::dc_gain_db [two_pole 500 1e5 5e7]]
    list [format %.2f $full] [format %.2f $half]
} -result {60.00 53.98}

test dc-gain-2 {a sweep that starts above the dominant pole fails} -body {
    margin::dc_gain_db [two_pole 1000 1e3 5e7]
} -returnCodes error -match glob -result {*still changes*start the sweep lower}

test dc-gain-3 {a loop of the wrong sign fails} -body {
    margin::dc_gain_db [two_pole 1000 1e5 5e7 -1]
} -returnCodes error -match glob -result {*positive feedback*}

test dc-gain-4 {a single row fails} -body {
    margin::dc_gain_db [lrange [two_pole 1000 1e5 5e7] 0 0]
} -returnCodes error -match glob -result {*at least two frequencies}

test margin-8 {a garbled table fails} -body {
    margin::read_loop [file join $cases loop_garbled.dat]
} -returnCodes error -match glob -result {*no number*}

test margin-9 {a missing table fails} -body {
    margin::read_loop [file join $cases no_such_loop.dat]
} -returnCodes error -match glob -result {no sample file*}

cleanupTests
