#!/usr/bin/env tclsh
# Plate settling and reference current of the dac_settle bench from dac_settle.dat.
# usage: tclsh benches/dac_settle.tcl ?folder?

source [file join [file dirname [info script]] .. scripts blockfigures.tcl]

blockfigures::main dac_settle dac_settle.dat $argv
