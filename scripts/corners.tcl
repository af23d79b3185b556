#!/usr/bin/env tclsh
# Every corner, crossing and mismatch sample of the channel, recorded in doc/corners-DATE.rst.
# usage: tclsh scripts/corners.tcl ?crossings?   (crossings: the block benches at the crossings only)

# block benches and the crossings that the specification's ranges allow
# beside the locked corners: name, locked corner it starts from, overrides
set block_benches {noise stability headroom gm_loop comparator sar charge dac_settle}
set crossings {
    {ss_1v08_85c ss_cold {--at temp=85}}
    {ss_1v32_0c ss_cold {--at vdd=1.32}}
    {ff_1v08_85c ff_hot {--at vdd=1.08}}
    {ff_1v32_0c ff_hot {--at temp=0}}
}

# passives against transistors: corners that no locked file holds, so they
# live in a configuration written to build/ from signoff/channel.toml
set passive_corners {
    ff_passives_wcs {process "ff" vdd 1.32 temp 85 res "wcs" cap "wcs" hbt "wcs"}
    ss_passives_bcs {process "ss" vdd 1.08 temp 0 res "bcs" cap "bcs" hbt "bcs"}
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the channel configuration without its locked include and its rows, with
# the passive crossings as its corners
proc passive_config {path} {
    global passive_corners
    set lines {}
    lappend lines "kind = \"models\"" "kit = \"ihp-sg13g2\""
    lappend lines {[models]} {no_liberty = "crossed corners of the block benches only"}
    foreach {name settings} $passive_corners {
        lappend lines {} {[[corner]]} "name = \"$name\""
        foreach {key value} $settings {
            if {[string is double -strict $value]} {
                lappend lines "$key = $value"
            } else {
                lappend lines "$key = \"$value\""
            }
        }
        lappend lines {params = {vref = 0.1, vcm = 0.5, ibias = 100e-9}}
    }
    set keep 1
    foreach line [split [read_file signoff/channel.toml] \n] {
        if {[regexp {^include\s*=} $line]} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} {
            set keep [expr {$table in {bench cell}}]
        } elseif {[regexp {^\[(\w+)\]} $line -> table]} {
            set keep [expr {$table in {library spice}}]
        }
        if {$keep} {
            lappend lines $line
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# one signoff call; its output, and whether it ended well
proc run_signoff {arguments} {
    puts "signoff $arguments"
    set failed [catch {exec signoff {*}$arguments 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $failed $output]
}

proc section {channel title text} {
    puts $channel $title
    puts $channel [string repeat - [string length $title]]
    puts $channel ""
    puts $channel "::"
    puts $channel ""
    foreach line [split [string trimright $text] \n] {
        puts $channel "   $line"
    }
    puts $channel ""
}

set only_crossings [expr {[lindex $argv 0] eq "crossings"}]
set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
set record doc/corners-$date.rst
set commit [string trim [exec git rev-parse --short HEAD]]
set sections {}
set failures 0

if {!$only_crossings} {
    foreach config {signoff/channel.toml signoff/input_array.toml} {
        lassign [run_signoff [list run $config]] failed output
        incr failures $failed
        set text $output
        set table build/signoff/[file rootname [file tail $config]]/spec/table.md
        if {[file exists $table]} {
            append text \n\n [read_file $table]
        }
        lappend sections "Locked corners and mismatch: $config" $text
    }
}

foreach crossing $crossings {
    lassign $crossing name corner overrides
    lassign [run_signoff [list sim signoff/channel.toml {*}$block_benches \
        --corner $corner {*}$overrides --samples 0 --out build/corners/$name]] failed output
    incr failures $failed
    lappend sections "Crossing $name ($corner with [join $overrides { }])" $output
}

passive_config build/corners/passives.toml
foreach {name settings} $passive_corners {
    lassign [run_signoff [list sim build/corners/passives.toml {*}$block_benches \
        --corner $name --samples 0 --out build/corners/$name]] failed output
    incr failures $failed
    lappend sections "Crossing $name ([join $settings { }])" $output
}

set channel [open $record w]
set title "Corners and crossings of $date"
puts $channel $title
puts $channel [string repeat = [string length $title]]
puts $channel ""
puts $channel "Written by scripts/corners.tcl (make corners) at commit $commit,\
on the schematic of every block but the input array, which is extracted.\
Each section is the output of one signoff call, failures included."
if {$only_crossings} {
    puts $channel "This record holds the crossings only (make crossings):\
the locked corners and mismatch samples come from a whole signoff run."
}
puts $channel ""
foreach {title text} $sections {
    section $channel $title $text
}
close $channel
puts "wrote $record, $failures signoff calls failed"
