#!/usr/bin/env tclsh
# The sequencer in ngspice through d_cosim: its period table at the output
# bridges, in the second loop period after the start-up reset, and every
# complement against its control through the whole run.
# usage: tclsh scripts/cosim.tcl

source [file join [file dirname [info script]] periodtable.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set deck tests/logic/sequencer_cosim.sp
set samples build/logic/cosim.dat
set log build/logic/cosim.log

proc fail {message} {
    puts stderr "cosim.tcl: $message"
    exit 1
}

if {![file exists build/sequencer_ngspice.so]} {
    fail "no build/sequencer_ngspice.so: make sequencer first"
}

# same bridges as the channel; the library path of d_cosim differs
if {[catch {
    set channel_cards [periodtable::model_cards ip/channel.sp]
    set deck_cards [periodtable::model_cards $deck]
} message]} {
    fail $message
}
foreach name {seq_in seq_out sequencer} {
    foreach {what cards} [list ip/channel.sp $channel_cards $deck $deck_cards] {
        if {![dict exists $cards $name]} {
            fail "$what has no model $name"
        }
    }
    set ours [regsub {simulation="[^"]*"} [dict get $deck_cards $name] {}]
    set theirs [regsub {simulation="[^"]*"} [dict get $channel_cards $name] {}]
    if {$ours ne $theirs} {
        fail "model $name differs from ip/channel.sp"
    }
}

file mkdir build/logic
file delete -force $samples
if {[catch {exec ngspice -b $deck >& $log}]} {
    fail "ngspice stopped, see $log"
}
if {[catch {
    set columns [table::read $samples]
    set edges [periodtable::period_edges $columns 1.2 2]
    set mismatches [periodtable::compare $edges]
    set mismatches [concat $mismatches [periodtable::complement_errors $columns 1.2]]
} message]} {
    fail $message
}

# TP and TN move in test mode only, which the deck enters after the table's period
foreach signal {tp tn} {
    if {[llength [periodtable::crossings $columns $signal 0.6]] == 0} {
        fail "[string toupper $signal] never switches, so its complement went unchecked"
    }
}
dict for {signal list} $edges {
    puts [format "%-6s %s" [string toupper $signal] $list]
}
foreach message $mismatches {
    puts "MISMATCH $message"
}
puts "period table and complement mismatches = [llength $mismatches]"
exit [expr {[llength $mismatches] > 0}]
