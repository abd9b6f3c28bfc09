# limits case limit_mirror_w_min_past (written by tests/limits_gen.tcl): mirror finger W below the kit's 0.15 um (a large overdrive): just past
# expect: refused limits: mirror * W * below the kit minimum*
# seen: limits: mirror MREF/MTP/MTN finger: W 0.1 um below the kit minimum 0.15 um (mirror_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mirror_w_min_past mirror_unit_a 5e-6 ibias_a 0.0001 mirror_l_um 0.13 mirror_vov_v 0.209923521293
}
