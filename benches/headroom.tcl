#!/usr/bin/env tclsh
# Figures of the headroom bench from headroom.dat.
# usage: tclsh benches/headroom.tcl ?folder?

source [file join [file dirname [info script]] .. scripts gmfigures.tcl]

gmfigures::main headroom $argv
