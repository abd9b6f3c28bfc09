# limits case limit_driver_edge_past (written by tests/limits_gen.tcl): designed gate edge faster than the driver chain can make: just past
# expect: refused sizing: sw_gate_edge_s * is faster than the driver can make*
# seen: sizing: sw_gate_edge_s 3.20102498e-11 s is faster than the driver can make (3.201028182e-11 s with no load)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_driver_edge_past sw_gate_edge_s 3.20102498021e-11
}
