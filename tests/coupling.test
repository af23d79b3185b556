# Tests of the input array's coupling figures
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts coupling.tcl]
set cases [file join [file dirname [info script]] cases]
set bench [file join [file dirname [file dirname [file normalize [info script]]]] benches coupling.tcl]

proc figures_of {name} {
    lassign [coupling::read_netlist [file join $::cases $name] input_array] pairs nets
    return [coupling::figures $pairs $nets]
}

proc figure {name figure} {
    return [format %.6g [dict get [lindex [figures_of $name] 0] $figure]]
}

# known answers
test known-msb-cac {MSB to CAC plate, the larger side, other subcircuits left out} {
    figure coupling_known.spice msb_cac_ff
} 10

test known-parallel {parallel capacitors and a continued line are summed} {
    figure coupling_known.spice pair_BP1_BP0_ff
} 5

test known-worst {worst pair of DAC and CT nets, on side N} {
    list [figure coupling_known.spice worst_pair_ff] [lindex [figures_of coupling_known.spice] 1]
} {7 {BN2 BN3}}

test known-x-avss {X to AVSS whichever order the nodes are written in} {
    list [figure coupling_known.spice xp_avss_ff] [figure coupling_known.spice xn_avss_ff] \
        [figure coupling_known.spice x_avss_difference_ff]
} {30 21 9}

test known-x-plate {CAC plate to its X, the unit capacitor not counted} {
    figure coupling_known.spice x_AP_ff
} 25

test known-absent-pair {a pair with no capacitor reads zero} {
    figure coupling_known.spice pair_BN1_BN0_ff
} 0

test known-self {a capacitor with both ends on one net is no coupling} {
    figure coupling_known.spice x_TBP_ff
} 0

# the same choices with the larger value on the other side
test swapped-msb-cac {MSB to CAC plate, larger on side N} {
    figure coupling_swapped.spice msb_cac_ff
} 12

test swapped-worst {worst pair on side P} {
    list [figure coupling_swapped.spice worst_pair_ff] [lindex [figures_of coupling_swapped.spice] 1]
} {9 {BP3 BP4}}

test swapped-difference {XN above XP still gives a positive difference} {
    figure coupling_swapped.spice x_avss_difference_ff
} 30

# inputs that must fail
test garbled-value {a value that is no number} -body {
    figures_of coupling_garbled.spice
} -returnCodes error -match glob -result {capacitance "1.2x5f" is not a number}

test no-subckt {no subcircuit of the array} -body {
    figures_of coupling_no_subckt.spice
} -returnCodes error -match glob -result {*holds no subcircuit input_array}

test missing-net {a net of the figures is not in the netlist} -body {
    figures_of coupling_missing_net.spice
} -returnCodes error -result {the netlist has no net XN}

test truncated {the file ends inside the subcircuit} -body {
    figures_of coupling_truncated.spice
} -returnCodes error -match glob -result {*has no .ends}

test missing-file {no netlist at all} -body {
    figures_of coupling_absent.spice
} -returnCodes error -match glob -result {no netlist *}

test suffixes {scale suffixes} {
    lmap text {1.5f 2p 3e-15 4.0F 1meg} {format %.6g [coupling::farads $text]}
} {1.5e-15 2e-12 3e-15 4e-15 1e+06}

# the bench's command line
test bench-prints {figures as name = number} {
    set output [exec tclsh $bench [file join $cases coupling_known.spice]]
    regexp -line -inline {^worst_pair_ff = .*$} $output
} {{worst_pair_ff = 7}}

test bench-fails {a garbled netlist exits with an error} -body {
    exec tclsh $bench [file join $cases coupling_garbled.spice]
} -returnCodes error -match glob -result {*is not a number*}

test bench-no-netlist {no netlist named and none in the environment} -body {
    set saved [array get ::env SIGNOFF_NETLIST]
    unset -nocomplain ::env(SIGNOFF_NETLIST)
    try {
        exec tclsh $bench
    } finally {
        array set ::env $saved
    }
} -returnCodes error -match glob -result {*SIGNOFF_NETLIST is not set*}

cleanupTests
