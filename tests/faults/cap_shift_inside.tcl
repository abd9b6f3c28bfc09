# cap_shift_inside: one hold-cap unit (CHP1) of the k units on OUTP moved in x in a copy of the
# generated Magic script by 7.5 nm * k: OUTP's centroid moves by 7.5 nm, one 2.5 nm step inside
# the common-centroid check's 0.01 um tolerance, whatever the member's unit count. The check must
# pass (the twin of cap_shift_past).
set what  "CHP1 moved by k * 0.0075 um (OUTP centroid offset 0.0075 um)"
set view  magic
set check centroid
set expect pass
proc damage {text} { return [faults::shift_cap_unit $text CHP1 0.0075] }
