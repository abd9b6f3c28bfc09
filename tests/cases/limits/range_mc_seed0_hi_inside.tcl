# limits case range_mc_seed0_hi_inside (written by tests/limits_gen.tcl): mc_seed0 at the hi end of its range [1, 2147483647]
# expect: not params: parameter 'mc_seed0' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_seed0_hi_inside mc_seed0 2147483647
}
