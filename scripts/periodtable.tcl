# Period table of the sequencer, read from the bridge outputs of a d_cosim run

source [file join [file dirname [info script]] table.tcl]

namespace eval periodtable {
    # edges in one loop period, by half cycle after the sample instant
    variable expected {
        smp {{0 fall} {7 rise}}
        az  {{1 rise} {5 fall}}
        oca {{7 rise} {11 fall}}
        ocb {{0 fall} {12 rise}}
        iso {{0 rise} {6 fall}}
        cha {{6 rise} {11 fall}}
        chb {{0 fall} {11 rise}}
        ckc {{1 toggle} {2 toggle} {3 toggle} {4 toggle} {5 toggle}}
        smp_n  {{0 rise} {7 fall}}
        az_n   {{1 fall} {5 rise}}
        oca_n  {{7 fall} {11 rise}}
        ocb_n  {{0 rise} {12 fall}}
        iso_n  {{0 fall} {6 rise}}
        cha_n  {{6 fall} {11 rise}}
        chb_n  {{0 rise} {11 fall}}
        ckc_n  {{1 toggle} {2 toggle} {3 toggle} {4 toggle} {5 toggle}}
        win    {{0 fall} {7 rise} {11 fall} {12 rise}}
        win_n  {{0 rise} {7 fall} {11 rise} {12 fall}}
        dump_n {{0 fall} {1 rise} {5 fall} {7 rise} {11 fall} {12 rise}}
    }
    # an output follows its CLK edge by the d_cosim delay and the bridge edge
    variable max_lag 10e-9

    # every complement and decode output as a function of the true controls
    variable complements {
        dn4 {not dp4} dn3 {not dp3} dn2 {not dp2} dn1 {not dp1} dn0 {not dp0}
        iso_n {not iso} cha_n {not cha} chb_n {not chb} tp_n {not tp} tn_n {not tn}
        az_n {not az} oca_n {not oca} ocb_n {not ocb} smp_n {not smp}
        sbp3_n {not sbp3} sbp2_n {not sbp2} sbp1_n {not sbp1} sbp0_n {not sbp0}
        sbn3_n {not sbn3} sbn2_n {not sbn2} sbn1_n {not sbn1} sbn0_n {not sbn0}
        ckc_n {not ckc}
        win {or oca ocb} win_n {nor oca ocb} dump_n {or az oca ocb}
    }
    # a bridge output is a logic level only within 20 % of a rail
    variable margin 0.2
}

