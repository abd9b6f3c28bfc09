# limits case range_mc_seed0_hi_past (written by tests/limits_gen.tcl): mc_seed0 above its range [1, 2147483647]
# expect: refused params: parameter 'mc_seed0' = * is outside its range*
# seen: params: parameter 'mc_seed0' = 2147483648 is outside its range [1, 2147483647]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_seed0_hi_past mc_seed0 2147483648
}
