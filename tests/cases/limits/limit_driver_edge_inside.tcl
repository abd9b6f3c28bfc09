# limits case limit_driver_edge_inside (written by tests/limits_gen.tcl): designed gate edge faster than the driver chain can make: just inside
# expect: not sizing: sw_gate_edge_s * is faster than the driver can make*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_driver_edge_inside sw_gate_edge_s 3.2010313846e-11
}
