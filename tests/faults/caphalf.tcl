# caphalf: one hold-capacitor unit (CHP1) halved in length in a copy of the generated Magic script,
# placed at its centre. LVS must fail on the capacitor's size.
set what  "hold-cap unit CHP1 at half its length"
set view  magic
set check lvs
proc damage {text} {
    lassign [faults::gencell_param $text CHP1 l] l_um
    set half_um [faults::snap [expr {$l_um / 2.0}]]
    set text [faults::set_gencell_param $text CHP1 l $half_um]
    # the cap's drawn box (w + 1.2, l + 1.2) shrinks by the same in y, about the same centre
    return [faults::resize_place $text CHP1 0.0 [expr {$half_um - $l_um}] centre]
}
