# limits case range_sw_finger_max_um_lo_inside (written by tests/limits_gen.tcl): sw_finger_max_um at the lo end of its range [0.15, 10.0]
# expect: not params: parameter 'sw_finger_max_um' = * is outside its range*
# seen: layout: finger width 0.15 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_finger_max_um_lo_inside sw_finger_max_um 0.15
}
