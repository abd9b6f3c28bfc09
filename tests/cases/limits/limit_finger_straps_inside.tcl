# limits case limit_finger_straps_inside (written by tests/limits_gen.tcl): switch finger too narrow for the layout's two Metal3 straps: just inside
# expect: not layout: finger width * is too narrow for two Metal3 straps*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_finger_straps_inside sw_finger_max_um 1.36250136185
}
