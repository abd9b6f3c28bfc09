# limits case range_nonoverlap_s_hi_past (written by tests/limits_gen.tcl): nonoverlap_s above its range [0, 1e-9]
# expect: refused params: parameter 'nonoverlap_s' = * is outside its range*
# seen: params: parameter 'nonoverlap_s' = 1.000001e-9 is outside its range [0, 1e-9]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_nonoverlap_s_hi_past nonoverlap_s 1.000001e-9
}
