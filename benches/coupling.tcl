#!/usr/bin/env tclsh
# Coupling figures of the extracted input array from $SIGNOFF_NETLIST.
# usage: tclsh benches/coupling.tcl ?netlist?

source [file join [file dirname [info script]] .. scripts coupling.tcl]

coupling::main $argv
