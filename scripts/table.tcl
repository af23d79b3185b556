# Tables that ngspice writes with wrdata (`set wr_singlescale`, `set wr_vecnames`)

namespace eval table {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc table::is_number {value} {
    variable number
    return [regexp $number $value]
}

# a dict of column lists, named as in the header less ngspice's v(...) wrapper.
# The first column (time or frequency) must rise from row to row.
proc table::read {path} {
    if {![file exists $path]} {
        error "no sample file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "sample file $path has fewer than two rows"
    }

    set names {}
    foreach name [lindex $lines 0] {
        regsub {^v\((.*)\)$} [string tolower $name] {\1} name
        lappend names $name
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row_number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr row_number
        if {[llength $line] != [llength $names]} {
            error "row $row_number of $path has [llength $line] fields, the header [llength $names]"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                error "row $row_number of $path: '$value' is no number"
            }
            dict lappend columns $name $value
        }
        set first [lindex $line 0]
        if {$first <= $previous} {
            error "row $row_number of $path: [lindex $names 0] $first does not increase"
        }
        set previous $first
    }
    return $columns
}

# the folder of a bench script: its one argument, or SIGNOFF_DIR
proc table::run_folder {script argv} {
    global env
    if {[llength $argv] == 1} {
        return [lindex $argv 0]
    }
    if {[llength $argv] > 1} {
        puts stderr "usage: $script ?folder?"
        exit 2
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    puts stderr "$script: no folder given and SIGNOFF_DIR is unset"
    exit 2
}
