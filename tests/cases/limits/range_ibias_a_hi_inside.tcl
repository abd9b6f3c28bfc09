# limits case range_ibias_a_hi_inside (written by tests/limits_gen.tcl): ibias_a at the hi end of its range [1e-6, 1e-3]
# expect: not params: parameter 'ibias_a' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ibias_a_hi_inside ibias_a 0.001
}