# threshold crossings of one column: a list of {time rise|fall}, interpolated
proc periodtable::crossings {columns name threshold} {
    if {![dict exists $columns $name]} {
        error "sample file lacks the column $name"
    }
    set times [dict get $columns time]
    set values [dict get $columns $name]
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set was_high [expr {$previous_value > $threshold}]
        set is_high [expr {$value > $threshold}]
        if {$was_high != $is_high} {
            set at [expr {$previous_time + ($threshold - $previous_value) \
                * ($time - $previous_time) / ($value - $previous_value)}]
            lappend result [list $at [expr {$is_high ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# Edges of every signal in the given loop period after the end of the first
# reset (1 is the first period), as a dict of signal to {half direction}.
proc periodtable::period_edges {columns vdd period} {
    variable expected
    variable max_lag
    set threshold [expr {$vdd / 2.0}]
    set clock_times {}
    foreach crossing [crossings $columns clk $threshold] {
        lappend clock_times [lindex $crossing 0]
    }

    # RST falls at the sample instant that ends the reset
    set reset_end {}
    foreach crossing [crossings $columns rst $threshold] {
        if {[lindex $crossing 1] eq "fall"} {
            set reset_end [lindex $crossing 0]
            break
        }
    }
    if {$reset_end eq ""} {
        error "RST never falls"
    }
    set start -1
    for {set index 0} {$index < [llength $clock_times]} {incr index} {
        if {[lindex $clock_times $index] < $reset_end} {
            set start $index
        }
    }
    if {$start < 0} {
        error "no CLK edge before the end of the reset"
    }
    set first [expr {$start + 16 * ($period - 1)}]
    set last [expr {$first + 16}]
    if {$last >= [llength $clock_times]} {
        error "the run ends before loop period $period after the reset"
    }
    set period_start [lindex $clock_times $first]
    set period_end [lindex $clock_times $last]

    set result [dict create]
    foreach signal [dict keys $expected] {
        set edges {}
        foreach crossing [crossings $columns $signal $threshold] {
            lassign $crossing at direction
            if {$at <= $period_start || $at > $period_end + $max_lag} {
                continue
            }
            # the last CLK edge before this one
            set cause -1
            for {set index $first} {$index <= $last} {incr index} {
                if {[lindex $clock_times $index] < $at} {
                    set cause $index
                }
            }
            set lag [expr {$at - [lindex $clock_times $cause]}]
            if {$lag > $max_lag} {
                error [format "%s %s at %.2f ns, %.2f ns after its CLK edge" \
                    [string toupper $signal] $direction [expr {$at * 1e9}] [expr {$lag * 1e9}]]
            }
            if {$cause == $last} {
                continue
            }
            lappend edges [list [expr {$cause - $first}] $direction]
        }
        dict set result $signal $edges
    }
    return $result
}

# differences from the sequencer's table, one message each
proc periodtable::compare {edges} {
    variable expected
    set messages {}
    dict for {signal wanted} $expected {
        set seen [dict get $edges $signal]
        if {[lindex $wanted 0 1] eq "toggle"} {
            set found {}
            foreach edge $seen {
                lappend found [list [lindex $edge 0] toggle]
            }
            set seen $found
        }
        if {$seen ne $wanted} {
            lappend messages "[string toupper $signal]: edges at $seen, the table has $wanted"
        }
    }
    return $messages
}

# .model cards of a SPICE file with continuation lines joined, by name
proc periodtable::model_cards {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set cards [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[string match "+*" $line] && $current ne ""} {
            append current " " [string range $line 1 end]
            continue
        }
        if {$current ne ""} {
            dict set cards [lindex $current 1] [regsub -all {\s+} [string trim $current] " "]
            set current ""
        }
        if {[string match -nocase ".model *" [string trim $line]]} {
            set current [string trim $line]
        }
    }
    if {$current ne ""} {
        dict set cards [lindex $current 1] [regsub -all {\s+} [string trim $current] " "]
    }
    return $cards
}

# value of a column at time at, interpolated between rows index and index + 1
proc periodtable::value_at {times values index at} {
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}

# Complements and decode outputs against the true controls, twice in every
# half cycle of the run: max_lag after each CLK edge and 2 ns before the next.
# One message for each output that is ever wrong or between the levels.
proc periodtable::complement_errors {columns vdd} {
    variable complements
    variable max_lag
    variable margin
    set threshold [expr {$vdd / 2.0}]
    set low [expr {$margin * $vdd}]
    set high [expr {(1.0 - $margin) * $vdd}]

    set names {}
    dict for {output rule} $complements {
        foreach name [concat $output [lrange $rule 1 end]] {
            if {![dict exists $columns $name]} {
                error "sample file lacks the column $name"
            }
            if {$name ni $names} {
                lappend names $name
            }
        }
    }

    set instants {}
    set clock_times {}
    foreach crossing [crossings $columns clk $threshold] {
        lappend clock_times [lindex $crossing 0]
    }
    foreach edge [lrange $clock_times 0 end-1] next [lrange $clock_times 1 end] {
        lappend instants [expr {$edge + $max_lag}] [expr {$next - 2e-9}]
    }
    if {[llength $instants] == 0} {
        error "CLK has fewer than two edges"
    }

    set times [dict get $columns time]
    set messages {}
    set wrong [dict create]
    set between [dict create]
    set index 0
    foreach at $instants {
        while {$index < [llength $times] - 2 && [lindex $times [expr {$index + 1}]] <= $at} {
            incr index
        }
        set level [dict create]
        set undecided {}
        foreach name $names {
            set value [value_at $times [dict get $columns $name] $index $at]
            if {$value > $low && $value < $high} {
                lappend undecided $name
            }
            dict set level $name [expr {$value > $threshold}]
        }
        dict for {output rule} $complements {
            set operands [lrange $rule 1 end]
            set any 0
            foreach operand $operands {
                set any [expr {$any || [dict get $level $operand]}]
            }
            set wanted [expr {[lindex $rule 0] eq "or" ? $any : !$any}]
            set unclear 0
            foreach name [concat $output $operands] {
                if {$name in $undecided} {
                    set unclear 1
                }
            }
            if {$unclear} {
                dict lappend between $output $at
            } elseif {[dict get $level $output] != $wanted} {
                dict lappend wrong $output $at
            }
        }
    }
    dict for {output rule} $complements {
        set signals [string toupper [join [concat $output [lrange $rule 1 end]] " "]]
        if {[dict exists $between $output]} {
            set list [dict get $between $output]
            lappend messages [format "%s: a level between the thresholds in %d of %d samples, first at %.2f ns" \
                $signals [llength $list] [llength $instants] [expr {[lindex $list 0] * 1e9}]]
        }
        if {[dict exists $wrong $output]} {
            set list [dict get $wrong $output]
            set relation [dict get {not complement or OR nor NOR} [lindex $rule 0]]
            lappend messages [format "%s is not the %s of %s in %d of %d samples, first at %.2f ns" \
                [string toupper $output] $relation \
                [string toupper [join [lrange $rule 1 end] " "]] \
                [llength $list] [llength $instants] [expr {[lindex $list 0] * 1e9}]]
        }
    }
    return $messages
}
