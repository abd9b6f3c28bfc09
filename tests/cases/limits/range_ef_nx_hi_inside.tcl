# limits case range_ef_nx_hi_inside (written by tests/limits_gen.tcl): ef_nx at the hi end of its range [1, 10]
# expect: not params: parameter 'ef_nx' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_ef_nx_hi_inside ef_nx 10
}
