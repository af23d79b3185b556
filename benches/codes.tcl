#!/usr/bin/env tclsh
# Figures from the loop codes that a channel bench wrote to codes.dat.
# usage: tclsh benches/codes.tcl function|gain|offset|recovery|common_mode [folder]

source [file join [file dirname [info script]] .. scripts loopcodes.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: codes.tcl function|gain|offset|recovery|common_mode ?folder?"
    exit 2
}
set bench [lindex $argv 0]
set folder [table::run_folder codes.tcl [lrange $argv 1 end]]
if {![info exists env(SIGNOFF_VDD)]} {
    puts stderr "codes.tcl: SIGNOFF_VDD is unset"
    exit 2
}

if {[catch {
    set records [loopcodes::periods [loopcodes::read_table [file join $folder codes.dat]] $env(SIGNOFF_VDD)]
    switch -- $bench {
        function { set figures [loopcodes::function_figures $records] }
        gain     { set figures [loopcodes::gain_figures $records] }
        offset   { set figures [loopcodes::offset_figures $records] }
        recovery {
            set steps [loopcodes::step_times [file join $folder steps.dat]]
            set figures [loopcodes::recovery_figures $records $steps]
        }
        common_mode { set figures [loopcodes::common_mode_figures $records [file join $folder drift.dat]] }
        default  { error "unknown bench $bench" }
    }
} message]} {
    puts stderr "codes.tcl: $message"
    exit 1
}

dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
