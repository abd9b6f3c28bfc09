# port_swap_in: INP and INN swapped in the .subckt line of a copy of the CDL. KLayout matches the
# top cell's pins by name and passes; the project's LVS holds the line to the declared pin order
# and must fail. The layout is the clean one (DRC, guard ring and centroid stay clean).
set what  "INP and INN swapped in the CDL's .subckt line"
set view  cdl
set check lvs
set clean {guardring centroid}
proc damage {text} { return [faults::swap_ports $text INP INN] }
