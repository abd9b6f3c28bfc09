# limits case range_sw_gate_edge_s_hi_inside (written by tests/limits_gen.tcl): sw_gate_edge_s at the hi end of its range [10e-12, 1e-9]
# expect: not params: parameter 'sw_gate_edge_s' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_gate_edge_s_hi_inside sw_gate_edge_s 1e-9
}
