# limits case range_sw_l_um_hi_past (written by tests/limits_gen.tcl): sw_l_um above its range [0.13, 1.0]
# expect: refused params: parameter 'sw_l_um' = * is outside its range*
# seen: params: parameter 'sw_l_um' = 1.000001 is outside its range [0.13, 1.0]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_l_um_hi_past sw_l_um 1.000001
}
