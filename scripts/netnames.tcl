# Inner nodes of a SPICE subcircuit that differ from one of its ports only in
# case. ngspice ignores case, so such a node is the port itself.

namespace eval netnames {}

# logical lines of a netlist, continuations joined, comments dropped
proc netnames::lines {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# nodes of one element line: an X line lists nodes up to its subcircuit name
# (the last word before the parameters), every other element two nodes
proc netnames::element_nodes {words} {
    set name [lindex $words 0]
    if {[string match -nocase x* $name]} {
        set last 0
        for {set i 1} {$i < [llength $words]} {incr i} {
            if {[string first = [lindex $words $i]] >= 0} {
                break
            }
            set last $i
        }
        if {$last < 2} {
            error "element $name has no node"
        }
        return [lrange $words 1 [expr {$last - 1}]]
    }
    if {[llength $words] < 3} {
        error "element $name has fewer than two nodes"
    }
    return [lrange $words 1 2]
}

# a list of {subcircuit node port} for every clash in the file
proc netnames::clashes {path} {
    set clashes {}
    set subcircuit ""
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set subcircuit [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} {
                    lappend ports $word
                }
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set subcircuit ""
            continue
        }
        if {$subcircuit eq "" || [string index $keyword 0] eq "."} {
            continue
        }
        foreach node [element_nodes $words] {
            foreach port $ports {
                if {$node ne $port && [string equal -nocase $node $port]} {
                    lappend clashes [list $subcircuit $node $port]
                }
            }
        }
    }
    return [lsort -unique $clashes]
}
