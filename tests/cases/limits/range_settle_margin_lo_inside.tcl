# limits case range_settle_margin_lo_inside (written by tests/limits_gen.tcl): settle_margin at the lo end of its range [1.0, 10.0]
# expect: not params: parameter 'settle_margin' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_settle_margin_lo_inside settle_margin 1
}
