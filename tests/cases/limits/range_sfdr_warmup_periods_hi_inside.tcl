# limits case range_sfdr_warmup_periods_hi_inside (written by tests/limits_gen.tcl): sfdr_warmup_periods at the hi end of its range [1, 100]
# expect: not params: parameter 'sfdr_warmup_periods' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sfdr_warmup_periods_hi_inside sfdr_warmup_periods 100
}
