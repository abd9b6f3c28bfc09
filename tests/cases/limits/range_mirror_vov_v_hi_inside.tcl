# limits case range_mirror_vov_v_hi_inside (written by tests/limits_gen.tcl): mirror_vov_v at the hi end of its range [0.05, 0.5]
# expect: not params: parameter 'mirror_vov_v' = * is outside its range*
# seen: layout: finger width 0.7 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_vov_v_hi_inside mirror_vov_v 0.5
}
