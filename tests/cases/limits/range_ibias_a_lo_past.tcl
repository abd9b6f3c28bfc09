# limits case range_ibias_a_lo_past (written by tests/limits_gen.tcl): ibias_a below its range [1e-6, 1e-3]
# expect: refused params: parameter 'ibias_a' = * is outside its range*
# seen: params: parameter 'ibias_a' = 9.99999e-7 is outside its range [1e-6, 1e-3]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ibias_a_lo_past ibias_a 9.99999e-7
}
