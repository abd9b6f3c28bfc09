# limits case range_vdd_v_lo_past (written by tests/limits_gen.tcl): vdd_v below its range [0.9, 1.65]
# expect: refused params: parameter 'vdd_v' = * is outside its range*
# seen: params: parameter 'vdd_v' = 0.8999990999999999 is outside its range [0.9, 1.65]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_vdd_v_lo_past vdd_v 0.8999991
}
