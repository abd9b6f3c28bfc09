# limits case range_mirror_l_um_hi_inside (written by tests/limits_gen.tcl): mirror_l_um at the hi end of its range [0.13, 10]
# expect: not params: parameter 'mirror_l_um' = * is outside its range*
# seen: limits: mirror MREF/MTP/MTN finger: W 150.7 um above the kit maximum 10 um (mirror_w_um)
dict merge [source [file join [file dirname [info script]] .. .. .. variants fast200_nmos.tcl]] {
    name range_mirror_l_um_hi_inside mirror_l_um 10
}
