# port_swap_out: OUTP and OUTN swapped in the .subckt line of a copy of the CDL (see
# port_swap_in.tcl). The project's LVS must fail on the port order.
set what  "OUTP and OUTN swapped in the CDL's .subckt line"
set view  cdl
set check lvs
set clean {guardring centroid}
proc damage {text} { return [faults::swap_ports $text OUTP OUTN] }
