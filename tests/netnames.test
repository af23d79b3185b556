# Node names that differ from a port only in case, in the test cases and every leaf
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netnames.tcl]
set cases [file join $root tests cases]

test netnames-clash {an inner node named like two ports in other cases is found} -body {
    netnames::clashes [file join $cases netnames_clash.sp]
} -result {{buffer Vss VSS} {buffer out OUT}}

test netnames-clean {continuations and inner nodes apart from the ports pass} -body {
    netnames::clashes [file join $cases netnames_clean.sp]
} -result {}

test netnames-garbled {an element line without nodes fails} -body {
    netnames::clashes [file join $cases netnames_garbled.sp]
} -returnCodes error -match glob -result {element xn has no node}

test netnames-missing {a missing netlist fails} -body {
    netnames::clashes [file join $cases no_such_netlist.sp]
} -returnCodes error -match glob -result {no netlist *}

test netnames-leaves {no leaf of the channel has a clash} -body {
    set found {}
    foreach path [lsort [glob [file join $root ip *.sp]]] {
        lappend found {*}[netnames::clashes $path]
    }
    set found
} -result {}

cleanupTests
