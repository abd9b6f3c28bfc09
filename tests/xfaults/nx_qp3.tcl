# one Nx: emitter follower QP3 drawn with two emitters in the schematic (its Nx attribute)
set what "one Nx: QP3 Nx 1 -> 2 in a copy of th_<v>.sch"
set view xsch
set check {compare lvs}
source [file join [file dirname [info script]] lib.tcl]
proc more {v} { return [expr {$v + 1}] }
proc damage {t} { return [xfaults::set_attr $t QP3 Nx more] }
