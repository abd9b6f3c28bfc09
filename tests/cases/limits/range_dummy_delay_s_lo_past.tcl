# limits case range_dummy_delay_s_lo_past (written by tests/limits_gen.tcl): dummy_delay_s below its range [1e-12, 1e-9]
# expect: refused params: parameter 'dummy_delay_s' = * is outside its range*
# seen: params: parameter 'dummy_delay_s' = 9.99999e-13 is outside its range [1e-12, 1e-9]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_dummy_delay_s_lo_past dummy_delay_s 9.99999e-13
}
