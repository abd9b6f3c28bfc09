# caphalf: one hold-capacitor unit (CHP1) halved in length in a copy of the generated Magic script,
# its lower-left corner kept. LVS must fail on the capacitor's size.
set what  "hold-cap unit CHP1 at half its length"
set view  magic
set check lvs
proc damage {text} {
    lassign [faults::gencell_param $text CHP1 l] l_um
    set half_um [faults::snap [expr {$l_um / 2.0}]]
    set text [faults::set_gencell_param $text CHP1 l $half_um]
    # the redrawn unit keeps its lower-left corner (its top-plate contact, at the old centre, stays
    # on the plate); the generator rounds the unit's box to its own grid, so no size check
    return [faults::place_low $text CHP1]
}
