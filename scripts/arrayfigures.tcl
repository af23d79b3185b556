# Figures of the input_array bench: CAC against the 31-unit DAC of each side

source [file join [file dirname [info script]] blockfigures.tcl]

namespace eval blockfigures {
    # input step and DAC step, each from the settled value before it
    variable array_instants {390e-9 950e-9 990e-9 1500e-9}
}

# Ratio of the X step per volt of the CAC plates to the X step per volt of the
# DAC plates, against 60/31, for each side. X is loaded alike in both steps,
# so its total capacitance cancels.
proc blockfigures::input_array_figures {columns} {
    variable array_instants
    lassign $array_instants input_before input_after dac_before dac_after
    set times [column $columns time]
    set ideal [expr {60.0 / 31.0}]

    set ratios {}
    set errors {}
    foreach x {xp xn} plate {inp inn} bit {bp4 bn4} {
        set steps {}
        foreach node [list $x $plate $x $bit] from [list $input_before $input_before $dac_before $dac_before] \
                to [list $input_after $input_after $dac_after $dac_after] {
            set values [column $columns $node]
            lappend steps [expr {[value_at $times $values $to] - [value_at $times $values $from]}]
        }
        lassign $steps x_input input x_dac dac
        if {$input == 0.0 || $dac == 0.0} {
            error "no step at [expr {$input == 0.0 ? $plate : $bit}]"
        }
        if {$x_dac == 0.0} {
            error "the DAC step does not reach $x"
        }
        set ratio [expr {($x_input / $input) / ($x_dac / $dac)}]
        lappend ratios $ratio
        lappend errors [expr {abs($ratio / $ideal - 1.0) * 100.0}]
    }

    return [dict create \
        ratio_error_pct [maximum $errors] \
        side_mismatch_pct [expr {abs([lindex $ratios 0] / [lindex $ratios 1] - 1.0) * 100.0}]]
}
