# limits case range_nonoverlap_s_lo_inside (written by tests/limits_gen.tcl): nonoverlap_s at the lo end of its range [0, 1e-9]
# expect: not params: parameter 'nonoverlap_s' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_nonoverlap_s_lo_inside nonoverlap_s 0
}
