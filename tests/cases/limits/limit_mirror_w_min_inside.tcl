# limits case limit_mirror_w_min_inside (written by tests/limits_gen.tcl): mirror finger W below the kit's 0.15 um (a large overdrive): just inside
# expect: not limits: mirror * W * below the kit minimum*
# seen: layout: finger width 0.15 um is too narrow for two Metal3 straps (need >= 1.08 um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mirror_w_min_inside mirror_unit_a 5e-6 ibias_a 0.0001 mirror_l_um 0.13 mirror_vov_v 0.209923101283
}
