# limits case range_mc_sample_rise_lo_past (written by tests/limits_gen.tcl): mc_sample_rise below its range [2, 100]
# expect: refused params: parameter 'mc_sample_rise' = * is outside its range*
# seen: params: parameter 'mc_sample_rise' = 1 is outside its range [2, 100]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mc_sample_rise_lo_past mc_sample_rise 1
}
