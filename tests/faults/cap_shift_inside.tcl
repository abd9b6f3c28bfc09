# cap_shift_inside: one hold-cap unit (CHP1) moved 15 nm in x in a copy of the generated Magic
# script: OUTP's centroid moves by 7.5 nm, one 2.5 nm step inside the common-centroid check's
# 0.01 um tolerance. The check must pass (the twin of cap_shift_past).
set what  "CHP1 moved +0.015 um (centroid offset 0.0075 um)"
set view  magic
set check centroid
set expect pass
proc damage {text} { return [faults::move_place $text CHP1 0.015 0.0] }
