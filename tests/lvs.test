# make core's LVS step on a copy of the tree, clean and with a planted size error
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set temporary [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
set copy [file join $temporary lvs-test-[pid]]

# only what the LVS step reads: the Makefile, the layout script and the schematic
file delete -force $copy
file mkdir $copy
foreach name {Makefile layout ip} {
    file copy [file join $root $name] $copy
}

proc make_lvs {} {
    set failed [catch {exec make -s -C $::copy build/core/lvs.ok 2>@1} output]
    return [list $failed $output]
}

test lvs-clean {the unchanged copy passes} -body {
    lindex [make_lvs] 0
} -result 0

test lvs-size-error {a 2.5 um LSB in the schematic fails on its property error} -body {
    exec patch -s -p1 -d $copy -i [file join $root tests faults lvs_lsb_size.patch]
    lassign [make_lvs] failed output
    list $failed [regexp {delta=.*LVS: property errors} $output] [file exists [file join $copy build core lvs.ok]]
} -result {1 1 0}

file delete -force $copy
cleanupTests
