#!/usr/bin/env tclsh
# Decision errors, kickback and LSB of the sar bench from sar.dat.
# usage: tclsh benches/sar.tcl ?folder?

source [file join [file dirname [info script]] .. scripts blockfigures.tcl]

blockfigures::main sar sar.dat $argv
