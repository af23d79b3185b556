#!/usr/bin/env tclsh
# Decision time, power and held input of the comparator bench from comparator.dat.
# usage: tclsh benches/comparator.tcl ?folder?

source [file join [file dirname [info script]] .. scripts blockfigures.tcl]

blockfigures::main comparator comparator.dat $argv
