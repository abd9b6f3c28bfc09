# limits case range_drv_l_um_hi_inside (written by tests/limits_gen.tcl): drv_l_um at the hi end of its range [0.13, 1.0]
# expect: not params: parameter 'drv_l_um' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_drv_l_um_hi_inside drv_l_um 1
}
