#!/usr/bin/env tclsh
# Figures of the gm_loop bench from gm_loop.dat.
# usage: tclsh benches/gm_loop.tcl ?folder?

source [file join [file dirname [info script]] .. scripts gmfigures.tcl]

gmfigures::main gm_loop $argv
