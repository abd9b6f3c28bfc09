# limits case range_ef_n_per_side_hi_inside (written by tests/limits_gen.tcl): ef_n_per_side at the hi end of its range [1, 16]
# expect: not params: parameter 'ef_n_per_side' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ef_n_per_side_hi_inside ef_n_per_side 16
}
