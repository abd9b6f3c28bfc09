# limits case range_sw_gate_edge_s_lo_past (written by tests/limits_gen.tcl): sw_gate_edge_s below its range [10e-12, 1e-9]
# expect: refused params: parameter 'sw_gate_edge_s' = * is outside its range*
# seen: params: parameter 'sw_gate_edge_s' = 9.999989999999998e-12 is outside its range [10e-12, 1e-9]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_gate_edge_s_lo_past sw_gate_edge_s 9.99999e-12
}
