# limits case range_settle_frac_lo_past (written by tests/limits_gen.tcl): settle_frac below its range [1e-5, 0.05]
# expect: refused params: parameter 'settle_frac' = * is outside its range*
# seen: params: parameter 'settle_frac' = 9.99999e-6 is outside its range [1e-5, 0.05]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_frac_lo_past settle_frac 9.99999e-6
}
