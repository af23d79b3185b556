# Figures of the gm_loop and headroom benches from the values their decks write.
#
# A values file holds one `name value` pair a line, as the deck's echo writes
# them from ngspice's own meas results. A name may repeat (the headroom margins).

source [file join [file dirname [info script]] table.tcl]

namespace eval gmfigures {}

proc gmfigures::read_values {path} {
    if {![file exists $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set values [dict create]
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[llength $line] != 2 || ![table::is_number [lindex $line 1]]} {
            error "line $line_number of $path is no `name value` pair: '$line'"
        }
        dict lappend values [lindex $line 0] [lindex $line 1]
    }
    return $values
}

proc gmfigures::value {values name} {
    if {![dict exists $values $name]} {
        error "no value $name"
    }
    set list [dict get $values $name]
    if {[llength $list] != 1} {
        error "[llength $list] values of $name, 1 expected"
    }
    return [lindex $list 0]
}

# smallest VDS less 4 UT over nine devices at three LOP levels, and the
# output resistance from the .tf conductance
proc gmfigures::headroom_figures {values} {
    set levels [value $values levels]
    if {![dict exists $values margin]} {
        error "no VDS margin"
    }
    set margins [dict get $values margin]
    if {[llength $margins] != 9 * $levels} {
        error "[llength $margins] VDS margins, [expr {9 * $levels}] expected"
    }
    set worst [lindex $margins 0]
    foreach margin $margins {
        if {$margin < $worst} {
            set worst $margin
        }
    }
    set conductance [value $values conductance]
    if {$conductance == 0} {
        error "zero output conductance"
    }
    return [dict create \
        vds_margin_mv [expr {$worst * 1000.0}] \
        rout_mohm [expr {1e-6 / abs($conductance)}]]
}

# The SAR's own LSB from the top-plate steps of its unit plates, one a side.
# A plate that drops to AVSS must pull its top plate down, and both sides
# must agree within 10 %.
proc gmfigures::sar_lsb {lsbp lsbn} {
    if {$lsbp <= 0 || $lsbn <= 0} {
        error "the top plates must fall when their LSB plates drop: steps $lsbp and $lsbn V"
    }
    if {abs($lsbp - $lsbn) > 0.1 * min($lsbp, $lsbn)} {
        error "the LSB steps of the two sides differ: $lsbp and $lsbn V"
    }
    return [expr {($lsbp + $lsbn) / 2.0}]
}

# dN is LOP - LON just after the sample of period N. Periods 1 and 2 run with
# no error, so d2 - d1 is the drift of one period; periods 3 and 4 carry one
# input LSB each. Periods 7 to 10 run with no error after a large step.
# k is referred to the LSB that the SAR array resolves, with its parasitics.
# An integrator that grows is as wrong as one that leaks, so the loss row
# takes the magnitude and the signed figure is printed beside it.
proc gmfigures::gm_loop_figures {values} {
    foreach name {d1 d2 d4 d7 d8 d8w d10 cmmax cmmin pavg vtrep_ramp vtrep_end cmpre cmpost cmlate lsbp lsbn vref} {
        set $name [value $values $name]
    }
    if {$vref <= 0} {
        error "no reference voltage: $vref V"
    }
    set lsb [sar_lsb $lsbp $lsbn]
    set drift [expr {$d2 - $d1}]
    set loss [expr {($d7 - $d10 + 3.0 * $drift) / 3.0}]
    set level [expr {($d7 + $d10) / 2.0}]
    if {$level == 0 || $d8 == 0} {
        error "no integrator level to refer the loss to"
    }
    return [dict create \
        k [expr {(($d4 - $d2) / 2.0 - $drift) / $lsb}] \
        droop_pct [expr {100.0 * abs($loss / $level)}] \
        droop_signed_pct [expr {100.0 * $loss / $level}] \
        droop_hold_pct [expr {100.0 * ($d8 - $d8w) / $d8}] \
        lop_cm_mv [expr {1000.0 * max(abs($cmmax), abs($cmmin))}] \
        power_uw [expr {$pavg * 1e6}] \
        drift_lsb [expr {$drift / $lsb}] \
        sar_lsb_mv [expr {$lsb * 1000.0}] \
        sar_attenuation_pct [expr {100.0 * (1.0 - 16.0 * $lsb / $vref)}] \
        bias_start_mv [expr {1000.0 * abs($vtrep_ramp - $vtrep_end)}] \
        cm_kick_mv [expr {1000.0 * abs($cmpost - $cmpre)}] \
        cm_return_mv [expr {1000.0 * abs($cmlate)}]]
}

proc gmfigures::main {bench argv} {
    set folder [table::run_folder $bench.tcl $argv]
    if {[catch {
        set figures [${bench}_figures [read_values [file join $folder $bench.dat]]]
    } message]} {
        puts stderr "$bench.tcl: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
