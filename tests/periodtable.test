# Tests of the period table read from the bridge outputs
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts periodtable.tcl]
set cases [file join [file dirname [info script]] cases]

# Levels of the controls in half cycle h of loop period p after the reset, as
# the sequencer sets them. A slip can move one edge: {signal half level}.
proc control_levels {h p slip} {
    set levels [dict create \
        smp [expr {$h >= 7}] \
        az  [expr {($h >= 1 && $h <= 4) || ($h == 0 && $p == 0)}] \
        oca [expr {$h >= 7 && $h <= 10}] \
        ocb [expr {$h >= 12}] \
        iso [expr {$h <= 5}] \
        cha [expr {$h >= 6 && $h <= 10}] \
        chb [expr {$h >= 11}]]
    if {[llength $slip] == 3} {
        lassign $slip signal half level
        if {$h == $half} {
            dict set levels $signal $level
        }
    }
    return $levels
}

# the complements and the Gm decode of a dict of control levels
proc with_complements {levels} {
    foreach name {smp az oca ocb iso cha chb ckc} {
        dict set levels ${name}_n [expr {![dict get $levels $name]}]
    }
    set oca [dict get $levels oca]
    set ocb [dict get $levels ocb]
    dict set levels win [expr {$oca || $ocb}]
    dict set levels win_n [expr {!($oca || $ocb)}]
    dict set levels dump_n [expr {[dict get $levels az] || $oca || $ocb}]
    return $levels
}

# A bridge table: CLK from 0 with 1 ns edges, every control 4 ns (or lag)
# after its CLK edge, reset ending at half cycle 8 of the run. -swap exchanges
# the names of two columns.
proc bridge_columns {args} {
    array set option {-periods 4 -lag 4e-9 -slip {} -reset 1 -swap {}}
    array set option $args
    set half 62.5e-9
    set reset_halves 8
    set halves [expr {$reset_halves + 16 * $option(-periods) + 2}]
    set names {time clk rst smp az oca ocb iso cha chb ckc
        smp_n az_n oca_n ocb_n iso_n cha_n chb_n ckc_n win win_n dump_n}
    foreach name $names {
        set column($name) {}
    }
    set ckc 0
    set previous {}
    for {set g 0} {$g < $halves} {incr g} {
        if {$option(-reset) && $g < $reset_halves} {
            set levels [dict create rst 1 smp 1 az 1 oca 0 ocb 0 iso 1 cha 0 chb 0]
        } else {
            set local [expr {$g - $reset_halves}]
            set h [expr {$local % 16}]
            set levels [control_levels $h [expr {$local / 16}] $option(-slip)]
            dict set levels rst 0
            if {$h >= 1 && $h <= 5} {
                set ckc [expr {!$ckc}]
            }
        }
        dict set levels ckc $ckc
        set levels [with_complements $levels]
        if {$previous eq ""} {
            set previous $levels
        }
        # 0.5 ns points through the half cycle
        for {set step 0} {$step < 125} {incr step} {
            set t [expr {$g * $half + $step * 0.5e-9}]
            set since [expr {$step * 0.5e-9}]
            lappend column(time) $t
            set clk_level [expr {$g % 2 == 0 ? min(1.0, $since / 1e-9) : max(0.0, 1.0 - $since / 1e-9)}]
            lappend column(clk) [expr {1.2 * $clk_level}]
            foreach name [lrange $names 2 end] {
                set old [dict get $previous $name]
                set new [dict get $levels $name]
                set fraction [expr {min(1.0, max(0.0, ($since - $option(-lag)) / 1e-9))}]
                lappend column($name) [expr {1.2 * ($old + ($new - $old) * $fraction)}]
            }
        }
        set previous $levels
    }
    if {[llength $option(-swap)] == 2} {
        lassign $option(-swap) first second
        set kept $column($first)
        set column($first) $column($second)
        set column($second) $kept
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name $column($name)
    }
    return $columns
}

test periodtable-1 {the sequencer's own table passes} -body {
    periodtable::compare [periodtable::period_edges [bridge_columns] 1.2 2]
} -result {}

test periodtable-2 {edges land on their half cycles} -body {
    set edges [periodtable::period_edges [bridge_columns] 1.2 2]
    list [dict get $edges oca] [dict get $edges ckc]
} -result {{{7 rise} {11 fall}} {{1 fall} {2 rise} {3 fall} {4 rise} {5 fall}}}

test periodtable-3 {window A one half cycle short is found} -body {
    periodtable::compare [periodtable::period_edges [bridge_columns -slip {oca 10 0}] 1.2 2]
} -result [list \
    {OCA: edges at {7 rise} {10 fall}, the table has {7 rise} {11 fall}} \
    {OCA_N: edges at {7 fall} {10 rise}, the table has {7 fall} {11 rise}} \
    {WIN: edges at {0 fall} {7 rise} {10 fall} {12 rise}, the table has {0 fall} {7 rise} {11 fall} {12 rise}} \
    {WIN_N: edges at {0 rise} {7 fall} {10 rise} {12 fall}, the table has {0 rise} {7 fall} {11 rise} {12 fall}} \
    {DUMP_N: edges at {0 fall} {1 rise} {5 fall} {7 rise} {10 fall} {12 rise}, the table has {0 fall} {1 rise} {5 fall} {7 rise} {11 fall} {12 rise}}]

