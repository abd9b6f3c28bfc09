# limits case range_sfdr_warmup_periods_lo_past (written by tests/limits_gen.tcl): sfdr_warmup_periods below its range [1, 100]
# expect: refused params: parameter 'sfdr_warmup_periods' = * is outside its range*
# seen: params: parameter 'sfdr_warmup_periods' = 0 is outside its range [1, 100]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sfdr_warmup_periods_lo_past sfdr_warmup_periods 0
}
