#!/usr/bin/env tclsh
# Ratio error, settling and injection of the charge bench from charge.dat.
# usage: tclsh benches/charge.tcl ?folder?

source [file join [file dirname [info script]] .. scripts blockfigures.tcl]

blockfigures::main charge charge.dat $argv
