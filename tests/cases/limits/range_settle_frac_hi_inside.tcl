# limits case range_settle_frac_hi_inside (written by tests/limits_gen.tcl): settle_frac at the hi end of its range [1e-5, 0.05]
# expect: not params: parameter 'settle_frac' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_frac_hi_inside settle_frac 0.05
}
