# limits case range_ibias_a_hi_past (written by tests/limits_gen.tcl): ibias_a above its range [1e-6, 1e-3]
# expect: refused params: parameter 'ibias_a' = * is outside its range*
# seen: params: parameter 'ibias_a' = 0.001000001 is outside its range [1e-6, 1e-3]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ibias_a_hi_past ibias_a 0.001000001
}
