# cap_shift_inside: one hold-cap unit (CHP1) of the k units on OUTP moved in x in a copy of the
# generated Magic script by 7.5 nm * k: OUTP's centroid moves by 7.5 nm, one 2.5 nm step inside
# the common-centroid check's 0.01 um tolerance, whatever the member's unit count. The check must
# pass (the twin of cap_shift_past).
set what  "CHP1 moved by k * 0.0075 um (OUTP centroid offset 0.0075 um)"
set view  magic
set check centroid
set expect pass
proc damage {text} {
    set k [llength [regexp -all -inline -line {^magic::gencell \S+cap_cmim CHP[0-9]+ } $text]]
    if {$k < 2} { faults::fail "the view holds $k OUTP hold-cap units, want at least 2" }
    return [faults::move_place $text CHP1 [faults::snap [expr {0.0075 * $k}]] 0.0]
}
