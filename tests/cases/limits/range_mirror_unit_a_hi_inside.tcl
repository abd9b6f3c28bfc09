# limits case range_mirror_unit_a_hi_inside (written by tests/limits_gen.tcl): mirror_unit_a at the hi end of its range [1e-6, 1e-3]
# expect: not params: parameter 'mirror_unit_a' = * is outside its range*
# seen: sizing: ibias_a = 0.0001 A is not a whole number of mirror units (mirror_unit_a = 0.001 A)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_unit_a_hi_inside mirror_unit_a 0.001
}
