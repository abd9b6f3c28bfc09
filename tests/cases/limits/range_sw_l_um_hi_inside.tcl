# limits case range_sw_l_um_hi_inside (written by tests/limits_gen.tcl): sw_l_um at the hi end of its range [0.13, 1.0]
# expect: not params: parameter 'sw_l_um' = * is outside its range*
# seen: limits: driver MI*/MJ*: W 17.65 um above the kit maximum 10 um (drv_wn_um/drv_wp_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_l_um_hi_inside sw_l_um 1
}
