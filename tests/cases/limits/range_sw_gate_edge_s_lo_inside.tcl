# limits case range_sw_gate_edge_s_lo_inside (written by tests/limits_gen.tcl): sw_gate_edge_s at the lo end of its range [10e-12, 1e-9]
# expect: not params: parameter 'sw_gate_edge_s' = * is outside its range*
# seen: sizing: sw_gate_edge_s 1e-11 s is faster than the driver can make (3.177603895e-11 s with no load)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_gate_edge_s_lo_inside sw_gate_edge_s 1e-11
}
