# ng_changed: MSWP's finger count written as 1 instead of 2 (same total W) in a copy of the CDL.
# KLayout's LVS folds fingers and does not compare ng: the project's finger check
# (scripts/lvs_fingers.py) must fail on this one device while the others match.
set what  "MSWP ng 2 -> 1 in the CDL (same W)"
set view  cdl
set check lvs
set clean {guardring centroid}
proc damage {text} {
    set lines [split $text \n]
    set i [faults::one_line $lines {^MSWP }]
    set l [lindex $lines $i]
    if {![regsub { ng=2 } $l { ng=1 } l]} { faults::fail "MSWP has no ng=2: $l" }
    lset lines $i $l
    return [join $lines \n]
}
