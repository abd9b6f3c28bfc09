# limits case limit_finger_straps_past (written by tests/limits_gen.tcl): switch finger too narrow for the layout's two Metal3 straps: just past
# expect: refused layout: finger width * is too narrow for two Metal3 straps*
# seen: layout: finger width 0.91 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_finger_straps_past sw_finger_max_um 1.36249863568
}
