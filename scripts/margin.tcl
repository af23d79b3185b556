# Phase margin of a loop gain from an AC table.
#
# The table is ngspice's wrdata of the loop gain T (with wr_singlescale and
# wr_vecnames): frequency, real part and imaginary part. T is the return
# ratio, so a stable negative-feedback loop has T near +|T| at low frequency.

source [file join [file dirname [info script]] table.tcl]

namespace eval margin {}

proc margin::read_loop {path} {
    set columns [table::read $path]
    if {[dict size $columns] != 3} {
        error "loop-gain file $path has [dict size $columns] columns, 3 needed"
    }
    set rows {}
    foreach f [lindex [dict values $columns] 0] re [lindex [dict values $columns] 1] im [lindex [dict values $columns] 2] {
        lappend rows [list $f $re $im]
    }
    return $rows
}

# phase of T in degrees, in (-360, 0]
proc margin::phase {re im} {
    set degrees [expr {atan2($im, $re) * 180.0 / acos(-1)}]
    if {$degrees > 0} {
        set degrees [expr {$degrees - 360.0}]
    }
    return $degrees
}

# |T| at the lowest frequency in dB, which must lie on the low-frequency
# plateau: the next point may differ by 1 % at most
proc margin::dc_gain_db {rows} {
    if {[llength $rows] < 2} {
        error "the loop gain needs at least two frequencies"
    }
    lassign [lindex $rows 0] f0 re0 im0
    lassign [lindex $rows 1] f1 re1 im1
    if {$re0 <= 0} {
        error "the loop gain is not positive at the lowest frequency: positive feedback or a wrong sign"
    }
    set m0 [expr {hypot($re0, $im0)}]
    set m1 [expr {hypot($re1, $im1)}]
    if {abs($m1 - $m0) > 0.01 * $m0} {
        error "the loop gain still changes at $f0 Hz: start the sweep lower"
    }
    return [expr {20.0 * log10($m0)}]
}

# the first crossing of |T| = 1 from above, interpolated in log f and log |T|
proc margin::phase_margin {rows} {
    lassign [lindex $rows 0] f0 re0 im0
    if {hypot($re0, $im0) <= 1.0} {
        error "the loop gain is below 1 at the lowest frequency"
    }
    if {$re0 <= 0} {
        error "the loop gain is not positive at the lowest frequency: positive feedback or a wrong sign"
    }
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous f1 re1 im1
        lassign $row f2 re2 im2
        set m1 [expr {hypot($re1, $im1)}]
        set m2 [expr {hypot($re2, $im2)}]
        if {$m1 >= 1.0 && $m2 < 1.0} {
            set share [expr {log($m1) / (log($m1) - log($m2))}]
            set frequency [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
            set p1 [phase $re1 $im1]
            set p2 [phase $re2 $im2]
            if {abs($p2 - $p1) > 180.0} {
                error "the phase jumps by [expr {abs($p2 - $p1)}] degrees at the crossing: sample the sweep finer"
            }
            set crossing_phase [expr {$p1 + $share * ($p2 - $p1)}]
            return [dict create margin_deg [expr {180.0 + $crossing_phase}] crossing_hz $frequency]
        }
        set previous $row
    }
    error "the loop gain never falls below 1 in the sweep"
}
