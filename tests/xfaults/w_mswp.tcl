# one W changed: switch MSWP 5 nm wider in the schematic (its w attribute)
set what "one W changed: MSWP w + 5 nm in a copy of th_<v>.sch"
set view xsch
set check {compare lvs}
source [file join [file dirname [info script]] lib.tcl]
proc wider {v} { regexp {^([0-9.]+)u$} $v -> x; return "[format %g [expr {$x + 0.005}]]u" }
proc damage {t} { return [xfaults::set_attr $t MSWP w wider] }
