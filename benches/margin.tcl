#!/usr/bin/env tclsh
# Phase margins of the auto-zero and common-mode loops from the stability bench.
# usage: tclsh benches/margin.tcl ?folder?

source [file join [file dirname [info script]] .. scripts margin.tcl]

set folder [table::run_folder margin.tcl $argv]

if {[catch {
    set az_rows [margin::read_loop [file join $folder az_loop.dat]]
    set cmfb_rows [margin::read_loop [file join $folder cmfb_loop.dat]]
    set az [margin::phase_margin $az_rows]
    set cmfb [margin::phase_margin $cmfb_rows]
    set az_dc [margin::dc_gain_db $az_rows]
    set cmfb_dc [margin::dc_gain_db $cmfb_rows]
} message]} {
    puts stderr "margin.tcl: $message"
    exit 1
}
puts [format "az_pm_deg = %.4g" [dict get $az margin_deg]]
puts [format "az_dc_gain_db = %.4g" $az_dc]
puts [format "az_ugf_mhz = %.4g" [expr {[dict get $az crossing_hz] / 1e6}]]
puts [format "cmfb_pm_deg = %.4g" [dict get $cmfb margin_deg]]
puts [format "cmfb_dc_gain_db = %.4g" $cmfb_dc]
puts [format "cmfb_ugf_mhz = %.4g" [expr {[dict get $cmfb crossing_hz] / 1e6}]]
