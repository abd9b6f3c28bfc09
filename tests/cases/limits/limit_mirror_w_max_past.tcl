# limits case limit_mirror_w_max_past (written by tests/limits_gen.tcl): mirror finger W above the kit's 10 um (a small overdrive): just past
# expect: refused limits: mirror * W * above the kit maximum*
# seen: limits: mirror MREF/MTP/MTN finger: W 10.05 um above the kit maximum 10 um (mirror_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name limit_mirror_w_max_past mirror_vov_v 0.130188780754
}
