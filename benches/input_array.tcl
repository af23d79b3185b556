#!/usr/bin/env tclsh
# Ratio error and side mismatch of the input_array bench from input_array.dat.
# usage: tclsh benches/input_array.tcl ?folder?

source [file join [file dirname [info script]] .. scripts arrayfigures.tcl]

blockfigures::main input_array input_array.dat $argv
