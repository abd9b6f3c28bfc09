# one ng: switch MSWP with one finger fewer, same total W (KLayout does not compare ng: the
# project's LVS catches it by its finger count, scripts/lvs_fingers.py)
set what "one ng: MSWP ng 2 -> 1 (same W) in a copy of th_<v>.sch"
set view xsch
set check {compare lvs}
source [file join [file dirname [info script]] lib.tcl]
proc fewer {v} { if {$v < 2} { faults::fail "MSWP has ng=$v" }; return [expr {$v - 1}] }
proc damage {t} { return [xfaults::set_attr $t MSWP ng fewer] }
