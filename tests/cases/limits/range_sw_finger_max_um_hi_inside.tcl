# limits case range_sw_finger_max_um_hi_inside (written by tests/limits_gen.tcl): sw_finger_max_um at the hi end of its range [0.15, 10.0]
# expect: not params: parameter 'sw_finger_max_um' = * is outside its range*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_finger_max_um_hi_inside sw_finger_max_um 10
}
