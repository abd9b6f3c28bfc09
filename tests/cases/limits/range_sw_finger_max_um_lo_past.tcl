# limits case range_sw_finger_max_um_lo_past (written by tests/limits_gen.tcl): sw_finger_max_um below its range [0.15, 10.0]
# expect: refused params: parameter 'sw_finger_max_um' = * is outside its range*
# seen: params: parameter 'sw_finger_max_um' = 0.14999985 is outside its range [0.15, 10.0]
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_sw_finger_max_um_lo_past sw_finger_max_um 0.14999985
}
