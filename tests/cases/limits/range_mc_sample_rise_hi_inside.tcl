# limits case range_mc_sample_rise_hi_inside (written by tests/limits_gen.tcl): mc_sample_rise at the hi end of its range [2, 100]
# expect: not params: parameter 'mc_sample_rise' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_sample_rise_hi_inside mc_sample_rise 100
}
