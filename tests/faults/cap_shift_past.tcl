# cap_shift_past: one hold-cap unit (CHP1) moved 25 nm in x in a copy of the generated Magic
# script: OUTP's centroid moves by 12.5 nm (one unit of two), one 2.5 nm step past the
# common-centroid check's 0.01 um tolerance. The check must fail on this one unit.
set what  "CHP1 moved +0.025 um (centroid offset 0.0125 um)"
set view  magic
set check centroid
proc damage {text} { return [faults::move_place $text CHP1 0.025 0.0] }
