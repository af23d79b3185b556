# Channel decks that a command bench writes and runs itself

namespace eval deck {
    # lines of an ngspice log that void a run
    variable failure {(?i)(^\s*error|timestep too small|aborted|no such vector|could not find|unknown subckt)}
}

# the text of a deck with every project include inlined and $ROOT replaced
proc deck::expand {path root {depth 0}} {
    if {$depth > 8} {
        error "includes nested deeper than 8 at $path"
    }
    set full [file join $root $path]
    if {![file exists $full]} {
        error "no deck file $path"
    }
    set channel [open $full r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> included]} {
            if {[file pathtype $included] ne "relative"} {
                error "$path includes $included, which is not a project path"
            }
            append text [expand $included $root [expr {$depth + 1}]]
            continue
        }
        append text [string map [list {$ROOT} $root] $line] \n
    }
    return $text
}

# a whole deck: title, the corner's header and cells, then the bench body
proc deck::compose {body root header netlist} {
    foreach {what file} [list header $header netlist $netlist] {
        if {![file exists $file]} {
            error "no $what file $file"
        }
    }
    set text [expand $body $root]
    set lines [split $text \n]
    set title [lindex $lines 0]
    if {![string match {\**} $title]} {
        error "$body does not start with a title line"
    }
    return "$title\n.include $header\n.include $netlist\n[join [lrange $lines 1 end] \n]"
}

# the lines of a log that void its run
proc deck::failures {log} {
    variable failure
    if {![file exists $log]} {
        return [list "no log $log"]
    }
    set channel [open $log r]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach line $lines {
        if {[regexp $failure $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Runs each deck (a dict of name to deck text) in its own folder below
# folder, all at once, and waits for them. Returns a dict of name to the
# failures of that run; an empty list means it ran through.
proc deck::run_all {folder decks} {
    set running {}
    dict for {name text} $decks {
        set run_folder [file join $folder $name]
        file mkdir $run_folder
        set channel [open [file join $run_folder run.sp] w]
        puts -nonewline $channel $text
        close $channel
        set pipe [open |[list sh -c "cd '$run_folder' && ngspice -b run.sp > run.log 2>&1; echo \$?"] r]
        dict set running $name $pipe
    }
    set results {}
    dict for {name pipe} $running {
        set status [string trim [read $pipe]]
        if {[catch {close $pipe} message]} {
            set status "shell: $message"
        }
        set found [failures [file join $folder $name run.log]]
        if {$status ne "0"} {
            set found [linsert $found 0 "ngspice exit status $status"]
        }
        dict set results $name $found
    }
    return $results
}
