#!/usr/bin/env tclsh
# xschem_cmp.tcl CDL XSCHEM_NETLIST: hold xschem's LVS-mode netlist of the schematic to the generated
# CDL (xschem::compare, tcl/xschem.tcl). Prints every finding and a verdict line
# "XSCHEM-CDL <cell>: PASS|FAIL ..."; exit 1 on a finding.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl util.tcl]
source [file join $root tcl xschem.tcl]
lassign $argv cdl net
foreach f [list $cdl $net] { if {![file exists $f]} { puts "XSCHEM-CDL: FAIL, no file $f"; exit 1 } }
set ct [util::read_file $cdl]
set errs [xschem::compare $ct [util::read_file $net]]
set c [xschem::parse $ct]
set cell [lindex [dict get $c subckt] 0]
foreach e $errs { puts "  $e" }
if {[llength $errs]} {
    puts "XSCHEM-CDL $cell: FAIL ([llength $errs] finding(s), first: [lindex $errs 0])"
    exit 1
}
puts "XSCHEM-CDL $cell: PASS ([llength [dict get $c order]] devices equal; .subckt $cell [lindex [dict get $c subckt] 1])"
