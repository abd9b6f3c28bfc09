# cap_shift_past: one hold-cap unit (CHP1) of the k units on OUTP moved in x in a copy of the
# generated Magic script by 12.5 nm * k: OUTP's centroid moves by 12.5 nm, one 2.5 nm step past
# the common-centroid check's 0.01 um tolerance, whatever the member's unit count. The check must
# fail on this one unit.
set what  "CHP1 moved by k * 0.0125 um (OUTP centroid offset 0.0125 um)"
set view  magic
set check centroid
proc damage {text} { return [faults::shift_cap_unit $text CHP1 0.0125] }
