# limits case limit_mirror_w_max_inside (written by tests/limits_gen.tcl): mirror finger W above the kit's 10 um (a small overdrive): just inside
# expect: not limits: mirror * W * above the kit maximum*
# seen: ok
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mirror_w_max_inside mirror_vov_v 0.130189041225
}
