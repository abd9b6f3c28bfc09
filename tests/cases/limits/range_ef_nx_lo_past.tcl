# limits case range_ef_nx_lo_past (written by tests/limits_gen.tcl): ef_nx below its range [1, 10]
# expect: refused params: parameter 'ef_nx' = * is outside its range*
# seen: params: parameter 'ef_nx' = 0 is outside its range [1, 10]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ef_nx_lo_past ef_nx 0
}
