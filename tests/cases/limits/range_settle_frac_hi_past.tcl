# limits case range_settle_frac_hi_past (written by tests/limits_gen.tcl): settle_frac above its range [1e-5, 0.05]
# expect: refused params: parameter 'settle_frac' = * is outside its range*
# seen: params: parameter 'settle_frac' = 0.05000005 is outside its range [1e-5, 0.05]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_frac_hi_past settle_frac 0.05000005
}
