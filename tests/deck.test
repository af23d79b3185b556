# Tests of the deck composer of the command benches
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts deck.tcl]

set root [makeDirectory deckroot]
file mkdir [file join $root benches] [file join $root ip]
makeFile "* top\n.include benches/inner.sp\nvtop a 0 1\n.end" top.sp [file join $root benches]
makeFile ".include ip/cell.sp\nrinner a b 1k" inner.sp [file join $root benches]
makeFile ".model seq d_cosim simulation=\"\$ROOT/build/seq.so\"" cell.sp [file join $root ip]
makeFile "no title\nvtop a 0 1" untitled.sp [file join $root benches]
makeFile ".include /opt/elsewhere.sp" absolute.sp [file join $root benches]
makeFile ".include benches/loop.sp" loop.sp [file join $root benches]
set header [makeFile "* header" header.spice]
set netlist [makeFile "* cells" cells.spice]

test deck-1.1 {includes are inlined in order, with ROOT replaced} {
    deck::expand benches/top.sp $root
} "* top\n.model seq d_cosim simulation=\"$root/build/seq.so\"\nrinner a b 1k\nvtop a 0 1\n.end\n"

test deck-1.2 {a missing include fails} -body {
    makeFile "* top\n.include benches/gone.sp" dangling.sp [file join $root benches]
    deck::expand benches/dangling.sp $root
} -returnCodes error -result {no deck file benches/gone.sp}

test deck-1.3 {an include outside the project fails} -body {
    deck::expand benches/absolute.sp $root
} -returnCodes error -match glob -result {*is not a project path}

test deck-1.4 {an include of itself fails} -body {
    deck::expand benches/loop.sp $root
} -returnCodes error -match glob -result {includes nested deeper than 8*}

test deck-2.1 {the header and cells follow the title} {
    lrange [split [deck::compose benches/top.sp $root $header $netlist] \n] 0 3
} [list "* top" ".include $header" ".include $netlist" ".model seq d_cosim simulation=\"$root/build/seq.so\""]

test deck-2.2 {a body without a title line fails} -body {
    deck::compose benches/untitled.sp $root $header $netlist
} -returnCodes error -match glob -result {*does not start with a title line}

test deck-2.3 {a missing header fails} -body {
    deck::compose benches/top.sp $root [file join $root nothing.spice] $netlist
} -returnCodes error -match glob -result {no header file*}

test deck-3.1 {a log that ran through has no failure} {
    deck::failures [makeFile "Note: No compatibility mode selected!\nTotal analysis time (seconds) = 93.9\nNote: Simulation executed from .control section" good.log]
} {}

test deck-3.2 {a stopped transient and an error are both found} {
    deck::failures [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nError: no such vector code4\nrun simulation(s) aborted" bad.log]
} [list "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05" "Error: no such vector code4" "run simulation(s) aborted"]

test deck-3.3 {a missing log is a failure} {
    deck::failures [file join $root none.log]
} [list "no log [file join $root none.log]"]

test deck-4.1 {a deck that ngspice cannot read fails its run} -body {
    set folder [makeDirectory runs]
    set results [deck::run_all $folder [dict create broken "* broken\nxmissing a b nocell\n.end\n"]]
    expr {[llength [dict get $results broken]] > 0}
} -result 1

test deck-4.2 {a deck that runs through has no failure} -body {
    set folder [makeDirectory runs]
    set results [deck::run_all $folder [dict create good "* good\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n"]]
    dict get $results good
} -result {}

cleanupTests
