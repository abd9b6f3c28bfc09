# limits case range_settle_margin_lo_past (written by tests/limits_gen.tcl): settle_margin below its range [1.0, 10.0]
# expect: refused params: parameter 'settle_margin' = * is outside its range*
# seen: params: parameter 'settle_margin' = 0.999999 is outside its range [1.0, 10.0]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_margin_lo_past settle_margin 0.999999
}
