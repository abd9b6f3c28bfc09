# limits case range_dummy_delay_s_lo_inside (written by tests/limits_gen.tcl): dummy_delay_s at the lo end of its range [1e-12, 1e-9]
# expect: not params: parameter 'dummy_delay_s' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_dummy_delay_s_lo_inside dummy_delay_s 1e-12
}
