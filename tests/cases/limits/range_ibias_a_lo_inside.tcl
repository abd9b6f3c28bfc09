# limits case range_ibias_a_lo_inside (written by tests/limits_gen.tcl): ibias_a at the lo end of its range [1e-6, 1e-3]
# expect: not params: parameter 'ibias_a' = * is outside its range*
# seen: sizing: ibias_a = 1e-06 A is not a whole number of mirror units (mirror_unit_a = 5e-05 A)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ibias_a_lo_inside ibias_a 1e-6
}
