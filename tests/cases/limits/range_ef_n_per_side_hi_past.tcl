# limits case range_ef_n_per_side_hi_past (written by tests/limits_gen.tcl): ef_n_per_side above its range [1, 16]
# expect: refused params: parameter 'ef_n_per_side' = * is outside its range*
# seen: params: parameter 'ef_n_per_side' = 17 is outside its range [1, 16]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ef_n_per_side_hi_past ef_n_per_side 17
}
