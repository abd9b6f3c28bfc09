#!/usr/bin/env tclsh
# nominal.tcl NETLIST: writes the nominal decks' netlist beside it (<name>.nom.spice: parallel
# instances as one instance of m = their count, netlist::merge_parallel)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl util.tcl]
source [file join $root tcl netlist.tcl]
set f [lindex $argv 0]
util::write_file [netlist::nominal_file $f] [netlist::merge_parallel [util::read_file $f]]