test periodtable-4 {an edge late by one half cycle is found} -body {
    periodtable::compare [periodtable::period_edges [bridge_columns -slip {iso 6 1}] 1.2 2]
} -result [list \
    {ISO: edges at {0 rise} {7 fall}, the table has {0 rise} {6 fall}} \
    {ISO_N: edges at {0 fall} {7 rise}, the table has {0 fall} {6 rise}}]

test periodtable-5 {the first period after reset keeps AZ from the reset} -body {
    dict get [periodtable::period_edges [bridge_columns] 1.2 1] az
} -result {{5 fall}}

test periodtable-6 {an output far behind its CLK edge fails} -body {
    periodtable::period_edges [bridge_columns -lag 20e-9] 1.2 2
} -returnCodes error -match glob -result "*after its CLK edge"

test periodtable-7 {no end of reset fails} -body {
    periodtable::period_edges [bridge_columns -reset 0] 1.2 2
} -returnCodes error -result "RST never falls"

test periodtable-8 {a run too short for the period fails} -body {
    periodtable::period_edges [bridge_columns -periods 1] 1.2 2
} -returnCodes error -match glob -result "the run ends before loop period 2*"

test periodtable-9 {a missing column fails} -body {
    set columns [bridge_columns]
    dict unset columns ocb
    periodtable::period_edges $columns 1.2 2
} -returnCodes error -result "sample file lacks the column ocb"

test periodtable-10 {model cards with continuation lines} -body {
    periodtable::model_cards [file join $cases bridge_models.sp]
} -result {seq_in {.model seq_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p)} seq_out {.model seq_out dac_bridge(out_low=0 out_high=1.2)}}

test periodtable-11 {a missing deck fails} -body {
    periodtable::model_cards [file join $cases no_deck.sp]
} -returnCodes error -match glob -result "no file*"

test periodtable-12 {a garbled sample file fails} -body {
    periodtable::period_edges [table::read [file join $cases codes_garbled.dat]] 1.2 2
} -returnCodes error -match glob -result "*is no number"

test periodtable-13 {the complements and the Gm decode follow the table} -body {
    set edges [periodtable::period_edges [bridge_columns] 1.2 2]
    list [dict get $edges win] [dict get $edges dump_n] [dict get $edges ckc_n]
} -result {{{0 fall} {7 rise} {11 fall} {12 rise}} {{0 fall} {1 rise} {5 fall} {7 rise} {11 fall} {12 rise}} {{1 rise} {2 fall} {3 rise} {4 fall} {5 rise}}}

test periodtable-14 {two complements swapped fail the table} -body {
    periodtable::compare [periodtable::period_edges [bridge_columns -swap {oca_n ocb_n}] 1.2 2]
} -result [list \
    {OCA_N: edges at {0 rise} {12 fall}, the table has {7 fall} {11 rise}} \
    {OCB_N: edges at {7 fall} {11 rise}, the table has {0 rise} {12 fall}}]

# complements_*.dat are cut from a run of tests/logic/sequencer_cosim.sp
# (4.4 us to 6.6 us, rows on straight stretches dropped)
test periodtable-15 {a d_cosim run: every complement against its control} -body {
    set columns [table::read [file join $cases complements_known.dat]]
    list [periodtable::complement_errors $columns 1.2] \
        [periodtable::compare [periodtable::period_edges $columns 1.2 2]] \
        [dict get [periodtable::period_edges $columns 1.2 2] dump_n]
} -result {{} {} {{0 fall} {1 rise} {5 fall} {7 rise} {11 fall} {12 rise}}}

test periodtable-16 {SMP_N and AZ_N swapped in a d_cosim run fail} -body {
    periodtable::complement_errors [table::read [file join $cases complements_swapped.dat]] 1.2
} -result [list \
    {AZ_N is not the complement of AZ in 54 of 70 samples, first at 4541.76 ns} \
    {SMP_N is not the complement of SMP in 54 of 70 samples, first at 4541.76 ns}]

test periodtable-17 {a missing DUMP_N column fails} -body {
    periodtable::complement_errors [table::read [file join $cases complements_missing.dat]] 1.2
} -returnCodes error -result "sample file lacks the column dump_n"

test periodtable-18 {a garbled WIN value fails} -body {
    table::read [file join $cases complements_garbled.dat]
} -returnCodes error -match glob -result "row 101 of *complements_garbled.dat: '-nan' is no number"

test periodtable-19 {an output between the levels fails} -body {
    set columns [table::read [file join $cases complements_known.dat]]
    set stuck {}
    foreach value [dict get $columns win] {
        lappend stuck 0.6
    }
    dict set columns win $stuck
    periodtable::complement_errors $columns 1.2
} -result {{WIN OCA OCB: a level between the thresholds in 70 of 70 samples, first at 4416.76 ns}}

cleanupTests
