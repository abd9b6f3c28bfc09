# sch_missize: the sampling switches MSWP and MSWN at a quarter of their width in a copy of the
# generated SPICE netlist (a key device mis-sized in the schematic). The settling decks run on the
# copy; the specification check must fail the settling row.
set what  "MSWP, MSWN at W/4 in the schematic netlist"
set view  spice
set check spec
proc damage {text} {
    foreach dev {MSWP MSWN} {
        set text [faults::scale_spice_param $text X$dev w 0.25]
    }
    return $text
}
